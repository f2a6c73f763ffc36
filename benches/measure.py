import math
from typing import NamedTuple

import numpy as np

WEIGHTS = (16, 8, 4, 2, 1)  # T4..T0


class MeasureError(ValueError):
    pass


def _vector(values, label, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{label} is not a list of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{label} must be one-dimensional, not of shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{label} holds a NaN or an infinite value")
    return array


def _pair(x, y, x_label, y_label, dtype=float):
    x = _vector(x, x_label)
    y = _vector(y, y_label, dtype)
    if len(x) != len(y):
        raise MeasureError(f"{x_label} has {len(x)} points but {y_label} has {len(y)}")
    return x, y


# TEMPERATURE COEFFICIENT

def box_tc_ppm(temps, currents):
    temps, currents = _pair(temps, currents, "temps", "currents")
    if len(temps) < 3:
        raise MeasureError(f"box TC needs at least 3 temperatures, got {len(temps)}")
    if not (np.all(currents > 0) or np.all(currents < 0)):
        raise MeasureError("currents must all be non-zero and of one sign; the circuit looks dead")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("temps span no range")
    magnitude = np.abs(currents)
    return float((magnitude.max() - magnitude.min()) / (magnitude.mean() * span) * 1e6)


# SUPPLY SENSITIVITY

def supply_sensitivity_pct_per_v(supplies, currents, nominal):
    """(max - min) of a sourced current over a supply sweep, over its value at the nominal
    supply and the sweep's span, in %/V. A current that turns back inside the sweep counts
    its whole excursion, not the end points alone.
    """
    supplies, currents = _pair(supplies, currents, "supplies", "currents")
    if len(supplies) < 2:
        raise MeasureError(f"a supply sweep needs at least 2 points, got {len(supplies)}")
    if len(np.unique(supplies)) != len(supplies):
        raise MeasureError("the sweep repeats a supply")
    try:
        nominal = float(nominal)
    except (TypeError, ValueError):
        raise MeasureError(f"nominal supply {nominal!r} is not a number") from None
    at_nominal = np.nonzero(np.isclose(supplies, nominal, rtol=0, atol=1e-9))[0]
    if len(at_nominal) != 1:
        raise MeasureError(f"the sweep has no point at the nominal supply {nominal:g} V")
    if not np.all(currents > 0):
        raise MeasureError("a current is zero or negative; the source is dead or reversed")
    span = supplies.max() - supplies.min()
    return float((currents.max() - currents.min()) / (currents[at_nominal[0]] * span) * 100)


# DAC LINEARITY

class Linearity(NamedTuple):
    dnl_max: float
    inl_max: float
    dnl: np.ndarray
    inl: np.ndarray
    lsb: float


def dnl_inl(currents):
    """DNL and INL in LSB against the end-point line from code 0 to the last code."""
    currents = _vector(currents, "currents")
    if len(currents) < 3:
        raise MeasureError(f"linearity needs at least 3 codes, got {len(currents)}")
    codes = np.arange(len(currents))
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise MeasureError(f"LSB is {lsb:.4g}; the DAC is dead or reversed")
    dnl = np.diff(currents) / lsb - 1
    inl = (currents - (currents[0] + codes * lsb)) / lsb
    return Linearity(float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))), dnl, inl, float(lsb))


class Superposition(NamedTuple):
    currents: np.ndarray
    check_lsb: float


def superpose(points, bits=6):
    """Every code from the all-off point, each bit alone (LSB first) and the all-on point.

    check_lsb is the all-on point less the sum built for the last code, in LSB.
    """
    points = _vector(points, "points")
    if len(points) != bits + 2:
        raise MeasureError(f"superposition of {bits} bits needs {bits + 2} points, got {len(points)}")
    off, alone, all_on = points[0], points[1:bits + 1], points[-1]
    codes = np.arange(2 ** bits)
    pattern = (codes[:, None] >> np.arange(bits)) & 1
    currents = off + pattern @ (alone - off)
    lsb = (currents[-1] - off) / (2 ** bits - 1)
    if not lsb > 0:
        raise MeasureError(f"LSB is {lsb:.4g}; the DAC is dead or reversed")
    return Superposition(currents, float((all_on - currents[-1]) / lsb))


# SETTLING

def settling_time(t, y, t0, tol=0.01, target=None, target_tol=0.07, tail=0.1):
    """Time after t0 from which y stays within tol (relative) of its last sample."""
    t, y = _pair(t, y, "t", "y")
    try:
        t0 = float(t0)
        target = None if target is None else float(target)
    except (TypeError, ValueError):
        raise MeasureError(f"t0 {t0!r} and target {target!r} must be numbers") from None
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t must rise strictly")
    if not (math.isfinite(t0) and t[0] <= t0 < t[-1]):
        raise MeasureError(f"t0 = {t0} lies outside the waveform ({t[0]} to {t[-1]})")
    if not (0 < tol < 1 and 0 < tail < 1):
        raise MeasureError("tol and tail must lie between 0 and 1")

    after = t >= t0
    t, y = t[after], y[after]
    if len(t) < 3:
        raise MeasureError("fewer than 3 samples follow t0")

    final = y[-1]
    if target is not None:
        if not (math.isfinite(target) and target != 0):
            raise MeasureError(f"target {target} must be finite and non-zero")
        if abs(final - target) > target_tol * abs(target):
            raise MeasureError(f"final value {final:.4g} is more than {target_tol:.0%} from "
                               f"target {target:.4g}; the output never got there")
    if final == 0:
        raise MeasureError("final value is zero, so a relative band has no meaning")
    band = tol * abs(final)

    quiet = t >= t[-1] - tail * (t[-1] - t0)
    if np.ptp(y[quiet]) > band / 2:
        raise MeasureError(f"y moves by {np.ptp(y[quiet]):.4g} in the last {tail:.0%} of the "
                           f"window, against a band of {band:.4g}; it is still settling")

    error = np.abs(y - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t0)


# DAC CODES

def code_current(high, code, lsb):
    """Nominal output of a code, code times the LSB of its range (lsb maps "low" and "high" to A)."""
    if not isinstance(high, (bool, np.bool_)):
        raise MeasureError(f"the range must be True (high) or False (low), not {high!r}")
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise MeasureError(f"code must be an integer from 0 to 63, not {code!r}")
    name = "high" if high else "low"
    try:
        step = float(lsb[name])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"lsb {lsb!r} gives no number for the {name} range") from None
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"the LSB of the {name} range is {step}, not a positive current")
    return int(code) * step


class CodeErrors(NamedTuple):
    worst_pct: float
    errors_pct: list


def code_errors_pct(probes, currents, lsb):
    """|error| of each probed (high, code) current against its nominal, in percent, and the worst."""
    probes = list(probes)
    currents = _vector(currents, "currents")
    if not probes:
        raise MeasureError("no codes were probed")
    if len(probes) != len(currents):
        raise MeasureError(f"{len(probes)} codes were probed but {len(currents)} currents were read")
    errors = []
    for probe, current in zip(probes, currents):
        try:
            high, code = probe
        except (TypeError, ValueError):
            raise MeasureError(f"probe {probe!r} is not a pair of range and code") from None
        if code == 0:
            raise MeasureError("code 0 has no relative error")
        errors.append(float(abs(current / code_current(high, code, lsb) - 1) * 100))
    return CodeErrors(max(errors), errors)


# LINE REGULATION

def spread_pct(grid, reference):
    """(max - min) of a grid of output currents over the one at key reference, in percent."""
    try:
        keys = list(grid)
        values = _vector([grid[key] for key in keys], "grid")
    except (TypeError, KeyError, IndexError):
        raise MeasureError(f"grid must map each condition to a current, not {grid!r}") from None
    if len(values) < 2:
        raise MeasureError(f"a spread needs at least 2 points, got {len(values)}")
    if reference not in keys:
        raise MeasureError(f"the grid has no point {reference!r}")
    if not np.all(values > 0):
        raise MeasureError("every current of the grid must be a positive sunk current")
    return float((values.max() - values.min()) / grid[reference] * 100)


# SUPPLY CURRENT

def supply_draw_ua(branch):
    """Current drawn from a supply in uA, from its source's ngspice branch current in A.

    ngspice counts a source's current positive from its plus node through it, so a supply that
    delivers current reads negative.
    """
    if isinstance(branch, bool) or not isinstance(branch, (int, float, np.floating)) \
            or not math.isfinite(branch):
        raise MeasureError(f"supply branch current {branch!r} is not a number")
    if not branch < 0:
        raise MeasureError(f"supply branch current is {branch:.4g} A, which is no draw "
                           "(a supply that delivers current reads negative)")
    return -float(branch) * 1e6


# OUTPUT NOISE

def noise_pa(frequency, density, expected_hz):
    """An ngspice noise density in A/rtHz, read at frequency (Hz), in pA/rtHz.

    frequency must be expected_hz to 1 ppm, so that a wrong index into the sweep fails.
    """
    for label, value in (("frequency", frequency), ("density", density), ("expected_hz", expected_hz)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise MeasureError(f"noise {label} {value!r} is not a number")
    if not expected_hz > 0:
        raise MeasureError(f"expected_hz must be a positive frequency, not {expected_hz}")
    if abs(frequency / expected_hz - 1) > 1e-6:
        raise MeasureError(f"noise read at {frequency:g} Hz, not {expected_hz:g} Hz")
    if not density > 0:
        raise MeasureError(f"noise density is {density:.4g} A/rtHz, not a positive density")
    return float(density) * 1e12


# SETTLE ROWS

SETTLE_TOL = 0.01  # band around the final value
FINAL_WINDOW = 0.07  # final value against the target
SWITCH_GUARD = 1e-6  # s, margin of a switch's window


def settling_to_target(t, y, start, target):
    """Settling after start into 1% of the final value, which must lie within 7% of target."""
    return settling_time(t, y, start, tol=SETTLE_TOL, target=target, target_tol=FINAL_WINDOW)


def switch_window(t, y, start, hold):
    """The samples of one pin switch at start, up to the next switch at start + hold.

    The window opens a little before start, so that the switch itself lies inside it, and closes
    a little before the next switch, whose edge must not enter it.
    """
    t, y = _pair(t, y, "t", "y")
    try:
        start, hold = float(start), float(hold)
    except (TypeError, ValueError):
        raise MeasureError(f"start {start!r} and hold {hold!r} must be numbers") from None
    if not (math.isfinite(start) and math.isfinite(hold) and hold > 2 * SWITCH_GUARD):
        raise MeasureError(f"start {start} and hold {hold} do not make a window")
    opens, closes = start - SWITCH_GUARD, start + hold - SWITCH_GUARD
    if len(t) == 0 or opens < t[0] or closes > t[-1]:
        raise MeasureError(f"the window {opens:.6g} to {closes:.6g} s does not lie inside the waveform")
    keep = (t >= opens) & (t < closes)
    return t[keep], y[keep]


# LOOP MARGIN

def loop_margin_db(freqs, ratio):
    """Margin of a positive-feedback return ratio in dB, positive when the loop is stable."""
    freqs, ratio = _pair(freqs, ratio, "freqs", "ratio", complex)
    if len(freqs) == 0:
        raise MeasureError("freqs and ratio are empty")
    if np.any(freqs < 0):
        raise MeasureError("freqs must not be negative")

    # A self-biased loop returns its signal in phase at low frequency, so a negative real
    # part there means the loop was broken or read with the wrong sign.
    lowest = ratio[np.argmin(freqs)]
    if not lowest.real > 0:
        raise MeasureError(f"return ratio at the lowest frequency is {lowest:.4g}; "
                           "a positive-feedback loop must return in phase there")

    peak = np.max(np.abs(ratio))
    return float(-20 * math.log10(peak))


class PhaseMargin(NamedTuple):
    degrees: float
    crossing_hz: float


def phase_margin(freqs, ratio):
    """180 degrees plus the phase of a negative-feedback return ratio where |T| first falls
    through 1, with the crossing interpolated in log frequency and log magnitude."""
    freqs, ratio = _pair(freqs, ratio, "freqs", "ratio", complex)
    if len(freqs) < 2:
        raise MeasureError(f"a phase margin needs at least 2 frequencies, got {len(freqs)}")
    if np.any(freqs <= 0):
        raise MeasureError("freqs must be positive")
    order = np.argsort(freqs)
    freqs, ratio = freqs[order], ratio[order]
    if np.any(np.diff(freqs) == 0):
        raise MeasureError("freqs hold the same frequency twice")

    # The return ratio is taken with the sign that makes it real and positive at low
    # frequency, so a negative real part there means the loop was read the wrong way.
    if not ratio[0].real > 0:
        raise MeasureError(f"return ratio at the lowest frequency is {ratio[0]:.4g}; "
                           "a negative-feedback return ratio must be positive there")
    magnitude = np.abs(ratio)
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at the lowest frequency, so it never "
                           "falls through 1")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"|T| stays above 1 up to {freqs[-1]:.4g} Hz, where it is "
                           f"{magnitude[-1]:.4g}")

    # the phase unwrapped from the lowest frequency, so that it may run past -180 degrees
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    last = below[0] - 1
    gain = np.log10(magnitude[last:last + 2])
    fraction = gain[0] / (gain[0] - gain[1])
    decade = np.log10(freqs[last:last + 2])
    crossing = 10 ** (decade[0] + fraction * (decade[1] - decade[0]))
    angle = phase[last] + fraction * (phase[last + 1] - phase[last])
    return PhaseMargin(float(180 + angle), float(crossing))


# PINS

def code_pins(code, bits, vhigh):
    """Pin voltages of a binary code, MSB first."""
    for label, number in (("code", code), ("bits", bits)):
        if isinstance(number, bool) or not isinstance(number, (int, np.integer)):
            raise MeasureError(f"{label} must be an integer, not {number!r}")
    if bits < 1:
        raise MeasureError(f"bits must be at least 1, got {bits}")
    if not 0 <= code < 2 ** bits:
        raise MeasureError(f"code {code} does not fit in {bits} bits")
    if not (isinstance(vhigh, (int, float)) and math.isfinite(vhigh) and vhigh > 0):
        raise MeasureError(f"vhigh must be a positive voltage, not {vhigh!r}")
    return [float(vhigh) if (code >> bit) & 1 else 0.0 for bit in range(bits - 1, -1, -1)]


# TRIM MIRROR

class TrimFigures(NamedTuple):
    mid: float
    span_down_pct: float
    span_up_pct: float
    step_max_pct: float


def trim_figures(currents):
    """Span below and above code 10000, and the largest step, all over the current at 10000."""
    currents = _vector(currents, "currents")
    if len(currents) != 32:
        raise MeasureError(f"trim figures need the 32 codes, got {len(currents)}")
    if not np.all(currents > 0):
        raise MeasureError("trim currents must all be positive; the circuit looks dead")
    mid = currents[16]
    steps = np.diff(currents)
    if np.any(steps <= 0):
        raise MeasureError(f"the trim is not monotonic at code {int(np.argmin(steps))}")
    return TrimFigures(mid=float(mid),
                       span_down_pct=float((mid - currents[0]) / mid * 100),
                       span_up_pct=float((currents[31] - mid) / mid * 100),
                       step_max_pct=float(steps.max() / mid * 100))


# TRIM SEARCH

def trim_search_control(sources, current, target, vhigh, analysis="op", after_first="", each=""):
    """ngspice control lines (no .control/.endc) that trim T4..T0 to the code nearest target.

    sources names the voltage sources of T4..T0, MSB first. current is an ngspice
    expression that rises with code. The lines leave the code in the shell variable
    trim_code, echo it and print trim_current. each holds control lines run after every
    analysis. after_first holds lines run once, when T4 is decided. They may reset, because
    every pin is set again after them.
    """
    sources, high = _trim_pins(sources, vhigh)
    if not (isinstance(current, str) and current.strip()):
        raise MeasureError("current must be an ngspice expression")
    if not (isinstance(target, (int, float)) and math.isfinite(target) and target > 0):
        raise MeasureError(f"target must be a positive current, not {target!r}")
    for label, text in (("after_first", after_first), ("each", each)):
        if not isinstance(text, str):
            raise MeasureError(f"{label} must be ngspice control lines, not {text!r}")
    goal = f"{target:.9g}"
    solve = [analysis, *each.strip("\n").splitlines()]

    lines = ["* TRIM SEARCH", "set trim_code = 0"]
    lines += [f"alter {source} dc = 0" for source in sources]

    # successive approximation, MSB first
    for index, (source, weight) in enumerate(zip(sources, WEIGHTS)):
        lines += [
            f"alter {source} dc = {high}",
            *solve,
            f"let trim_now = {current}",
            f"if trim_now > {goal}",
            f"  alter {source} dc = 0",
            "else",
            f"  let trim_sum = $trim_code + {weight}",
            "  set trim_code = \"$&trim_sum\"",
            "end",
        ]
        if index == 0 and after_first.strip():
            lines += [*after_first.strip("\n").splitlines(), "let trim_value = $trim_code",
                      *_set_pins(sources, high)]

    # nearer of the found code and the next one up
    lines += [
        *solve,
        f"let trim_error = abs({current} - {goal})",
        "set trim_low_error = \"$&trim_error\"",
        "if $trim_code < 31",
        "  let trim_value = $trim_code + 1",
        *("  " + line for line in _set_pins(sources, high)),
        *("  " + line for line in solve),
        f"  let trim_error = abs({current} - {goal})",
        "  if trim_error < $trim_low_error",
        "    let trim_sum = $trim_code + 1",
        "    set trim_code = \"$&trim_sum\"",
        "  else",
        "    let trim_value = $trim_code",
        *("    " + line for line in _set_pins(sources, high)),
        *("    " + line for line in solve),
        "  end",
        "end",
        f"let trim_current = {current}",
        "echo \"trim_code = $trim_code\"",
        "print trim_current",
    ]
    return "\n".join(lines) + "\n"


def trim_apply_control(sources, vhigh, code=None):
    """Control lines that set T4..T0 to code, or to $trim_code when code is None.

    reset and alterparam undo every alter, so a run that moves temperature that way must
    apply the trim code again before its next analysis.
    """
    sources, high = _trim_pins(sources, vhigh)
    if code is None:
        value = "$trim_code"
    elif isinstance(code, (int, np.integer)) and not isinstance(code, bool) and 0 <= code < 32:
        value = str(int(code))
    else:
        raise MeasureError(f"trim code must be an integer from 0 to 31, not {code!r}")
    return "\n".join([f"let trim_value = {value}", *_set_pins(sources, high)]) + "\n"


def _trim_pins(sources, vhigh):
    sources = list(sources)
    if len(sources) != 5 or not all(isinstance(name, str) and name.split() == [name]
                                    for name in sources):
        raise MeasureError(f"sources must name the 5 trim sources T4..T0, got {sources!r}")
    if isinstance(vhigh, str) and vhigh.strip():
        return sources, vhigh.strip()
    if isinstance(vhigh, (int, float)) and not isinstance(vhigh, bool) and math.isfinite(vhigh) \
            and vhigh > 0:
        return sources, f"{vhigh:.9g}"
    raise MeasureError(f"vhigh must be a positive voltage, not {vhigh!r}")


def _set_pins(sources, high):
    # trim_value is split into bits with floor() because the control language has no shifts
    lines = ["let trim_rest = trim_value"]
    for source, weight in zip(sources, WEIGHTS):
        lines += [
            f"let trim_bit = floor(trim_rest / {weight})",
            f"let trim_rest = trim_rest - {weight} * trim_bit",
            f"let trim_pin = trim_bit * {high}",
            f"alter {source} dc = trim_pin",
        ]
    return lines
