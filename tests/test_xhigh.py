import math
import re

import pytest

import spice
import xhigh
from xhigh import XhighError

BOLTZMANN = 1.380649e-23

# card factor 1 + tc1*(T - 25) + tc2*(T - 25)^2 at rsheet 2000, typed out
FACTOR_HOT = 1 - 2.47e-3 * 80 + 2.7e-6 * 80 ** 2
FACTOR_COLD = 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2

XSCHEM = """\
** sch_path: cells/ibias_ptat.sch
.subckt ibias_ptat VDD VSS ISUM KICK
XM1 net1 net1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XR1 net1 net2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XR2 net2
* body split for matching
+ VSS VSS sky130_fd_pr__res_xhigh_po_0p35
+ L=17.5 mult=1 m=1
XR3 ISUM net2 VSS sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
.ends
"""

SIGNOFF = """\
.subckt ibias_dac_bias vdd vss iref vbn vbc
xr1 vbn vfil vss sky130_fd_pr__res_xhigh_po w=1.41 l=120 mult=1
xc1 vfil vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
.subckt ibias_ctat_nl vdd vss isum kick
xr7 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=8
.ends
"""


def kit_value(expression, sheet=2000.0):
    """Evaluate a restored braced expression in Python with the kit parameters at tt."""
    assert expression.startswith("{") and expression.endswith("}")
    text = expression[1:-1].replace("sw_sky130_fd_pr__res_xhigh_po_rs", repr(sheet))
    text = text.replace("sw_polycd", "0.0")
    assert re.fullmatch(r"[\d.eE+\-*/() ,max]+", text), text
    return eval(text, {"__builtins__": {}, "max": max})


def parameter(text, instance, key):
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == instance:
            for word in words:
                if word.lower().startswith(key + "="):
                    return word.split("=", 1)[1]
    raise AssertionError(f"{instance} has no {key} in:\n{text}")


# TEMPERATURE COEFFICIENT ON TEXT

def test_restore_numeric_xschem():
    text = xhigh.restore_tc(XSCHEM, 105, sheet=2000)
    assert float(parameter(text, "XR1", "l")) == pytest.approx(0.0592 + 34.9408 * FACTOR_HOT, rel=1e-9)
    assert float(parameter(text, "XR2", "l")) == pytest.approx(0.0592 + 17.4408 * FACTOR_HOT, rel=1e-9)
    assert parameter(text, "XR3", "l") == "20"


def test_restore_kit_expression_signoff():
    cold = xhigh.restore_tc(SIGNOFF, -40)
    assert kit_value(parameter(cold, "xr1", "l")) == pytest.approx(0.0592 + 119.9408 * FACTOR_COLD, rel=1e-9)
    assert kit_value(parameter(cold, "xr7", "l")) == pytest.approx(0.0592 + 7.9408 * FACTOR_COLD, rel=1e-9)
    hot = xhigh.restore_tc(SIGNOFF, 105)
    assert kit_value(parameter(hot, "xr1", "l")) == pytest.approx(0.0592 + 119.9408 * FACTOR_HOT, rel=1e-9)


def test_restore_follows_sheet():
    # res high at ss: rsheet 2300, so tc1 = -1.47e-3 - 5e-7*2300
    text = xhigh.restore_tc(SIGNOFF, -40)
    factor = 1 + 2.62e-3 * 65 + 2.7e-6 * 65 ** 2
    assert kit_value(parameter(text, "xr7", "l"), 2300) == pytest.approx(0.0592 + 7.9408 * factor, rel=1e-9)


def test_restore_at_tnom_is_identity():
    text = xhigh.restore_tc(XSCHEM, 25, sheet=2000)
    assert float(parameter(text, "XR1", "l")) == pytest.approx(35, rel=1e-12)


def test_restore_keeps_other_lines():
    text = xhigh.restore_tc(XSCHEM, 105, sheet=2000)
    kept = [line for line in XSCHEM.splitlines() if not line.startswith(("XR1", "XR2", "+"))]
    assert [line for line in text.splitlines() if not line.startswith(("XR1", "XR2"))] == kept
    assert "XR2 net2 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=" in text
    assert text.index("* body split") < text.index("XR2")
    assert text.endswith(".ends\n")


def test_restore_several_subcircuits():
    text = xhigh.restore_tc(XSCHEM + SIGNOFF, 105, sheet=2000)
    changed = [line.split()[0] for line in text.splitlines() if re.search(r"xhigh_po\S* .*[lL]=\d+\.\d{4}", line)]
    assert changed == ["XR1", "XR2", "xr1", "xr7"]


@pytest.mark.parametrize("line, message", [
    ("XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 mult=1 m=1", "no l"),
    ("xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35", "no l"),
    ("xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=", "unreadable"),
    ("xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=35u", "not a length"),
    ("xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=35 L=36", "more than one"),
    ("XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=2", "repeat the instance"),
])
def test_restore_bad_instance(line, message):
    with pytest.raises(XhighError, match=message):
        xhigh.restore_tc(f".subckt cell a b vss\n{line}\n.ends\n", 105)


def test_restore_expression_length():
    text = xhigh.restore_tc("xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l={2*lunit}\n", 105, sheet=2000)
    value = parameter(text, "xr1", "l")
    assert value.startswith("{") and "lunit" in value
    assert eval(value[1:-1].replace("lunit", "17.5")) == pytest.approx(0.0592 + 34.9408 * FACTOR_HOT)


def test_restore_parameter_temperature():
    text = xhigh.restore_tc(SIGNOFF, "tbody", sheet=2000)
    value = parameter(text, "xr7", "l")
    assert "tbody" in value
    assert kit_value(value.replace("tbody", "105")) == pytest.approx(0.0592 + 7.9408 * FACTOR_HOT, rel=1e-9)
    assert kit_value(value.replace("tbody", "-40")) == pytest.approx(0.0592 + 7.9408 * FACTOR_COLD, rel=1e-9)


@pytest.mark.parametrize("temp", ["t body", "1tbody", math.nan, None, True])
def test_restore_bad_temperature(temp):
    with pytest.raises(XhighError):
        xhigh.restore_tc(SIGNOFF, temp)


# BODY NOISE ON TEXT

def test_noise_numeric_resistance():
    text = xhigh.add_body_noise(XSCHEM, sheet=2000)
    body = 2000 * (35 - 0.0592) / (0.35 - 0.056 - 0.0672 * (0.69 - 0.35))
    assert float(parameter(text, "Rbody_XR1", "r")) == pytest.approx(body, rel=1e-9)
    wide = 2000 * (120 - 0.0592) / (1.41 - 0.056)
    text = xhigh.add_body_noise(SIGNOFF, sheet=2000)
    assert float(parameter(text, "Rbody_xr1", "r")) == pytest.approx(wide, rel=1e-9)


def test_noise_network_has_no_dc_path():
    lines = xhigh.add_body_noise(XSCHEM).splitlines()
    start = lines.index(next(line for line in lines if line.startswith("XR1 ")))
    resistor, source, mirror = (line.split() for line in lines[start + 1:start + 4])
    assert resistor[:3] == ["Rbody_XR1", "body_XR1", "net1"]
    assert source == ["Vbody_XR1", "body_XR1", "net1", "0"]
    assert mirror == ["Fbody_XR1", "net1", "net2", "Vbody_XR1", "1"]


def test_noise_inside_each_subcircuit():
    text = xhigh.add_body_noise(xhigh.restore_tc(XSCHEM + SIGNOFF, -40))
    blocks = re.findall(r"\.subckt (\w+)(.*?)\.ends", text, re.S)
    found = {name: re.findall(r"^R(body_\w+)", body, re.M) for name, body in blocks}
    assert found == {"ibias_ptat": ["body_XR1", "body_XR2"], "ibias_dac_bias": ["body_xr1"],
                     "ibias_ctat_nl": ["body_xr7"]}


def test_noise_follows_restored_length():
    text = xhigh.add_body_noise(xhigh.restore_tc(SIGNOFF, -40))
    body = 2000 * (119.9408 * FACTOR_COLD) / (1.41 - 0.056)
    assert kit_value(parameter(text, "Rbody_xr1", "r")) == pytest.approx(body, rel=1e-9)


def test_noise_twice_fails():
    once = xhigh.add_body_noise(SIGNOFF)
    with pytest.raises(XhighError, match="already"):
        xhigh.add_body_noise(once)


def test_noise_generic_without_width_fails():
    with pytest.raises(XhighError, match="no w"):
        xhigh.add_body_noise("xr1 a b vss sky130_fd_pr__res_xhigh_po l=35\n")


# AGAINST THE KIT

def lone_resistor(temp, restore, noise):
    netlist = "xr1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=35\n"
    if restore:
        netlist = xhigh.restore_tc(netlist, temp)
    if noise:
        netlist = xhigh.add_body_noise(netlist)
    return ("* lone res_xhigh_po\n" + spice.kit_header("tt", temp, 1.8) + netlist
            + "ibias 0 a dc 1u ac 1\n"
            + ".control\n"
            + "op\n"
            + "let resistance = v(a) / 1u\n"
            + "print resistance\n"
            + "noise v(a) ibias dec 1 1k 10k\n"
            + "setplot noise1\n"
            + "let density = onoise_spectrum[0]\n"
            + "print density\n"
            + ".endc\n.end\n")


def run_lone(tmp_path, temp, restore=True, noise=False):
    folder = tmp_path / f"t{temp}_{int(restore)}{int(noise)}"
    figures = spice.run_deck(folder, lone_resistor(temp, restore, noise), expect=["resistance", "density"])
    return figures["resistance"][0], figures["density"][0]


def test_kit_drops_body_tc(tmp_path):
    cold, _ = run_lone(tmp_path, -40, restore=False)
    hot, _ = run_lone(tmp_path, 105, restore=False)
    assert hot / cold == pytest.approx(1.0, abs=2e-3)


def test_kit_restored_current_ratio(tmp_path):
    cold, _ = run_lone(tmp_path, -40)
    hot, _ = run_lone(tmp_path, 105)
    ratio = cold / hot
    print(f"restored current ratio 105 C over -40 C = {ratio:.4f}")
    assert ratio == pytest.approx(1.43, abs=0.01)


@pytest.mark.parametrize("temp", [-40, 27, 105])
def test_kit_body_noise(tmp_path, temp):
    resistance, density = run_lone(tmp_path, temp, noise=True)
    thermal = math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)
    print(f"{temp} C: {density * 1e9:.2f} nV/rtHz against 4kTR {thermal * 1e9:.2f} nV/rtHz")
    assert density == pytest.approx(thermal, rel=0.05)


def test_kit_body_noise_in_subcircuit(tmp_path):
    cell = (".subckt pair TOP BOT\n"
            "XR1 TOP MID BOT sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1\n"
            "XR2 MID\n"
            "+ BOT BOT sky130_fd_pr__res_xhigh_po_0p35\n"
            "+ L=17.5 mult=1 m=1\n"
            ".ends\n")
    netlist = xhigh.add_body_noise(xhigh.restore_tc(cell, 105))
    deck = ("* xschem cell with its noise\n" + spice.kit_header("tt", 105, 1.8) + netlist
            + "xpair a 0 pair\n"
            + "ibias 0 a dc 1u ac 1\n"
            + ".control\nop\nlet resistance = v(a) / 1u\nprint resistance\n"
            + "noise v(a) ibias dec 1 1k 10k\nsetplot noise1\n"
            + "let density = onoise_spectrum[0]\nprint density\n.endc\n.end\n")
    figures = spice.run_deck(tmp_path, deck, expect=["resistance", "density"])
    resistance, density = figures["resistance"][0], figures["density"][0]
    assert resistance == pytest.approx(2000 * (52.5 - 2 * 0.0592) * FACTOR_HOT / 0.271152, rel=0.01)
    assert density == pytest.approx(math.sqrt(4 * BOLTZMANN * 378.15 * resistance), rel=0.05)


def test_kit_restore_with_alterparam(tmp_path):
    netlist = xhigh.restore_tc("xr1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=35\n", "tbody")
    deck = ("* one run over temperature\n" + spice.kit_header("tt", 27, 1.8) + ".param tbody=-40\n"
            + netlist + "v1 a 0 1\n"
            + ".control\noption temp=-40\nop\nlet current = -i(v1)\nprint current\n"
            + "alterparam tbody=105\nreset\noption temp=105\nop\nlet current = -i(v1)\nprint current\n"
            + ".endc\n.end\n")
    figures = spice.run_deck(tmp_path, deck, expect=["current"])
    cold, hot = figures["current"]
    assert hot / cold == pytest.approx(1.43, abs=0.01)


def test_kit_drops_body_noise(tmp_path):
    resistance, density = run_lone(tmp_path, 27, restore=True, noise=False)
    assert density < 0.1 * math.sqrt(4 * BOLTZMANN * 300.15 * resistance)


def test_scale_sheet_moves_only_xhigh_bodies():
    scaled = xhigh.scale_sheet(XSCHEM, 0.85)
    lengths = [float(value) for value in re.findall(r"res_xhigh_po_0p35 L=(\S+)", scaled)]
    trim = xhigh.LENGTH_TRIM
    assert lengths == pytest.approx([trim + (35 - trim) * 0.85, trim + (17.5 - trim) * 0.85])
    assert "res_high_po_0p35 L=20" in scaled


@pytest.mark.parametrize("factor", [0, -1.2, float("nan"), "0.9", True])
def test_scale_sheet_bad_factor(factor):
    with pytest.raises(XhighError):
        xhigh.scale_sheet(XSCHEM, factor)
# MAGIC'S EXTRACTED NETLIST
# lines of the PTAT cell as Magic extracts it: flat, lower-case l and no w on the resistors

def test_restore_extracted_segments(cases):
    text = (cases / "extracted_ptat.spice").read_text()
    restored = xhigh.restore_tc(text, 105.0, sheet=2000)
    lengths = re.findall(r"res_xhigh_po_0p35 l=(\S+)", restored)
    expected = xhigh.LENGTH_TRIM + (36.5 - xhigh.LENGTH_TRIM) * FACTOR_HOT
    assert [float(value) for value in lengths] == pytest.approx([expected, expected], rel=1e-9)
    assert "w=4 l=4" in restored
    assert restored.count("\n") == text.count("\n")


def test_noise_extracted_segments(cases):
    text = (cases / "extracted_ptat.spice").read_text()
    noisy = xhigh.add_body_noise(text, sheet=2000)
    width = 0.35 - xhigh.WIDTH_TRIM - xhigh.CROWDING * (0.69 - 0.35)
    body = 2000 * (36.5 - xhigh.LENGTH_TRIM) / width
    values = [float(value) for value in re.findall(r"^Rbody_\S+ \S+ \S+ r=(\S+)", noisy, re.M)]
    assert values == pytest.approx([body, body], rel=1e-9)
    assert "Fbody_X13 VSS net_0_775_28_11 Vbody_X13 1" in noisy


# SHEET CROSSINGS

@pytest.fixture
def crossing(tmp_path, monkeypatch):
    import ibias_tb as tb

    netlist = tmp_path / "cells.spice"
    netlist.write_text(XSCHEM)
    env = type("Env", (), {"netlist": netlist})()

    def cells(scale, sheet, temp):
        monkeypatch.setenv("SIGNOFF_XHIGH_SHEET_SCALE", scale)
        monkeypatch.setenv("SIGNOFF_XHIGH_SHEET", sheet)
        text = tb.cells(env, temp)
        return float(re.search(r"^XR1 .* L=(\S+)", text, re.M).group(1))

    return tb, cells


def test_a_scaled_sheet_takes_its_own_tc1(crossing):
    tb, cells = crossing
    trim = xhigh.LENGTH_TRIM
    # card tc1 at 2300 ohm/sq is -1.47e-3 - 5e-7*2300 = -2.62e-3, not the nominal -2.47e-3
    factor = 1 - 2.62e-3 * 80 + 2.7e-6 * 80 ** 2
    assert cells("1.35", "2300", 105.0) == pytest.approx(trim + (35 - trim) * 1.35 * factor, rel=1e-9)
    assert cells("1.35", "2300", 105.0) != pytest.approx(trim + (35 - trim) * 1.35 * FACTOR_HOT, rel=1e-4)
    factor = 1 + 2.32e-3 * 65 + 2.7e-6 * 65 ** 2
    assert cells("0.747", "1700", -40.0) == pytest.approx(trim + (35 - trim) * 0.747 * factor, rel=1e-9)


def test_a_scaled_sheet_must_name_its_sheet(crossing):
    tb, cells = crossing
    with pytest.raises(tb.BenchError, match="xhigh_sheet"):
        cells("1.15", "", 27.0)
    with pytest.raises(tb.BenchError, match="not a positive number"):
        cells("1.15", "2300 ohm", 27.0)
