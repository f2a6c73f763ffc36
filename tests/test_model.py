import json
import math
import re
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import ibias as eq  # noqa: E402
from model.fit import fit, gains, load, save  # noqa: E402

import model_agreement  # noqa: E402
import ibias_tb as tb  # noqa: E402

TEMPS = np.array([-40.0, 0.0, 27.0, 60.0, 105.0])


def parameters(**changes):
    values = dict(ptat_27=1e-7, ptat_c1=0.0, ptat_c2=0.0, ctat_lin_27=8e-7, ctat_lin_c1=0.0,
                  ctat_lin_c2=0.0, ctat_nl_27=4e-7, ctat_nl_c1=0.0, ctat_nl_c2=0.0, trim_gain_27=1.0,
                  trim_gain_slope=0.0, unit_gain_27=1.0, unit_gain_slope=0.0, unit_output_conductance=0.0,
                  supply_sensitivity=0.0, vdd=1.8, unit_noise_a=1e-12, unit_gm=2e-5, vbn_noise_v=1e-9)
    values.update(changes)
    return eq.Parameters.from_dict(values)


# EQUATIONS

def test_trim_ratio_is_39_over_18_at_code_15():
    assert eq.trim_ratio(15) == pytest.approx(39 / 18, rel=1e-12)
    assert eq.trim_ratio(16) == pytest.approx(39 / 18 * 69 / 68)
    assert eq.trim_ratio(0) == pytest.approx(39 / 18 * 53 / 68)
    assert eq.trim_ratio(31) == pytest.approx(39 / 18 * 84 / 68)
    with pytest.raises(eq.ModelError):
        eq.trim_ratio(32)


def test_trim_units_follow_the_schematic():
    text = (ROOT / "cells" / "ibias_trim.sch").read_text()

    def units(name):
        found = re.findall(rf"name={name}\[(\d+):0\]", text)
        assert len(found) == 1, name
        return int(found[0]) + 1

    assert units("MN_INPUT") == eq.TRIM_INPUT_UNITS == 68
    assert units("MN_MIRROR") == eq.TRIM_MIRROR_UNITS == 39
    assert units("MP_DIODE_1") == eq.TRIM_DIODE_UNITS
    assert units("MP_FIXED_1") == eq.TRIM_FIXED_UNITS == 53


def test_output_units_follow_the_schematic():
    units = model_agreement.OUTPUT_UNITS
    ptat = (ROOT / "cells" / "ibias_ptat.sch").read_text()
    for name in ("MPO", "MCPO", "MFO", "MCFO"):
        assert len(re.findall(rf"name={name}\n", ptat)) == 1, name
    assert units["ptat"] == {"ptat_loop": 1, "ptat_follower": 1}
    linear = (ROOT / "cells" / "ibias_ctat_lin.sch").read_text()
    assert re.findall(r"name=MPO\[(\d+):0\]", linear) == [str(units["ctat_lin"]["ctat_lin"] - 1)]
    nonlinear = (ROOT / "cells" / "ibias_ctat_nl.sch").read_text()
    assert len(re.findall(r"name=MPO\n", nonlinear)) == units["ctat_nl"]["ctat_nl"] == 1


def test_isum_is_the_sum_of_the_outputs():
    p = parameters()
    assert eq.isum(27.0, p) == pytest.approx(1e-7 + 8e-7 + 4e-7)
    doubled = parameters(ptat_27=2e-7)
    assert eq.isum(27.0, doubled) - eq.isum(27.0, p) == pytest.approx(1e-7)


def test_iout_at_mid_code_known_answer():
    p = parameters()
    expected = 32 * 8 * eq.iref(27.0, 16, p) / 2
    assert eq.iout(27.0, 32, True, 16, p) == pytest.approx(expected)
    assert eq.iout(27.0, 32, False, 16, p) == pytest.approx(expected / 8)
    assert eq.iref(27.0, 15, p) == pytest.approx(39 / 18 * eq.isum(27.0, p))


def test_ptat_rises_and_ctat_lin_falls_with_temperature():
    p = parameters(ctat_lin_c1=-2e-3)
    assert eq.ptat_current(105.0, p) > 1.15 * eq.ptat_current(27.0, p)
    assert eq.ptat_current(-40.0, p) < 0.85 * eq.ptat_current(27.0, p)
    assert eq.ctat_lin_current(105.0, p) < eq.ctat_lin_current(27.0, p)
    assert eq.ptat_current(27.0, p) == pytest.approx(1e-7)


def test_ptat_law_is_kelvin_over_the_high_po_sheet(monkeypatch):
    p = parameters()
    # kit TC: 378.15/233.15 * R(-40 C)/R(105 C) = 1.621917 * 0.971745/1.048928
    assert eq.ptat_current(105.0, p) / eq.ptat_current(-40.0, p) == pytest.approx(1.502571, rel=1e-6)

    # 378.15/298.15 over 1 + 1e-3*80
    monkeypatch.setattr(eq, "HIGH_PO_TC", (1e-3, 0.0))
    assert eq.ptat_current(105.0, p) / eq.ptat_current(25.0, p) == pytest.approx(1.174372, rel=1e-6)
    bent = parameters(ptat_c1=1e-3, ptat_c2=1e-5)
    ratio = eq.ptat_current(77.0, bent) / eq.ptat_current(77.0, p)
    assert ratio == pytest.approx(1 + 1e-3 * 50 + 1e-5 * 2500)


def test_sink_and_supply_terms_have_their_sign():
    p = parameters(unit_output_conductance=1e-3, supply_sensitivity=5e-3)
    base = eq.iout(27.0, 63, True, 16, p)
    assert eq.iout(27.0, 63, True, 16, p, sink=1.9) == pytest.approx(base * 1.001)
    assert eq.iout(27.0, 63, True, 16, p, vdd=1.9) == pytest.approx(base * (1 + 5e-3 * 0.1))


def test_noise_adds_own_in_power_and_shared_in_amplitude():
    assert eq.output_noise(63, True, parameters(unit_gm=0.0)) == pytest.approx(math.sqrt(504) * 1e-12)
    assert eq.output_noise(63, True, parameters(unit_noise_a=0.0)) == pytest.approx(504 * 2e-5 * 1e-9)


def test_gains_are_held_to_their_window():
    inside = parameters(trim_gain_27=1.004, unit_gain_27=0.997)
    assert eq.trim_gain(27.0, inside) == pytest.approx(1.004)
    assert eq.unit_gain(27.0, inside) == pytest.approx(0.997)
    outside = parameters(trim_gain_27=1.05, unit_gain_27=0.95)
    assert eq.trim_gain(27.0, outside) == pytest.approx(1 + eq.GAIN_WINDOW)
    assert eq.unit_gain(27.0, outside) == pytest.approx(1 - eq.GAIN_WINDOW)
    sloped = parameters(trim_gain_slope=1e-3)
    assert eq.trim_gain(32.0, sloped) == pytest.approx(1.005)
    assert eq.trim_gain(105.0, sloped) == pytest.approx(1 + eq.GAIN_WINDOW)
    assert eq.trim_gain(-40.0, sloped) == pytest.approx(1 - eq.GAIN_WINDOW)
    assert 0.005 < eq.GAIN_WINDOW < 0.04


def test_model_trim_search_matches_brute_force():
    p = parameters()
    target = eq.iout(27.0, 63, True, 20, p) * 1.003
    best = min(range(32), key=lambda code: abs(eq.iout(27.0, 63, True, code, p) - target))
    assert eq.trim_search(target, 27.0, p) == best == 20


# FIT

def blocks_from(p, trim=17, drive=2.2e-6):
    return {"temps": TEMPS, "ptat": eq.ptat_current(TEMPS, p), "ctat_lin": eq.ctat_lin_current(TEMPS, p),
            "ctat_nl": eq.ctat_nl_current(TEMPS, p), "trim_code": trim, "trim_input": drive,
            "trim_output": drive * eq.trim_ratio(trim) * eq.trim_gain(TEMPS, p), "unit_input": 4e-6,
            "unit": 2e-6 * eq.unit_gain(TEMPS, p), "unit_output_conductance": 1e-3, "supply_sensitivity": 5e-3,
            "vdd": 1.8, "unit_noise_a": 1e-12, "unit_gm": 2e-5, "vbn_noise_v": 1e-9}


def test_fit_recovers_known_parameters():
    truth = parameters(ptat_c1=1e-4, ptat_c2=-2e-7, ctat_lin_c1=-1.7e-3, ctat_lin_c2=4e-8,
                       ctat_nl_c1=-5e-4, ctat_nl_c2=-4e-6, trim_gain_27=1.001, trim_gain_slope=3e-6,
                       unit_gain_27=1.0005, unit_gain_slope=-7e-7, unit_output_conductance=1e-3,
                       supply_sensitivity=5e-3)
    fitted = fit(blocks_from(truth))
    for temp in (-40.0, -20.0, 33.0, 80.0, 105.0):
        assert eq.iout(temp, 32, True, 17, fitted) == pytest.approx(eq.iout(temp, 32, True, 17, truth), rel=1e-9)


def test_fit_rejects_too_few_or_dead_points():
    blocks = blocks_from(parameters())
    with pytest.raises(eq.ModelError):
        fit({**blocks, "temps": TEMPS[:2], "ptat": blocks["ptat"][:2]})
    with pytest.raises(eq.ModelError):
        fit({**blocks, "ctat_nl": np.zeros(5)})
    without = dict(blocks)
    del without["unit_gm"]
    with pytest.raises(eq.ModelError, match="unit_gm"):
        fit(without)
    for name, value in (("trim_input", 0.0), ("unit_input", "4u"), ("trim_input", True)):
        with pytest.raises(eq.ModelError, match=name):
            fit({**blocks, name: value})
    with pytest.raises(eq.ModelError, match="trim code"):
        fit({**blocks, "trim_code": 17.0})
    with pytest.raises(eq.ModelError, match="unit_gain"):
        fit({**blocks, "unit": blocks["unit"][:3]})


def test_gains_come_from_the_ideal_drives():
    blocks = {**blocks_from(parameters()), "trim_output": 2.2e-6 * 39 / 68 * 70 / 18 * np.full(5, 1.002),
              "unit": np.full(5, 1.99e-6)}
    trim, unit = gains(blocks)
    assert trim == pytest.approx(np.full(5, 1.002))
    assert unit == pytest.approx(np.full(5, 0.995))


# PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    save(parameters(), path)
    assert load(path) == parameters()


def test_parameter_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(eq.ModelError, match="missing"):
        load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"ptat_27": 1e-7,')
    with pytest.raises(eq.ModelError, match="garbled"):
        load(garbled)
    values = dict(parameters().__dict__)
    values["unit_gm"] = "fast"
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(values))
    with pytest.raises(eq.ModelError, match="unit_gm"):
        load(bad)
    del values["unit_gm"]
    bad.write_text(json.dumps(values))
    with pytest.raises(eq.ModelError, match="missing"):
        load(bad)


# BENCH HELPERS

HOLD = ["Eisum_hold isum_hold VSS isum VSS 1", "Visum_ptat isum_ptat isum_hold 0",
        "Visum_ctat_lin isum_ctat_lin isum_hold 0", "Visum_ctat_nl isum_ctat_nl isum_hold 0",
        "Iisum_drive VDD isum dc 2.18181818e-06"]


def test_outputs_split_on_the_flat_core(cases):
    text, moved = model_agreement.split_outputs((cases / "isum_flat.spice").read_text(), 24e-6 / 11)
    assert moved == 4
    lines = text.splitlines()
    assert lines[-6:-1] == HOLD and lines[-1] == ".ends"
    assert any(line.startswith("X1 isum_ptat kp ptat_xo ") for line in lines)
    assert any(line.startswith("X7 xptat_xfo xptat_f isum_ptat ") for line in lines)
    assert any(line.startswith("X2 xctat_lin_xo ql isum_ctat_lin ") for line in lines)
    assert any(line.startswith("X3 isum_ctat_nl xctat_nl_y xctat_nl_xo ") for line in lines)
    assert any(line.startswith("X4 net_1 isum xtrim_ngate ") for line in lines)
    assert any(line.startswith("X5 xtrim_ngate isum VSS ") for line in lines)
    assert any(line.startswith("X8 VDD xptat_f VDD ") for line in lines)


def test_outputs_split_on_the_schematic_core():
    text, moved = model_agreement.split_outputs(tb.CORE_SPICE.read_text(), 24e-6 / 11)
    assert moved == 0
    for instance, generator, tail in (("xptat", "ptat", "KP SP ibias_ptat"),
                                      ("xctat_lin", "ctat_lin", "KL SL QL ibias_ctat_lin"),
                                      ("xctat_nl", "ctat_nl", "KN SN QL ibias_ctat_nl")):
        assert f"{instance} VDD VSS isum_{generator} {tail}" in text
    assert "xtrim VDD VSS ISUM IREF T4 T3 T2 T1 T0 ibias_trim" in text
    lines = text.splitlines()
    assert lines[lines.index(".ends ibias_core") - 5:lines.index(".ends ibias_core")] == HOLD


def test_outputs_split_refuses_a_stray_pfet_a_lost_generator_or_no_core(cases):
    flat = (cases / "isum_flat.spice").read_text()
    with pytest.raises(tb.BenchError, match="stray"):
        model_agreement.split_outputs(flat.replace("X3 isum xctat_nl_y", "X3 isum stray"), 2e-6)
    with pytest.raises(tb.BenchError, match="ctat_nl"):
        model_agreement.split_outputs(flat.replace("X3 isum xctat_nl_y", "X3 other xctat_nl_y"), 2e-6)
    with pytest.raises(tb.BenchError, match="no ibias_core"):
        model_agreement.split_outputs("* nothing\n", 2e-6)


LEAVES = """
.subckt ibias_ptat VDD VSS ISUM KICK SENSE
XMFO xfo F VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=8
.ends
.subckt ibias_ctat_lin VDD VSS ISUM KICK SENSE Q
XMPO xo Q VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=8
.ends
.subckt ibias_ctat_nl VDD VSS ISUM KICK SENSE Q
XMPO xo y VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=8
.ends
"""


def test_unit_gates_on_the_schematic_and_the_flat_core(cases):
    gates = model_agreement.unit_gates(LEAVES)
    assert gates == {"ptat_loop": "xcore.kp", "ptat_follower": "xcore.xptat.f",
                     "ctat_lin": "xcore.ql", "ctat_nl": "xcore.xctat_nl.y"}
    gates = model_agreement.unit_gates((cases / "isum_flat.spice").read_text())
    assert gates["ptat_follower"] == "xcore.xptat_f"
    assert set(model_agreement.OUTPUT_UNITS["ptat"]) == {"ptat_loop", "ptat_follower"}


def test_unit_gates_fail_without_the_follower(cases):
    with pytest.raises(tb.BenchError, match="xcore.xptat_f or xcore.xptat.f"):
        model_agreement.unit_gates(LEAVES.replace(" F ", " G "))
    flat = (cases / "isum_flat.spice").read_text().replace("xptat_f", "xptat_g")
    with pytest.raises(tb.BenchError, match="ptat_follower"):
        model_agreement.unit_gates(flat)


def test_worst_error_in_both_orders():
    assert model_agreement.worst_error_pct([1.0, 2.02], [1.0, 2.0]) == pytest.approx(1.0)
    assert model_agreement.worst_error_pct([2.02, 1.0], [2.0, 1.0]) == pytest.approx(1.0)
    assert model_agreement.worst_error_pct([0.97, 1.0], [1.0, 1.0]) == pytest.approx(3.0)
    with pytest.raises(tb.BenchError):
        model_agreement.worst_error_pct([1.0], [1.0, 2.0])
    with pytest.raises(tb.BenchError):
        model_agreement.worst_error_pct([1.0, 1.0], [1.0, 0.0])


def test_unit_shares_count_the_design_units():
    outputs = {"ptat": 0.75e-6, "ctat_lin": 0.72e-6, "ctat_nl": 0.175e-6}
    replicas = {"ptat_loop": 0.10e-6, "ptat_follower": 0.65e-6, "ctat_lin": 0.18e-6, "ctat_nl": 0.175e-6}
    shares = model_agreement.unit_shares(outputs, replicas)
    assert shares == pytest.approx({"ptat": 1.0, "ctat_lin": 1.0, "ctat_nl": 1.0})

    # the loop unit's copy left out of the PTAT output
    shares = model_agreement.unit_shares({**outputs, "ptat": 0.65e-6}, replicas)
    assert shares["ptat"] == pytest.approx(0.75 / 0.65)
    shares = model_agreement.unit_shares({**outputs, "ctat_nl": 0.13125e-6}, replicas)
    assert shares["ctat_nl"] == pytest.approx(4 / 3) and shares["ctat_lin"] == pytest.approx(1.0)


def test_unit_shares_refuse_missing_or_garbled_currents():
    outputs = {"ptat": 0.75e-6, "ctat_lin": 0.72e-6, "ctat_nl": 0.175e-6}
    replicas = {"ptat_loop": 0.10e-6, "ptat_follower": 0.65e-6, "ctat_lin": 0.18e-6, "ctat_nl": 0.175e-6}
    with pytest.raises(tb.BenchError, match="ptat_follower"):
        model_agreement.unit_shares(outputs, {k: v for k, v in replicas.items() if k != "ptat_follower"})
    with pytest.raises(tb.BenchError, match="ctat_lin"):
        model_agreement.unit_shares({**outputs, "ctat_lin": "dead"}, replicas)
    with pytest.raises(tb.BenchError, match="ctat_nl"):
        model_agreement.unit_shares({**outputs, "ctat_nl": 0.0}, replicas)


# MODEL AGAINST A RECORDED RUN
# Block tables and the whole circuit's mid-code curve from one run of the model bench at tt

def recorded(cases):
    case = json.loads((cases / "model_tt.json").read_text())
    return case["blocks"], case["transistors"]["temps"], case["transistors"]["iout_mid"]


def error_pct(blocks, temps, simulated):
    modelled = model_agreement.mid_code_curve(fit(blocks), blocks["trim_code"], temps)
    return model_agreement.worst_error_pct(modelled, simulated)


def test_recorded_run_agrees(cases):
    blocks, temps, simulated = recorded(cases)
    assert tuple(temps) == model_agreement.REFERENCE_TEMPS
    assert not set(temps) & set(blocks["temps"])
    assert error_pct(blocks, temps, simulated) < 0.3


# The nonlinear CTAT carries about 15% of ISUM since its weight became 1/4, so 5% more of it
# moves the mid-code curve by about 0.8% and the recorded run reads 0.99%: a listed miss.
NONLINEAR_SHARE_MISS = pytest.mark.xfail(strict=True, reason="5% on the nonlinear CTAT, 15% of ISUM, reads 0.99%")


@pytest.mark.parametrize("name, scale", [
    (name, scale) for name in ("ptat", "ctat_lin", "trim_output", "trim_input", "unit", "unit_input")
    for scale in (0.95, 1.05)] + [("ctat_nl", 0.95), pytest.param("ctat_nl", 1.05, marks=NONLINEAR_SHARE_MISS)])
def test_five_percent_on_a_block_figure_fails_the_row(cases, name, scale):
    blocks, temps, simulated = recorded(cases)
    moved = {**blocks, name: (np.asarray(blocks[name]) * scale).tolist()}
    assert error_pct(moved, temps, simulated) > 1


@pytest.mark.parametrize("scale", [0.95, 1.05])
@pytest.mark.parametrize("constant", ["TRIM_INPUT_UNITS", "TRIM_MIRROR_UNITS", "TRIM_DIODE_UNITS",
                                      "TRIM_FIXED_UNITS", "BIAS_DIODE_UNITS"])
def test_five_percent_on_a_design_constant_fails_the_row(cases, monkeypatch, constant, scale):
    blocks, temps, simulated = recorded(cases)
    monkeypatch.setattr(eq, constant, getattr(eq, constant) * scale)
    assert error_pct(blocks, temps, simulated) > 1
