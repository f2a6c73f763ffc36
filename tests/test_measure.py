import math

import numpy as np
import pytest

import measure
import spice
from measure import MeasureError


# BOX TC

def test_box_tc_known():
    currents = [1.00e-6, 1.01e-6, 0.99e-6]
    assert measure.box_tc_ppm([-40, 27, 105], currents) == pytest.approx(0.02 / 145 * 1e6, rel=1e-9)


def test_box_tc_both_orders():
    rising = measure.box_tc_ppm([-40, 0, 40, 105], [4.00e-6, 4.01e-6, 4.02e-6, 4.05e-6])
    falling = measure.box_tc_ppm([-40, 0, 40, 105], [4.05e-6, 4.02e-6, 4.01e-6, 4.00e-6])
    expected = 0.05 / (16.08 / 4 * 145) * 1e6
    assert rising == pytest.approx(expected, rel=1e-9)
    assert falling == pytest.approx(expected, rel=1e-9)


def test_box_tc_sign_and_scale():
    temps = [-40, 27, 105]
    currents = np.array([1.00e-6, 1.01e-6, 0.99e-6])
    reference = measure.box_tc_ppm(temps, currents)
    assert measure.box_tc_ppm(temps, -currents) == pytest.approx(reference, rel=1e-12)
    assert measure.box_tc_ppm(temps, currents * 1e6) == pytest.approx(reference, rel=1e-12)


@pytest.mark.parametrize("temps, currents", [
    ([-40, 27, 105], [1e-6, 1e-6]),
    ([-40, 105], [1e-6, 1.1e-6]),
    ([-40, 27, 105], [1e-6, math.nan, 1e-6]),
    ([-40, 27, 105], [1e-6, 0.0, 1e-6]),
    ([-40, 27, 105], [1e-6, -1e-6, 1e-6]),
    ([27, 27, 27], [1e-6, 1.1e-6, 1e-6]),
    ([-40, 27, 105], ["a", "b", "c"]),
])
def test_box_tc_bad_input(temps, currents):
    with pytest.raises(MeasureError):
        measure.box_tc_ppm(temps, currents)


# SUPPLY SENSITIVITY

SUPPLIES = [1.62, 1.71, 1.8, 1.89, 1.98]


def test_supply_sensitivity_known():
    currents = [0.99e-6, 0.995e-6, 1.00e-6, 1.005e-6, 1.01e-6]
    value = measure.supply_sensitivity_pct_per_v(SUPPLIES, currents, 1.8)
    assert value == pytest.approx(0.02 / 0.36 * 100, rel=1e-9)


def test_supply_sensitivity_both_orders():
    rising = [0.99e-6, 0.995e-6, 1.00e-6, 1.005e-6, 1.01e-6]
    expected = measure.supply_sensitivity_pct_per_v(SUPPLIES, rising, 1.8)
    assert measure.supply_sensitivity_pct_per_v(SUPPLIES, rising[::-1], 1.8) == pytest.approx(expected, rel=1e-12)
    assert measure.supply_sensitivity_pct_per_v(SUPPLIES[::-1], rising[::-1], 1.8) == \
        pytest.approx(expected, rel=1e-12)


def test_supply_sensitivity_takes_the_whole_excursion():
    bowed = [1.00e-6, 1.01e-6, 1.02e-6, 1.01e-6, 1.00e-6]
    value = measure.supply_sensitivity_pct_per_v(SUPPLIES, bowed, 1.8)
    assert value == pytest.approx(0.02 / 1.02 / 0.36 * 100, rel=1e-9)


def test_supply_sensitivity_over_the_nominal_point():
    currents = [1.0e-6, 2.0e-6, 3.0e-6]
    assert measure.supply_sensitivity_pct_per_v([1.0, 2.0, 3.0], currents, 1.0) == pytest.approx(100.0)
    assert measure.supply_sensitivity_pct_per_v([1.0, 2.0, 3.0], currents, 3.0) == pytest.approx(100 / 3)


@pytest.mark.parametrize("supplies, currents, nominal", [
    ([1.62, 1.8, 1.98], [1e-6, 1e-6], 1.8),
    ([1.8], [1e-6], 1.8),
    ([1.62, 1.8, 1.98], [1e-6, math.nan, 1e-6], 1.8),
    ([1.62, 1.8, 1.98], [1e-6, 0.0, 1e-6], 1.8),
    ([1.62, 1.8, 1.98], [-1e-6, -1.01e-6, -1.02e-6], 1.8),
    ([1.62, 1.8, 1.8], [1e-6, 1e-6, 1e-6], 1.8),
    ([1.62, 1.8, 1.98], [1e-6, 1e-6, 1e-6], 1.75),
    ([1.62, 1.8, 1.98], [1e-6, 1e-6, 1e-6], "high"),
    ([1.62, 1.8, 1.98], ["a", "b", "c"], 1.8),
])
def test_supply_sensitivity_bad_input(supplies, currents, nominal):
    with pytest.raises(MeasureError):
        measure.supply_sensitivity_pct_per_v(supplies, currents, nominal)


# DNL AND INL

def test_dnl_inl_ideal_with_offset():
    result = measure.dnl_inl(5e-6 + 2e-6 * np.arange(64))
    assert result.lsb == pytest.approx(2e-6, rel=1e-12)
    assert result.dnl_max == pytest.approx(0, abs=1e-9)
    assert result.inl_max == pytest.approx(0, abs=1e-9)
    assert len(result.dnl) == 63 and len(result.inl) == 64


def test_dnl_inl_negative_worst():
    result = measure.dnl_inl([0, 1, 2.3, 2.8, 4])
    assert result.dnl == pytest.approx([0, 0.3, -0.5, 0.2])
    assert result.inl == pytest.approx([0, 0, 0.3, -0.2, 0])
    assert result.dnl_max == pytest.approx(0.5)
    assert result.inl_max == pytest.approx(0.3)


def test_dnl_inl_positive_worst():
    result = measure.dnl_inl(np.array([0, 1, 1.7, 3.2, 4]) * 16e-6)
    assert result.dnl == pytest.approx([0, -0.3, 0.5, -0.2])
    assert result.inl == pytest.approx([0, 0, -0.3, 0.2, 0])
    assert result.dnl_max == pytest.approx(0.5)
    assert result.inl_max == pytest.approx(0.3)
    assert result.lsb == pytest.approx(16e-6)


def test_dnl_inl_gain_error_cancels():
    # end-point line: a 10% gain error is no INL
    result = measure.dnl_inl(2.2e-6 * np.arange(8))
    assert result.inl_max == pytest.approx(0, abs=1e-9)
    assert result.lsb == pytest.approx(2.2e-6)


@pytest.mark.parametrize("currents", [
    [4e-6, 2e-6, 0.0],
    [1e-6, 1e-6, 1e-6],
    [0.0, math.nan, 2e-6],
    [0.0, 2e-6],
    [],
    [[0.0, 1.0], [2.0, 3.0]],
])
def test_dnl_inl_bad_input(currents):
    with pytest.raises(MeasureError):
        measure.dnl_inl(currents)


# SUPERPOSITION OF BIT CURRENTS

def test_superpose_ideal_bits_with_offset():
    points = [1e-9] + [1e-9 + 2e-6 * 2 ** k for k in range(6)] + [1e-9 + 126e-6]
    built = measure.superpose(points)
    assert built.currents == pytest.approx(1e-9 + 2e-6 * np.arange(64), rel=1e-12, abs=1e-15)
    assert built.check_lsb == pytest.approx(0, abs=1e-9)


def test_superpose_bits_land_on_their_codes():
    # bit 5 a quarter LSB wide and bit 0 a tenth narrow
    alone = [2e-6 * 2 ** k for k in range(6)]
    alone[5] += 0.5e-6
    alone[0] -= 0.2e-6
    built = measure.superpose([0.0] + alone + [sum(alone)])
    assert built.currents[32] - built.currents[31] == pytest.approx(2.7e-6)
    assert built.currents[1] == pytest.approx(1.8e-6)
    assert built.currents[33] == pytest.approx(alone[5] + alone[0])


def test_superpose_all_on_check_sign_and_scale():
    points = [0.0] + [16e-6 * 2 ** k for k in range(6)] + [1008e-6 + 0.32e-6]
    assert measure.superpose(points).check_lsb == pytest.approx(0.02)
    points[-1] = 1008e-6 - 0.32e-6
    assert measure.superpose(points).check_lsb == pytest.approx(-0.02)


@pytest.mark.parametrize("points", [
    [0.0] * 8,
    [0.0] + [-2e-6 * 2 ** k for k in range(6)] + [-126e-6],
    [0.0, 2e-6, 4e-6],
    [0.0] + [2e-6 * 2 ** k for k in range(6)] + [float("nan")],
    [[0.0, 1.0]] * 8,
])
def test_superpose_bad_input(points):
    with pytest.raises(MeasureError):
        measure.superpose(points)


# SETTLING TIME

def exponential(tau, t0, final, start, stop, count=20001):
    t = np.linspace(0, stop, count)
    y = np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))
    return t, y


def test_settling_rising():
    t, y = exponential(100e-6, 50e-6, 1.008e-3, 0.0, 3e-3)
    assert measure.settling_time(t, y, 50e-6) == pytest.approx(100e-6 * math.log(100), rel=2e-3)


def test_settling_falling():
    t, y = exponential(100e-6, 50e-6, 1.008e-3, 1.4e-3, 3e-3)
    expected = 100e-6 * math.log(0.392 / 0.01008)
    assert measure.settling_time(t, y, 50e-6) == pytest.approx(expected, rel=2e-3)


def test_settling_last_exit():
    t = np.arange(11.0)
    y = np.array([0, 0.5, 2, 1.005, 1, 1, 1, 1, 1, 1, 1])
    assert measure.settling_time(t, y, 0.0) == pytest.approx(2 + 0.99 / 0.995, rel=1e-9)
    y = np.array([0, 0.5, 1.005, 0.95, 1, 1, 1, 1, 1, 1, 1])
    assert measure.settling_time(t, y, 0.0) == pytest.approx(3 + 0.04 / 0.05, rel=1e-9)


def test_settling_already_settled():
    t = np.linspace(0, 1e-3, 101)
    assert measure.settling_time(t, np.full(101, 4e-6), 2e-4) == 0.0


def test_settling_target():
    t, y = exponential(100e-6, 0.0, 1.008e-3, 0.0, 3e-3)
    assert measure.settling_time(t, y, 0.0, target=1.05e-3) == pytest.approx(460.5e-6, rel=2e-3)
    with pytest.raises(MeasureError, match="target"):
        measure.settling_time(t, y, 0.0, target=1.2e-3)
    with pytest.raises(MeasureError, match="target"):
        measure.settling_time(t, -y, 0.0, target=1.008e-3)


def test_settling_stuck_at_zero():
    t = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasureError, match="target"):
        measure.settling_time(t, np.zeros(101), 0.0, target=1.008e-3)
    with pytest.raises(MeasureError, match="zero"):
        measure.settling_time(t, np.zeros(101), 0.0)


def test_settling_still_moving():
    t, y = exponential(2e-3, 0.0, 1.008e-3, 0.0, 3e-3)
    with pytest.raises(MeasureError, match="still settling"):
        measure.settling_time(t, y, 0.0)
    with pytest.raises(MeasureError, match="still settling"):
        measure.settling_time(t, 1e-3 + t, 0.0)


@pytest.mark.parametrize("t, y, t0", [
    ([0, 1, 2, 3], [1, 1, 1], 0.0),
    ([0, 1, 2, 3], [1, math.nan, 1, 1], 0.0),
    ([0, 2, 1, 3], [1, 1, 1, 1], 0.0),
    ([0, 1, 2, 3], [1, 1, 1, 1], 5.0),
    ([0, 1, 2, 3], [1, 1, 1, 1], -1.0),
    ([0, 1, 2, 3], [1, 1, 1, 1], 2.5),
    ([0, 1, 2, 3], [1, 1, 1, 1], "start"),
])
def test_settling_bad_input(t, y, t0):
    with pytest.raises(MeasureError):
        measure.settling_time(t, y, t0)


# CODE CURRENTS AND ERRORS

LSB = {"low": 2e-6, "high": 16e-6}


def test_code_current_takes_the_lsb_of_its_range():
    assert measure.code_current(True, 63, LSB) == pytest.approx(1.008e-3, rel=1e-12)
    assert measure.code_current(False, 63, LSB) == pytest.approx(126e-6, rel=1e-12)
    assert measure.code_current(True, 32, LSB) == pytest.approx(512e-6, rel=1e-12)
    assert measure.code_current(False, 1, LSB) == pytest.approx(2e-6, rel=1e-12)


@pytest.mark.parametrize("high, code, lsb", [
    ("high", 63, LSB), (1, 63, LSB), (True, 64, LSB), (True, -1, LSB), (True, 63.0, LSB),
    (True, True, LSB), (True, 63, {"low": 2e-6}), (True, 63, {"low": 2e-6, "high": -16e-6}),
    (False, 63, {"low": "two", "high": 16e-6}), (False, 63, {"low": math.nan, "high": 16e-6}),
    (True, 63, None),
])
def test_code_current_bad_input(high, code, lsb):
    with pytest.raises(MeasureError):
        measure.code_current(high, code, lsb)


def test_code_errors_known_answer():
    result = measure.code_errors_pct([(True, 63), (False, 1)], [1.008e-3 * 1.01, 2e-6 * 0.98], LSB)
    assert result.errors_pct == pytest.approx([1.0, 2.0], rel=1e-9)
    assert result.worst_pct == pytest.approx(2.0, rel=1e-9)


def test_code_errors_worst_in_both_orders():
    probes = [(True, 4), (False, 16)]
    currents = [64e-6 * 1.003, 32e-6 * 0.95]
    assert measure.code_errors_pct(probes, currents, LSB).worst_pct == pytest.approx(5.0, rel=1e-9)
    assert measure.code_errors_pct(probes[::-1], currents[::-1], LSB).worst_pct == pytest.approx(5.0, rel=1e-9)


def test_code_errors_range_scale_and_sign():
    assert measure.code_errors_pct([(True, 1)], [16e-6], LSB).worst_pct == pytest.approx(0, abs=1e-9)
    assert measure.code_errors_pct([(False, 1)], [16e-6], LSB).worst_pct == pytest.approx(700)
    assert measure.code_errors_pct([(True, 32)], [1.024e-3], LSB).worst_pct == pytest.approx(100)
    assert measure.code_errors_pct([(True, 63)], [-1.008e-3], LSB).worst_pct == pytest.approx(200)


@pytest.mark.parametrize("probes, currents", [
    ([], []),
    ([(True, 63), (False, 63)], [1.008e-3]),
    ([(True, 63)], [1.008e-3, 126e-6]),
    ([(True, 0)], [1e-9]),
    ([(True, 63)], [math.nan]),
    ([(True, 63)], ["full scale"]),
    ([63], [1.008e-3]),
    ([("high", 63)], [1.008e-3]),
])
def test_code_errors_bad_input(probes, currents):
    with pytest.raises(MeasureError):
        measure.code_errors_pct(probes, currents, LSB)


# LINE SPREAD

def test_spread_known_answer_over_its_reference():
    grid = {(1.62, 0.5): 1.000e-3, (1.8, 0.9): 1.002e-3, (1.98, 1.6): 1.005e-3}
    assert measure.spread_pct(grid, (1.8, 0.9)) == pytest.approx(0.005 / 1.002 * 100, rel=1e-9)
    assert measure.spread_pct(grid, (1.62, 0.5)) == pytest.approx(0.5, rel=1e-9)


def test_spread_extremes_in_both_orders():
    rising = {(1.62, 0.5): 125.0e-6, (1.8, 0.9): 126.0e-6, (1.98, 1.6): 126.5e-6}
    falling = {(1.62, 0.5): 126.5e-6, (1.8, 0.9): 126.0e-6, (1.98, 1.6): 125.0e-6}
    expected = 1.5 / 126 * 100
    assert measure.spread_pct(rising, (1.8, 0.9)) == pytest.approx(expected, rel=1e-9)
    assert measure.spread_pct(falling, (1.8, 0.9)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("grid, reference", [
    ({}, (1.8, 0.9)),
    ({(1.8, 0.9): 1e-3}, (1.8, 0.9)),
    ({(1.62, 0.5): 1e-3, (1.98, 1.6): 1.01e-3}, (1.8, 0.9)),
    ({(1.8, 0.9): -1e-3, (1.98, 1.6): -1.01e-3}, (1.8, 0.9)),
    ({(1.8, 0.9): 1e-3, (1.98, 1.6): 0.0}, (1.8, 0.9)),
    ({(1.8, 0.9): 1e-3, (1.98, 1.6): math.nan}, (1.8, 0.9)),
    ({(1.8, 0.9): 1e-3, (1.98, 1.6): "open"}, (1.8, 0.9)),
    ([1e-3, 1.01e-3], (1.8, 0.9)),
    (None, (1.8, 0.9)),
])
def test_spread_bad_input(grid, reference):
    with pytest.raises(MeasureError):
        measure.spread_pct(grid, reference)


# SUPPLY DRAW

def test_supply_draw_is_the_negated_branch_in_ua():
    assert measure.supply_draw_ua(-18.3e-6) == pytest.approx(18.3, rel=1e-12)
    assert measure.supply_draw_ua(-1.2e-3) == pytest.approx(1200, rel=1e-12)


@pytest.mark.parametrize("branch", [18.3e-6, 0.0, math.nan, -math.inf, None, "-18.3e-6", True, [-18.3e-6]])
def test_supply_draw_flipped_sign_or_bad_input(branch):
    with pytest.raises(MeasureError):
        measure.supply_draw_ua(branch)


# NOISE DENSITY

def test_noise_density_in_pa():
    assert measure.noise_pa(1e5, 25.91e-12, 1e5) == pytest.approx(25.91, rel=1e-12)
    assert measure.noise_pa(1e5 * (1 + 5e-7), 2.2e-9, 1e5) == pytest.approx(2200, rel=1e-12)


@pytest.mark.parametrize("frequency", [1e5 * (1 + 2e-6), 1e11, 0.1, 100.0, 1e6, 1.2589e5, 0.0, -1e5])
def test_noise_read_at_another_frequency(frequency):
    with pytest.raises(MeasureError, match="Hz"):
        measure.noise_pa(frequency, 25.91e-12, 1e5)


@pytest.mark.parametrize("frequency, density, expected_hz", [
    (1e5, 0.0, 1e5), (1e5, -25.91e-12, 1e5), (1e5, math.nan, 1e5), (1e5, None, 1e5),
    (1e5, "25.91p", 1e5), (math.nan, 25.91e-12, 1e5), (None, 25.91e-12, 1e5), (1e5, 25.91e-12, 0.0),
])
def test_noise_bad_input(frequency, density, expected_hz):
    with pytest.raises(MeasureError):
        measure.noise_pa(frequency, density, expected_hz)


# SETTLE ROWS

def test_ramp_settles_into_one_percent_of_the_code_current():
    target = measure.code_current(False, 63, LSB)
    t, y = exponential(50e-6, 0.0, target, 0.0, 1.5e-3)
    assert measure.settling_to_target(t, y, 0.0, target) == pytest.approx(50e-6 * math.log(100), rel=2e-3)
    with pytest.raises(MeasureError, match="target"):
        measure.settling_to_target(t, y, 0.0, measure.code_current(True, 63, LSB))


@pytest.mark.parametrize("scale, settles", [(1.069, True), (1.071, False), (0.931, True), (0.929, False)])
def test_final_value_window_is_seven_percent(scale, settles):
    target = measure.code_current(True, 63, LSB)
    t, y = exponential(50e-6, 0.0, target * scale, 0.0, 1.5e-3)
    if settles:
        assert measure.settling_to_target(t, y, 0.0, target) == pytest.approx(50e-6 * math.log(100), rel=2e-3)
    else:
        with pytest.raises(MeasureError, match="target"):
            measure.settling_to_target(t, y, 0.0, target)


def range_switches(count=8001):
    """Code 63 from high to low range at 1 ms and back at 2.5 ms, tau 60 us down and 80 us up."""
    t = np.linspace(0, 4e-3, count)
    low, high = 126e-6, 1.008e-3
    y = np.full(count, high)
    down = (t >= 1e-3) & (t < 2.5e-3)
    y[down] = low + (high - low) * np.exp(-(t[down] - 1e-3) / 60e-6)
    up = t >= 2.5e-3
    y[up] = high + (low - high) * np.exp(-(t[up] - 2.5e-3) / 80e-6)
    return t, y


def test_switch_window_bounds():
    t, y = range_switches()
    window_t, window_y = measure.switch_window(t, y, 1e-3, 1.5e-3)
    assert 0.999e-3 <= window_t[0] < 1e-3
    assert 2.498e-3 < window_t[-1] < 2.499e-3
    assert window_y.min() == pytest.approx(126e-6, rel=1e-6)
    assert len(window_t) == len(window_y)


def test_range_switch_settling_both_ways():
    t, y = range_switches()
    edge = 10e-9
    down = measure.settling_to_target(*measure.switch_window(t, y, 1e-3, 1.5e-3), 1e-3 + edge,
                                      measure.code_current(False, 63, LSB))
    up = measure.settling_to_target(*measure.switch_window(t, y, 2.5e-3, 1.5e-3), 2.5e-3 + edge,
                                    measure.code_current(True, 63, LSB))
    assert down == pytest.approx(60e-6 * math.log(882 / 1.26) - edge, rel=2e-3)
    assert up == pytest.approx(80e-6 * math.log(882 / 10.08) - edge, rel=2e-3)


def test_a_window_into_the_next_switch_fails():
    t, y = range_switches()
    with pytest.raises(MeasureError):
        measure.settling_to_target(*measure.switch_window(t, y, 1e-3, 1.6e-3), 1e-3,
                                   measure.code_current(False, 63, LSB))


@pytest.mark.parametrize("start, hold", [
    (2.5e-3, 1.6e-3), (0.0, 1.5e-3), (1e-3, -1.5e-3), (1e-3, 0.0), (math.nan, 1.5e-3), ("start", 1.5e-3),
])
def test_switch_window_bad_input(start, hold):
    t, y = range_switches()
    with pytest.raises(MeasureError):
        measure.switch_window(t, y, start, hold)


def test_switch_window_garbled_waveform():
    with pytest.raises(MeasureError):
        measure.switch_window([0.0, 1e-3, 2e-3], [1e-3, 1e-3], 0.5e-3, 1e-3)
    with pytest.raises(MeasureError):
        measure.switch_window([], [], 0.5e-3, 1e-3)


# LOOP MARGIN

def test_margin_real():
    assert measure.loop_margin_db([0.0], [0.5]) == pytest.approx(20 * math.log10(2), rel=1e-9)


def test_margin_peak_both_orders():
    freqs = [1.0, 1e3, 1e6]
    assert measure.loop_margin_db(freqs, [0.1, 0.2, 0.4j]) == pytest.approx(7.9588, abs=1e-4)
    assert measure.loop_margin_db(freqs, [0.4, 0.2j, 0.1]) == pytest.approx(7.9588, abs=1e-4)


def test_margin_complex_rolloff():
    freqs = np.logspace(0, 8, 81)
    ratio = 0.25 / (1 + 1j * freqs / 1e4)
    assert measure.loop_margin_db(freqs, ratio) == pytest.approx(12.0412, abs=1e-3)


def test_margin_unstable_and_scale():
    assert measure.loop_margin_db([1.0, 10.0], [2.0, 1.0]) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.loop_margin_db([1.0, 10.0], [0.5e6, 0.1e6]) == pytest.approx(-113.98, abs=1e-2)


def test_margin_flipped_sign():
    with pytest.raises(MeasureError, match="phase"):
        measure.loop_margin_db([1.0, 10.0, 100.0], [-0.4, -0.3, -0.1])
    with pytest.raises(MeasureError, match="phase"):
        measure.loop_margin_db([100.0, 10.0, 1.0], [0.1, 0.3, -0.4 + 0.01j])


@pytest.mark.parametrize("freqs, ratio", [
    ([], []),
    ([1.0, 2.0], [0.5]),
    ([1.0, 2.0], [0.5, math.nan]),
    ([1.0, math.inf], [0.5, 0.4]),
    ([-1.0, 2.0], [0.5, 0.4]),
    ([1.0, 2.0], ["x", "y"]),
    ([1.0, 2.0], [0.0, 0.0]),
])
def test_margin_bad_input(freqs, ratio):
    with pytest.raises(MeasureError):
        measure.loop_margin_db(freqs, ratio)


# PHASE MARGIN

def two_poles(freqs, gain, first, second):
    freqs = np.asarray(freqs)
    return gain / ((1 + 1j * freqs / first) * (1 + 1j * freqs / second))


def test_phase_margin_two_poles():
    # |T| is 1 at the second pole, where the phase is -45 degrees less atan(1000)
    gain = math.sqrt(2) * math.sqrt(1 + 1000 ** 2)
    freqs = np.logspace(0, 6, 121)
    margin = measure.phase_margin(freqs, two_poles(freqs, gain, 1.0, 1e3))
    assert margin.degrees == pytest.approx(45 + math.degrees(math.atan(1e-3)), abs=1e-3)
    assert margin.crossing_hz == pytest.approx(1e3, rel=1e-4)


def test_phase_margin_interpolates_between_points():
    gain = math.sqrt(2) * math.sqrt(1 + 1000 ** 2)
    freqs = np.logspace(0.05, 6.05, 61)[::-1]
    margin = measure.phase_margin(freqs, two_poles(freqs, gain, 1.0, 1e3))
    assert margin.degrees == pytest.approx(45.057, abs=0.2)
    assert margin.crossing_hz == pytest.approx(1e3, rel=0.01)


def test_phase_margin_past_minus_180():
    # 27 / (1 + jf)^3 crosses at f = sqrt(8) with a phase of -3 atan(sqrt(8))
    freqs = np.logspace(-2, 3, 501)
    margin = measure.phase_margin(freqs, 27 / (1 + 1j * freqs) ** 3)
    assert margin.degrees == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(8))), abs=1e-2)
    assert margin.degrees < 0
    assert margin.crossing_hz == pytest.approx(math.sqrt(8), rel=1e-3)


def test_phase_margin_never_crosses():
    freqs = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="stays above 1"):
        measure.phase_margin(freqs, two_poles(freqs, 1e4, 1e7, 1e9))


def test_phase_margin_starts_below_one():
    freqs = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="never falls through 1"):
        measure.phase_margin(freqs, two_poles(freqs, 0.5, 1.0, 1e3))


def test_phase_margin_flipped_sign():
    freqs = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError, match="positive there"):
        measure.phase_margin(freqs, -two_poles(freqs, 1e3, 1.0, 1e3))


@pytest.mark.parametrize("freqs, ratio", [
    ([], []),
    ([1.0], [10.0]),
    ([1.0, 2.0], [10.0]),
    ([1.0, 2.0], [10.0, math.nan]),
    ([1.0, math.inf], [10.0, 0.1]),
    ([0.0, 2.0], [10.0, 0.1]),
    ([-1.0, 2.0], [10.0, 0.1]),
    ([1.0, 1.0], [10.0, 0.1]),
    ([1.0, 2.0], ["x", "y"]),
    ([[1.0, 2.0]], [[10.0, 0.1]]),
])
def test_phase_margin_bad_input(freqs, ratio):
    with pytest.raises(MeasureError):
        measure.phase_margin(freqs, ratio)


# CODE PINS

def test_code_pins():
    assert measure.code_pins(5, 6, 1.8) == [0, 0, 0, 1.8, 0, 1.8]
    assert measure.code_pins(32, 6, 1.8) == [1.8, 0, 0, 0, 0, 0]
    assert measure.code_pins(1, 5, 1.62) == [0, 0, 0, 0, 1.62]
    assert measure.code_pins(31, 5, 1.98) == [1.98] * 5


@pytest.mark.parametrize("code, bits, vhigh", [
    (64, 6, 1.8), (-1, 6, 1.8), (2.0, 6, 1.8), (True, 6, 1.8), (3, 0, 1.8),
    (3, 6, 0.0), (3, 6, math.nan), (3, 6, "1.8"),
])
def test_code_pins_bad_input(code, bits, vhigh):
    with pytest.raises(MeasureError):
        measure.code_pins(code, bits, vhigh)


# TRIM SEARCH

SOURCES = ["vt4", "vt3", "vt2", "vt1", "vt0"]


def run_trim(folder, cases, target):
    lines = measure.trim_search_control(SOURCES, "i(vsum)", target, 1.8)
    pins = "".join(f"let pin_{name} = v({name[1:]})\nprint pin_{name}\n" for name in SOURCES)
    deck = (cases / "trim_sum.sp").read_text() + ".control\n" + lines + pins + ".endc\n.end\n"
    figures = spice.run_deck(folder, deck, expect=["trim_code", "trim_current"])
    code = figures["trim_code"][-1]
    pins = [figures[f"pin_{name}"][-1] for name in SOURCES]
    return code, figures["trim_current"][-1], pins


# the fixture gives 50 uA + code * 1 uA
@pytest.mark.parametrize("target, code", [
    (60.4e-6, 10), (60.6e-6, 11), (45e-6, 0), (50.4e-6, 0), (50.6e-6, 1),
    (80.4e-6, 30), (80.6e-6, 31), (90e-6, 31), (65.9e-6, 16), (66.1e-6, 16), (65.4e-6, 15),
])
def test_trim_search(tmp_path, cases, target, code):
    found, current, pins = run_trim(tmp_path, cases, target)
    assert found == code
    assert current == pytest.approx(50e-6 + code * 1e-6, rel=1e-6)
    assert pins == pytest.approx(measure.code_pins(code, 5, 1.8), abs=1e-9)


@pytest.mark.parametrize("arguments", [
    {"sources": SOURCES[:4]},
    {"sources": ["vt4", "vt3", "vt 2", "vt1", "vt0"]},
    {"current": " "},
    {"target": -1e-3},
    {"target": math.nan},
    {"vhigh": 0.0},
])
def test_trim_search_bad_input(arguments):
    values = {"sources": SOURCES, "current": "i(vsum)", "target": 1e-3, "vhigh": 1.8}
    values.update(arguments)
    with pytest.raises(MeasureError):
        measure.trim_search_control(**values)


def test_trim_apply_after_reset(tmp_path, cases):
    search = measure.trim_search_control(SOURCES, "i(vsum)", 72.6e-6, 1.8)
    deck = ((cases / "trim_sum.sp").read_text() + ".control\n" + search
            + "reset\nop\nlet reset_current = i(vsum)\nprint reset_current\n"
            + measure.trim_apply_control(SOURCES, 1.8)
            + "op\nlet applied_current = i(vsum)\nprint applied_current\n"
            + measure.trim_apply_control(SOURCES, 1.8, code=16)
            + "op\nlet fixed_current = i(vsum)\nprint fixed_current\n"
            + ".endc\n.end\n")
    figures = spice.run_deck(tmp_path, deck, expect=["trim_code", "reset_current", "applied_current",
                                                     "fixed_current"])
    assert figures["trim_code"] == [23.0]
    assert figures["reset_current"][0] == pytest.approx(50e-6, rel=1e-6)
    assert figures["applied_current"][0] == pytest.approx(73e-6, rel=1e-6)
    assert figures["fixed_current"][0] == pytest.approx(66e-6, rel=1e-6)


@pytest.mark.parametrize("code", [32, -1, 3.0, True])
def test_trim_apply_bad_code(code):
    with pytest.raises(MeasureError):
        measure.trim_apply_control(SOURCES, 1.8, code=code)


@pytest.mark.parametrize("target, code", [(60.4e-6, 10), (66.1e-6, 16), (65.4e-6, 15), (90e-6, 31), (45e-6, 0)])
def test_a_reset_after_the_first_bit_leaves_the_search_unchanged(tmp_path, cases, target, code):
    each = "let each_current = i(vsum)\necho \"each_current = $&each_current\"\n"
    lines = measure.trim_search_control(SOURCES, "i(vsum)", target, 1.8, after_first="reset\n", each=each)
    deck = (cases / "trim_sum.sp").read_text() + ".control\n" + lines + ".endc\n.end\n"
    figures = spice.run_deck(tmp_path, deck, expect=["trim_code", "trim_current", "each_current"])
    assert figures["trim_code"] == [code]
    assert figures["trim_current"][0] == pytest.approx(50e-6 + code * 1e-6, rel=1e-6)
    # five bits, the found code, the code above it unless 31, and the found code again if that lost
    analyses = len(figures["each_current"])
    assert analyses in (6, 7, 8)
    assert figures["each_current"][-1] == pytest.approx(50e-6 + code * 1e-6, rel=1e-6)


def test_search_hooks_must_be_control_lines():
    for hook in ("after_first", "each"):
        with pytest.raises(MeasureError, match=hook):
            measure.trim_search_control(SOURCES, "i(vsum)", 60e-6, 1.8, **{hook: ["reset"]})


# TRIM FIGURES

def ideal_trim(unit=1.0):
    return [unit * (53 + code) for code in range(32)]


def test_trim_figures_ideal_mirror():
    result = measure.trim_figures(ideal_trim())
    assert result.mid == pytest.approx(69.0)
    assert result.span_down_pct == pytest.approx(16 / 69 * 100)
    assert result.span_up_pct == pytest.approx(15 / 69 * 100)
    assert result.step_max_pct == pytest.approx(100 / 69)


def test_trim_figures_scale_free():
    assert measure.trim_figures(ideal_trim(2e-6)).step_max_pct == pytest.approx(100 / 69)


def test_trim_figures_finds_the_larger_step_in_either_half():
    for code in (3, 20):
        currents = ideal_trim()
        for later in range(code + 1, 32):
            currents[later] += 0.5
        assert measure.trim_figures(currents).step_max_pct == pytest.approx(150 / currents[16])


def test_trim_figures_reject_a_reversed_mirror():
    with pytest.raises(measure.MeasureError, match="monotonic"):
        measure.trim_figures(ideal_trim()[::-1])


def test_trim_figures_reject_a_dead_or_short_input():
    with pytest.raises(measure.MeasureError, match="dead"):
        measure.trim_figures([0.0] * 32)
    with pytest.raises(measure.MeasureError, match="32 codes"):
        measure.trim_figures(ideal_trim()[:31])
    with pytest.raises(measure.MeasureError):
        measure.trim_figures(["x"] * 32)
