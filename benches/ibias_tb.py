import math
import os
import re
import sys
from pathlib import Path

import measure
import spice
import xhigh

ROOT = Path(__file__).resolve().parent.parent
CORE_SPICE = ROOT / "spice" / "ibias_core.spice"
TOP_SPICE = ROOT / "spice" / "ibias_top.spice"

TRIM_SOURCES = ("vt4", "vt3", "vt2", "vt1", "vt0")
CODE_SOURCES = ("vd5", "vd4", "vd3", "vd2", "vd1", "vd0")
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRIM_CODE_MID = 16
SINK_VOLTS = 0.9
LSB = {"low": 2e-6, "high": 16e-6}
FULL_SCALE = {"low": 126e-6, "high": 1008e-6}
IREF_TARGET = 4e-6
ALIVE_TOLERANCE = 0.07
UNTRIMMED_TOLERANCE = 0.25  # alive window of an untrimmed figure
UNTRIMMED_BUDGET = (-0.16, 0.27)  # untrimmed full scale with 3 sigma, inside the trim's reach
LOOP_TOLERANCE = 0.30

PIN_OHMS = 1e3  # static pins, as from a register bank's output
SUPPLY_OHMS = 1.0
SINK_OHMS = 10.0
EDGE = 10e-9

# Each self-biased loop is read through a replica of its 4/4 pfet unit on the loop's
# KICK node, because device names do not survive extraction but net names do.
LOOPS = {
    "ptat": "kp",
    "ctat_lin": "kl",
    "ctat_nl": "kn",
}

CORE_SUBCKT = re.compile(r"^\s*\.subckt\s+ibias_core\s", re.I | re.M)

# the gate of each loop's kick, held low by the nodeset
STARTUP_NODES = tuple(f"g{node}" for node in LOOPS.values())

# Replica current of each loop at tt, 27 C and 1.8 V, from the schematic's operating point.
# The PTAT loop runs on res_xhigh_po, whose restored TC the current follows; the other
# two run on res_high_po.
LOOP_DESIGN_27 = {"ptat": 0.1706e-6, "ctat_lin": 0.2997e-6, "ctat_nl": 0.0888e-6}
XHIGH_TC1 = -1.47e-3 - 5e-7 * 2000
XHIGH_TC2 = 2.7e-6
HIGH_PO_TC1 = 0.514e-3
HIGH_PO_TC2 = 1.22e-6


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# Gear integration, because the trapezoidal rule rang by 0.7% from step to step on the
# low-range output at ss_cold; KLU because the whole circuit has about 2,000 devices.
TRANSIENT_OPTIONS = ".option method=gear klu\n"


# CORNER AND NETLISTS

def header(env, temp, vdd, klu=True):
    """The corner's kit header with its own temperature and supply replaced.

    KLU solves an operating point of the extracted core in half the time of the default
    solver. ngspice runs no noise analysis with KLU, so a deck with one passes klu=False.
    """
    text = Path(env.header).read_text()
    lines = [line for line in text.splitlines()
             if not re.match(r"^\s*\.temp\b", line, re.I)
             and not re.match(r"^\s*\.param\s+vdd\s*=", line, re.I)]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    if klu:
        lines.append(".option klu")
    return "\n".join(lines) + "\n"


def xhigh_sheet_scale():
    """A crossing corner's parameter that moves the res_xhigh_po sheet apart from res_high_po's."""
    text = os.environ.get("SIGNOFF_XHIGH_SHEET_SCALE", "").strip()
    if not text:
        return 1.0
    try:
        scale = float(text)
    except ValueError:
        scale = math.nan
    if not (math.isfinite(scale) and scale > 0):
        raise BenchError(f"SIGNOFF_XHIGH_SHEET_SCALE={text!r} is not a positive number")
    return scale


def cells(env, temp, restore=True, noise=False):
    text = Path(env.netlist).read_text()
    scale = xhigh_sheet_scale()
    if scale != 1.0:
        text = xhigh.scale_sheet(text, scale)
    if restore:
        text = xhigh.restore_tc(text, temp)
    if noise:
        text = xhigh.add_body_noise(text)
    # the hand-written core joins the leaves until the core's own netlist (drawn) is listed
    if not CORE_SUBCKT.search(text):
        text += f"\n.include {CORE_SPICE}\n"
    return text


def includes(top=True):
    """The hand-written level above the core, which the benches of the whole IP include."""
    return f".include {TOP_SPICE}\n" if top else "\n"


# STIMULUS

def supply(ramp=None):
    """VDD from {vdd} through the supply's source resistance, stepped or ramped from 0."""
    if ramp is None:
        source = "Vsup vsup 0 dc {vdd}"
    else:
        source = f"Vsup vsup 0 dc {{vdd}} pwl(0 0 {ramp:g} {{vdd}})"
    return f"{source}\nRsup vsup VDD {SUPPLY_OHMS:g}\n"


def static_pin(name, pin, high):
    level = "{vdd}" if high else "0"
    return f"{name} {name}_s 0 dc {level}\nR{name} {name}_s {pin} {PIN_OHMS:g}\n"


def trim_pins(trim):
    return "".join(static_pin(source, f"T{4 - k}", (trim >> (4 - k)) & 1)
                   for k, source in enumerate(TRIM_SOURCES))


def pins(code, high_range, trim):
    text = "".join(static_pin(source, f"D{5 - k}", (code >> (5 - k)) & 1)
                   for k, source in enumerate(CODE_SOURCES))
    return text + static_pin("vrng", "RNG", high_range) + trim_pins(trim)


def sink(volts=SINK_VOLTS):
    """The receiving mirror is modelled as a held node behind a small resistance."""
    return f"Vsink sink_s 0 dc {volts:g}\nRsink sink_s IOUT {SINK_OHMS:g}\n"


def top(code=63, high_range=True, trim=TRIM_CODE_MID, ramp=None, volts=SINK_VOLTS):
    return (supply(ramp)
            + "xdut VDD 0 IOUT D5 D4 D3 D2 D1 D0 RNG T4 T3 T2 T1 T0 ibias_top\n"
            + pins(code, high_range, trim) + sink(volts) + loop_replicas("xdut.xcore.")
            + startup_nodeset("xdut.xcore."))


# The DAC bias diode is two DAC units, W = 5 um and L = 13 um each.
BIAS_DIODE = "".join(f"Xdiode{k} IREF IREF 0 0 sky130_fd_pr__nfet_01v8 W=5 L=13 nf=1 "
                     "ad=1.45 as=1.45 pd=10.58 ps=10.58\n" for k in range(2))


def core(trim=TRIM_CODE_MID, ramp=None, load="bias"):
    """The core sourcing IREF through a 0 V ammeter into the DAC bias, or into its diode alone."""
    text = supply(ramp)
    text += "xcore VDD 0 IREF_CORE T4 T3 T2 T1 T0 ibias_core\n"
    text += "Viref IREF_CORE IREF 0\n"
    if load == "bias":
        text += "xbias VDD 0 IREF VBN VBC ibias_dac_bias\n"
    elif load == "diode":
        text += BIAS_DIODE
    else:
        raise BenchError(f"unknown core load {load!r}")
    text += trim_pins(trim)
    return text + loop_replicas("xcore.") + startup_nodeset("xcore.")


def startup_nodeset(prefix):
    """Start the solver with every kick off; a dead core is no solution there.

    A fresh operating point at ss, 1.62 V and 100 C once settled on a stray point with the kicks
    half on and the PTAT loop at 4% of its current, which a power-up transient never visits.
    """
    gates = " ".join(f"v({prefix}{node})=0" for node in STARTUP_NODES)
    return f".nodeset {gates}\n"


def loop_replicas(prefix):
    lines = []
    for loop, node in LOOPS.items():
        lines.append(f"Xrep_{loop} rep_{loop} {prefix}{node} VDD VDD sky130_fd_pr__pfet_01v8 "
                     "W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58")
        lines.append(f"Vrep_{loop} rep_{loop} 0 dc 0.6")
    return "\n".join(lines) + "\n"


def iout_expression():
    return "(-i(vsink))"


def loop_lines():
    """Control lines that print each loop replica's current in uA."""
    out = []
    for loop in LOOPS:
        out += [f"let loop_{loop}_ua = i(vrep_{loop})*1e6", f"echo \"loop_{loop}_ua = $&loop_{loop}_ua\""]
    return "\n".join(out) + "\n"


# CHECKS

# Sheet resistance of res_xhigh_po and res_high_po (ohm/sq) in each resistor corner of the kit.
SHEETS = {"nom": (2000.0, 325.0), "low": (1700.0, 277.0), "high": (2300.0, 370.0)}
RES_CORNER = re.compile(r"parameters_res_(nom|low|high)\.spice")
_res_corner = []


def set_res_corner(text, source):
    """Take the resistor corner from the kit header that a run includes."""
    found = set(RES_CORNER.findall(text))
    if len(found) != 1:
        raise BenchError(f"{source} names {len(found)} resistor corners, not one")
    _res_corner[:] = [found.pop()]


def loop_design(loop, temp, restored=True):
    """Design current of a loop's replica at the run's resistor corner.

    Each loop current goes as 1/R. Without the restored body TC, res_xhigh_po is flat.
    """
    if not _res_corner:
        raise BenchError("the resistor corner of this run is not known, so no loop law can be drawn")
    xhigh_sheet, high_sheet = SHEETS[_res_corner[0]]
    kelvin = (temp + 273.15) / 300.15
    delta = temp - 27.0
    if loop == "ptat":
        resistor = 1 + XHIGH_TC1 * delta + XHIGH_TC2 * delta ** 2 if restored else 1.0
        resistor *= xhigh_sheet_scale() * xhigh_sheet / SHEETS["nom"][0]
    else:
        resistor = 1 + HIGH_PO_TC1 * delta + HIGH_PO_TC2 * delta ** 2
        resistor *= high_sheet / SHEETS["nom"][1]
    return LOOP_DESIGN_27[loop] * kelvin / resistor


def check_loops(figures, temp, label, restored=True):
    for loop in LOOPS:
        value = figure(figures, f"loop_{loop}_ua") * 1e-6
        design = loop_design(loop, temp, restored)
        if not abs(value / design - 1) <= LOOP_TOLERANCE:
            raise BenchError(f"{label}: loop {loop} carries {value * 1e6:.4g} uA, "
                             f"{design * 1e6:.4g} uA by design at {temp:g} C; the circuit is not alive")


def check_alive(current, target, label, tolerance=ALIVE_TOLERANCE):
    if not (math.isfinite(current) and abs(current / target - 1) <= tolerance):
        raise BenchError(f"{label}: output {current * 1e6:.5g} uA against {target * 1e6:.5g} uA; "
                         "the circuit is not alive")


def figure(figures, name, index=-1):
    values = figures.get(name)
    if not values:
        raise BenchError(f"figure {name} was not printed")
    return values[index]


# TRIM

def trim(env, label="trim"):
    """Search T4..T0 at 27 C and 1.8 V, RNG high, code 63, 0.9 V sink, in one ngspice run."""
    deck = ["* trim search at 27 C", header(env, TRIM_TEMP, TRIM_VDD), cells(env, TRIM_TEMP), includes(),
            top(code=63, high_range=True, trim=0), ".control", "op",
            measure.trim_search_control(TRIM_SOURCES, iout_expression(), FULL_SCALE["high"], TRIM_VDD),
            loop_lines(), ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / label, "\n".join(deck), name=label,
                             expect=("trim_code", "trim_current"))
    check_loops(figures, TRIM_TEMP, label)
    code = int(round(figure(figures, "trim_code")))
    check_alive(figure(figures, "trim_current"), FULL_SCALE["high"], label)
    return code


def trim_core(env, label="trim_core", load="bias"):
    """Search T4..T0 for IREF nearest 4 uA at 27 C and 1.8 V, the core loaded by the DAC bias."""
    deck = ["* core trim search at 27 C", header(env, TRIM_TEMP, TRIM_VDD), cells(env, TRIM_TEMP),
            includes(top=False), core(trim=0, load=load), ".control", "op",
            measure.trim_search_control(TRIM_SOURCES, "i(viref)", IREF_TARGET, TRIM_VDD),
            loop_lines(), ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / label, "\n".join(deck), name=label,
                             expect=("trim_code", "trim_current"))
    check_loops(figures, TRIM_TEMP, label)
    check_alive(figure(figures, "trim_current"), IREF_TARGET, label)
    return int(round(figure(figures, "trim_code")))


def core_point(env, temp, vdd, trim, restore=True, label=None, load="bias"):
    """IREF of the trimmed core at one temperature and supply, from a fresh operating point."""
    label = label or f"core_{temp:g}_{vdd:g}{'' if restore else '_unrestored'}"
    deck = [f"* core at {temp:g} C", header(env, temp, vdd), cells(env, temp, restore=restore),
            includes(top=False), core(trim=trim, load=load), ".control", "op",
            "let iref_ua = i(viref)*1e6", 'echo "iref_ua = $&iref_ua"', loop_lines(), ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / label, "\n".join(deck), name=label, expect=("iref_ua",))
    check_loops(figures, temp, label, restore)
    return figure(figures, "iref_ua") * 1e-6


def top_points(env, temp, vdd, trim, points, restore=True, label=None):
    """Output current at each (high range, code, sink volts) point, operating points in one run."""
    label = label or f"top_{temp:g}_{vdd:g}{'' if restore else '_unrestored'}"
    lines = [f"* top at {temp:g} C and {vdd:g} V", header(env, temp, vdd), cells(env, temp, restore=restore),
             includes(), top(trim=trim), ".control"]
    for high, code, volts in points:
        lines.append(f"alter vrng dc = {vdd if high else 0:g}")
        lines += [f"alter {source} dc = {vdd if (code >> (5 - k)) & 1 else 0:g}"
                  for k, source in enumerate(CODE_SOURCES)]
        lines += [f"alter vsink dc = {volts:g}", "op", f"let point = {iout_expression()}",
                  'echo "point = $&point"']
    lines += [loop_lines(), ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / label, "\n".join(lines), name=label, expect=("point",))
    currents = figures["point"]
    if len(currents) != len(points):
        raise BenchError(f"{label}: {len(currents)} operating points printed, {len(points)} expected")
    check_loops(figures, temp, label, restore)
    return currents


def check_probes(env):
    """Fail when a node that the benches probe or set inside the core is not in the netlist.

    ngspice would make a new, floating node for a replica gate, and only warns on a nodeset.
    """
    text = Path(env.netlist).read_text()
    if not CORE_SUBCKT.search(text):
        text = CORE_SPICE.read_text() + "\n" + text
    paths = [f"xcore.{node}" for node in (*LOOPS.values(), *STARTUP_NODES)]
    missing = spice.missing_nodes(text, {"xcore": "ibias_core"}, paths)
    if missing:
        raise BenchError(f"the netlist has no node {', '.join(missing)}, which the benches probe")


def main(run):
    """Run a bench body, turning any failure into a clear message and a non-zero exit."""
    try:
        env = spice.signoff_env()
        set_res_corner(Path(env.header).read_text(), env.header)
        check_probes(env)
        run(env)
    except (BenchError, spice.SpiceError, spice.SignoffEnvError, measure.MeasureError,
            xhigh.XhighError, OSError) as error:
        fail(str(error))
