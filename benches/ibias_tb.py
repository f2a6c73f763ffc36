import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

import measure
import ngspice_cpu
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
TRIM_FIXED_UNITS = 53  # trim outputs always on, as cells/generate_ibias_trim.py draws them
TRIM_CODE_MAX = 31
# what codes 31 and 0 correct from the untrimmed code 16, IREF going as units on
TRIM_REACH = ((TRIM_FIXED_UNITS + TRIM_CODE_MID) / (TRIM_FIXED_UNITS + TRIM_CODE_MAX) - 1,
              (TRIM_FIXED_UNITS + TRIM_CODE_MID) / TRIM_FIXED_UNITS - 1)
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

# Nets of the core's own level that start a guessed operating point: each loop's pfet gate
# line and nfet diode gate, ISUM and the kick gates
GUESS_NODES = (*LOOPS.values(), "sp", "sl", "sn", "isum", *STARTUP_NODES)
GUESS_RELTOL = 1e-5

# Replica current of each loop at tt, 27 C and 1.8 V, from the schematic's operating point.
# The PTAT loop runs on res_xhigh_po, whose restored TC the current follows; the other
# two run on res_high_po.
LOOP_DESIGN_27 = {"ptat": 0.1706e-6, "ctat_lin": 0.2997e-6, "ctat_nl": 0.1249e-6}

# The nonlinear-CTAT loop diode also carries the linear CTAT's IQ, which falls with
# temperature, so its loop follows about sqrt(T)/R rather than T/R (within 2% at tt).
LOOP_KELVIN_POWER = {"ptat": 1.0, "ctat_lin": 1.0, "ctat_nl": 0.5}
HIGH_PO_TC1 = 0.514e-3
HIGH_PO_TC2 = 1.22e-6


class BenchError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# Since the PTAT follower was drawn, Newton converges neither from 0 V nor from a guess, and every
# operating point of the core steps gmin (about 560 Newton iterations; in the CI run of 45b8b30
# every DC analysis of tc, line, model, trim and function did). noopiter skips the plain try of
# up to 100 iterations before it, and itl2 = 20 bounds each gmin step, with KLU or without.
DC_OPTIONS = ".option noopiter itl2=20"


# Gear integration, because the trapezoidal rule rang by 0.7% from step to step on the
# low-range output at ss_cold; KLU because the whole circuit has about 2,000 devices.
TRANSIENT_OPTIONS = ".option method=gear klu\n"


# CORNER AND NETLISTS

def header(env, temp, vdd, klu=True, dc=True):
    """The corner's kit header with its own temperature and supply replaced.

    KLU solves an operating point of the extracted core in half the time of the default
    solver. ngspice runs no noise analysis with KLU, so a deck with one passes klu=False.
    A deck of operating points gets DC_OPTIONS; a transient, whose supply starts at 0 V, does
    not (dc=False).
    """
    text = Path(env.header).read_text()
    lines = [line for line in text.splitlines()
             if not re.match(r"^\s*\.temp\b", line, re.I)
             and not re.match(r"^\s*\.param\s+vdd\s*=", line, re.I)]
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    if klu:
        lines.append(".option klu")
    if dc:
        lines.append(DC_OPTIONS)
    return "\n".join(lines) + "\n"


def xhigh_sheet_scale():
    """A crossing corner's parameter that moves the res_xhigh_po sheet apart from res_high_po's."""
    return _positive_parameter("SIGNOFF_XHIGH_SHEET_SCALE", 1.0)


def xhigh_tc_sheet():
    """The xhigh sheet (ohm/sq) whose card TC the restored bodies take, or None for the corner's own.

    A crossing that scales the xhigh bodies stands for a sheet at its own kit limit, so it must
    name that sheet (xhigh_sheet): tc1 = -1.47e-3 - 5e-7*rsheet moves with it.
    """
    sheet = _positive_parameter("SIGNOFF_XHIGH_SHEET", None)
    if sheet is None and xhigh_sheet_scale() != 1.0:
        raise BenchError("a corner that sets xhigh_sheet_scale must set xhigh_sheet, the xhigh sheet "
                         "in ohm/sq whose card TC the restored bodies take")
    return sheet


def _positive_parameter(key, default):
    text = os.environ.get(key, "").strip()
    if not text:
        return default
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"{key}={text!r} is not a positive number")
    return value


def cells(env, temp, restore=True, noise=False):
    text = Path(env.netlist).read_text()
    scale = xhigh_sheet_scale()
    if scale != 1.0:
        text = xhigh.scale_sheet(text, scale)
    if restore:
        text = xhigh.restore_tc(text, temp, sheet=xhigh_tc_sheet())
    if noise:
        text = xhigh.add_body_noise(text)
    # the hand-written core joins the leaves until the core's own netlist (drawn) is listed
    if not CORE_SUBCKT.search(text):
        text += "\n" + CORE_SPICE.read_text()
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


def top(code=63, high_range=True, trim=TRIM_CODE_MID, ramp=None, volts=SINK_VOLTS, guess=False):
    return (supply(ramp)
            + "xdut VDD 0 IOUT D5 D4 D3 D2 D1 D0 RNG T4 T3 T2 T1 T0 ibias_top\n"
            + pins(code, high_range, trim) + sink(volts) + loop_replicas("xdut.xcore.")
            + startup_nodeset("xdut.xcore.", guess))


# The DAC bias diode is two DAC units, W = 5 um and L = 13 um each.
BIAS_DIODE = "".join(f"Xdiode{k} IREF IREF 0 0 sky130_fd_pr__nfet_01v8 W=5 L=13 nf=1 "
                     "ad=1.45 as=1.45 pd=10.58 ps=10.58\n" for k in range(2))


def core(trim=TRIM_CODE_MID, ramp=None, load="bias", guess=False):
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
    return text + loop_replicas("xcore.") + startup_nodeset("xcore.", guess)


def startup_nodeset(prefix, guess=False):
    """Start the solver with every kick off; a dead core is no solution there.

    A fresh operating point at ss, 1.62 V and 100 C once settled on a stray point with the kicks
    half on and the PTAT loop at 4% of its current, which a power-up transient never visits.
    With guess, every net of GUESS_NODES is set from a parameter guess_<net>, which is 0 until
    guess_control moves it.
    """
    if not guess:
        gates = " ".join(f"v({prefix}{node})=0" for node in STARTUP_NODES)
        return f".nodeset {gates}\n"
    params = " ".join(f"guess_{node}=0" for node in GUESS_NODES)
    nodes = " ".join(f"v({prefix}{node})={{guess_{node}}}" for node in GUESS_NODES)
    return f".param {params}\n.nodeset {nodes}\n"


def guess_control(prefix, **params):
    """Control lines that start the later operating points of a run from the last one's loops.

    From 0 V the extracted core needs dynamic gmin stepping, about 560 Newton iterations. Before
    the PTAT follower was drawn, Newton converged from the loop voltages of the last point in
    about 50 at 27 C; since then it converges from them at no temperature, and with DC_OPTIONS
    every point goes straight to gmin stepping, whose first step starts from these nodesets.
    reset applies the guess, and any params given, and undoes every alter and option, so the
    caller sets its pins and temperature again after it.

    From a guess the default reltol stopped Newton up to 0.5 mV short on the trim mirror's stacks
    and left IREF 6e-5 off the point that gmin stepping reaches. GUESS_RELTOL holds the guessed
    points to the stepped ones. At 1e-6 Newton seldom converged from the guess, and one gmin
    stepping from the guess settled on a stray point.
    """
    lines = []
    for node in GUESS_NODES:
        lines += [f"let guess = v({prefix}{node})", f"alterparam guess_{node} = $&guess"]
    lines += [f"alterparam {name} = {value:.10g}" for name, value in params.items()]
    return "\n".join(lines + ["reset", f"option reltol = {GUESS_RELTOL:g}"]) + "\n"


def guessed(solve, label):
    """solve(True), or solve(False) where a guessed run fails.

    A guess can settle on a stray point that a fresh operating point does not find, and on the
    whole circuit below 0 C Newton from a guess once ran a body resistor's expression out of
    range, which ngspice reports as an error before it steps gmin. The fresh points of
    solve(False) decide then, and any failure of theirs stands.
    """
    try:
        return solve(True)
    except (BenchError, spice.SpiceError) as error:
        print(f"note: {label}: {error}; solved again from fresh operating points")
        return solve(False)


def split_steps(figures, names, count, label):
    """The figures of a run that printed each of names once per step, one dict per step."""
    for name in names:
        printed = len(figures.get(name, []))
        if printed != count:
            raise BenchError(f"{label}: {name} was printed {printed} times, "
                             f"not once for each of {count} steps")
    return [{name: [figures[name][k]] for name in names} for k in range(count)]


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


LOOP_FIGURES = tuple(f"loop_{loop}_ua" for loop in LOOPS)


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

    Each loop current goes as a power of T over R. Without the restored body TC,
    res_xhigh_po is flat.
    """
    if not _res_corner:
        raise BenchError("the resistor corner of this run is not known, so no loop law can be drawn")
    xhigh_sheet, high_sheet = SHEETS[_res_corner[0]]
    kelvin = (temp + 273.15) / 300.15
    delta = temp - 27.0
    if loop == "ptat":
        sheet = xhigh_tc_sheet() or xhigh_sheet
        tc1 = xhigh.TC1 + xhigh.TC1_PER_SHEET * sheet
        resistor = 1 + tc1 * delta + xhigh.TC2 * delta ** 2 if restored else 1.0
        resistor *= xhigh_sheet_scale() * xhigh_sheet / SHEETS["nom"][0]
    else:
        resistor = 1 + HIGH_PO_TC1 * delta + HIGH_PO_TC2 * delta ** 2
        resistor *= high_sheet / SHEETS["nom"][1]
    return LOOP_DESIGN_27[loop] * kelvin ** LOOP_KELVIN_POWER[loop] / resistor


def check_loops(figures, temp, label, restored=True, index=-1):
    for loop in LOOPS:
        value = figure(figures, f"loop_{loop}_ua", index) * 1e-6
        design = loop_design(loop, temp, restored)
        if not abs(value / design - 1) <= LOOP_TOLERANCE:
            raise BenchError(f"{label}: loop {loop} carries {value * 1e6:.4g} uA, "
                             f"{design * 1e6:.4g} uA by design at {temp:g} C; the circuit is not alive")


def check_loop_table(path, temp, label, count, restored=True):
    """Hold every loop at each point of a DC sweep, from a wrdata table of the replica currents."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if table.shape != (count, 1 + len(LOOPS)) or not np.allclose(table[:, 0], np.arange(count)):
        raise BenchError(f"{path} does not hold the {len(LOOPS)} loop currents "
                         f"at each of points 0 to {count - 1}")
    for index, row in enumerate(table):
        figures = {f"loop_{loop}_ua": [current * 1e6] for loop, current in zip(LOOPS, row[1:])}
        check_loops(figures, temp, f"{label}, point {index}", restored)


def check_window(current, target, window, label, name):
    """The relative error of current against target, which must lie inside window (low, high)."""
    low, high = window
    error = current / target - 1
    if not low <= error <= high:
        raise BenchError(f"{label} {current * 1e6:.5g} uA is {100 * error:+.1f}% from {target * 1e6:.5g} uA, "
                         f"outside {name} ({100 * low:+.1f}% to {100 * high:+.1f}%)")
    return error


def check_alive(current, target, label, tolerance=ALIVE_TOLERANCE):
    if not (math.isfinite(current) and abs(current / target - 1) <= tolerance):
        raise BenchError(f"{label}: output {current * 1e6:.5g} uA against {target * 1e6:.5g} uA; "
                         "the circuit is not alive")


def figure(figures, name, index=-1):
    values = figures.get(name)
    if not values:
        raise BenchError(f"figure {name} was not printed")
    if not -len(values) <= index < len(values):
        raise BenchError(f"figure {name} was printed {len(values)} times, so it has no value {index}")
    return values[index]


# TRIM

def check_every_loop(figures, temp, label, restored=True):
    count = len(figures.get(LOOP_FIGURES[0], []))
    if not count:
        raise BenchError(f"{label}: the loops were not printed")
    for index in range(count):
        check_loops(figures, temp, f"{label}, analysis {index}", restored, index)


def trim(env, label="trim"):
    """Search T4..T0 at 27 C and 1.8 V, RNG high, code 63, 0.9 V sink, in one ngspice run.

    Every bench runs its own search in its own run folder, so no figure rests on another
    bench's simulation.
    """
    def solve(guess):
        name = label if guess else f"{label}_fresh"
        after_first = guess_control("xdut.xcore.") if guess else ""
        deck = ["* trim search at 27 C", header(env, TRIM_TEMP, TRIM_VDD), cells(env, TRIM_TEMP), includes(),
                top(code=63, high_range=True, trim=0, guess=guess), ".control",
                measure.trim_search_control(TRIM_SOURCES, iout_expression(), FULL_SCALE["high"], TRIM_VDD,
                                            after_first=after_first, each=loop_lines()),
                ".endc", ".end"]
        figures = spice.run_deck(Path(env.folder) / name, "\n".join(deck), name=name,
                                 expect=("trim_code", "trim_current"))
        check_every_loop(figures, TRIM_TEMP, name)
        check_alive(figure(figures, "trim_current"), FULL_SCALE["high"], name)
        return int(round(figure(figures, "trim_code")))

    return guessed(solve, label)


def trim_core(env, label="trim_core", load="bias"):
    """Search T4..T0 for IREF nearest 4 uA at 27 C and 1.8 V, the core loaded by the DAC bias."""
    def solve(guess):
        name = label if guess else f"{label}_fresh"
        after_first = guess_control("xcore.") if guess else ""
        deck = ["* core trim search at 27 C", header(env, TRIM_TEMP, TRIM_VDD), cells(env, TRIM_TEMP),
                includes(top=False), core(trim=0, load=load, guess=guess), ".control",
                measure.trim_search_control(TRIM_SOURCES, "i(viref)", IREF_TARGET, TRIM_VDD,
                                            after_first=after_first, each=loop_lines()),
                ".endc", ".end"]
        figures = spice.run_deck(Path(env.folder) / name, "\n".join(deck), name=name,
                                 expect=("trim_code", "trim_current"))
        check_every_loop(figures, TRIM_TEMP, name)
        check_alive(figure(figures, "trim_current"), IREF_TARGET, name)
        return int(round(figure(figures, "trim_code")))

    return guessed(solve, label)


# OPERATING POINTS

def core_point(env, temp, vdd, trim, restore=True, label=None, load="bias"):
    """IREF of the trimmed core at one temperature and supply, from a fresh operating point."""
    label = label or f"core_{temp:g}_{vdd:g}{'' if restore else '_unrestored'}"
    deck = [f"* core at {temp:g} C", header(env, temp, vdd), cells(env, temp, restore=restore),
            includes(top=False), core(trim=trim, load=load), ".control", "op",
            "let iref_ua = i(viref)*1e6", 'echo "iref_ua = $&iref_ua"', loop_lines(), ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / label, "\n".join(deck), name=label, expect=("iref_ua",))
    check_loops(figures, temp, label, restore)
    return figure(figures, "iref_ua") * 1e-6


def core_points(env, temps, vdd, trim, restore=True, label=None, load="bias"):
    """IREF of the trimmed core at each temperature and one supply.

    The temperatures run in one ngspice run, each from the last one's loops, so they should
    step by 10 C or so. The body TC follows the parameter restore_temp, which moves with them.
    """
    temps = [float(temp) for temp in temps]
    if not temps:
        raise BenchError("core_points needs at least one temperature")
    label = label or f"core_{temps[0]:g}_to_{temps[-1]:g}_{vdd:g}{'' if restore else '_unrestored'}"

    def solve(guess):
        if not guess or len(temps) == 1:
            return [core_point(env, temp, vdd, trim, restore, load=load) for temp in temps]
        deck = [f"* core from {temps[0]:g} to {temps[-1]:g} C", header(env, temps[0], vdd),
                f".param restore_temp={temps[0]:g}", cells(env, "restore_temp", restore=restore),
                includes(top=False), core(trim=trim, load=load, guess=True), ".control"]
        for index, temp in enumerate(temps):
            if index > 0:
                deck += [guess_control("xcore.", restore_temp=temp), f"option temp = {temp:g}"]
            deck += ["op", "let iref_ua = i(viref)*1e6", 'echo "iref_ua = $&iref_ua"', loop_lines()]
        deck += [".endc", ".end"]
        figures = spice.run_deck(Path(env.folder) / label, "\n".join(deck), name=label, expect=("iref_ua",))
        steps = split_steps(figures, ("iref_ua", *LOOP_FIGURES), len(temps), label)
        for temp, step in zip(temps, steps):
            check_loops(step, temp, f"{label} at {temp:g} C", restore)
        return [figure(step, "iref_ua") * 1e-6 for step in steps]

    return guessed(solve, label)


def top_grid(env, conditions, trim, points, restore=True, label=None):
    """Output current at each (high range, code, sink volts) point under each (temperature,
    supply), operating points in one ngspice run. Returns one list of currents per condition.

    Every point after the first starts from the loops of the one before it. A new condition
    resets the run, so its temperature should lie within 10 C or so of the last one's.
    """
    conditions = [(float(temp), float(vdd)) for temp, vdd in conditions]
    points = list(points)
    if not conditions or not points:
        raise BenchError("top_grid needs at least one condition and one point")
    label = label or "top_" + "_".join(f"{temp:g}_{vdd:g}" for temp, vdd in conditions) + \
        ("" if restore else "_unrestored")

    def run(name, runs, guess):
        temp, vdd = runs[0]
        moving = any(other != temp for other, _ in runs)
        lines = [f"* top at {', '.join(f'{temp:g} C and {vdd:g} V' for temp, vdd in runs)}",
                 header(env, temp, vdd), f".param restore_temp={temp:g}" if moving else "",
                 cells(env, "restore_temp" if moving else temp, restore=restore), includes(),
                 top(trim=trim, guess=guess), ".control"]
        for step, (temp, vdd) in enumerate(runs):
            if step > 0 and moving:
                lines += [guess_control("xdut.xcore.", restore_temp=temp, vdd=vdd), f"option temp = {temp:g}"]
            elif step > 0:
                lines.append(guess_control("xdut.xcore.", vdd=vdd))
            for index, (high, code, volts) in enumerate(points):
                if guess and step == 0 and index == 1:
                    lines.append(guess_control("xdut.xcore."))
                lines.append(f"alter vrng dc = {vdd if high else 0:g}")
                lines += [f"alter {source} dc = {vdd if (code >> (5 - k)) & 1 else 0:g}"
                          for k, source in enumerate(CODE_SOURCES)]
                lines += [f"alter vsink dc = {volts:g}", "op", f"let point = {iout_expression()}",
                          'echo "point = $&point"', loop_lines()]
        lines += [".endc", ".end"]
        figures = spice.run_deck(Path(env.folder) / name, "\n".join(lines), name=name, expect=("point",))
        steps = split_steps(figures, ("point", *LOOP_FIGURES), len(runs) * len(points), name)
        currents = []
        for step, (temp, vdd) in enumerate(runs):
            own = steps[step * len(points):(step + 1) * len(points)]
            for index, figures in enumerate(own):
                check_loops(figures, temp, f"{name} at {temp:g} C and {vdd:g} V, point {index}", restore)
            currents.append([figure(figures, "point") for figures in own])
        return currents

    def solve(guess):
        if guess:
            return run(label, conditions, len(conditions) * len(points) > 1)
        if len(conditions) == 1:
            return run(f"{label}_fresh", conditions, False)
        return [run(f"{label}_fresh_{temp:g}_{vdd:g}", [(temp, vdd)], False)[0] for temp, vdd in conditions]

    return guessed(solve, label)


def top_points(env, temp, vdd, trim, points, restore=True, label=None):
    """Output current at each (high range, code, sink volts) point, operating points in one run."""
    label = label or f"top_{temp:g}_{vdd:g}{'' if restore else '_unrestored'}"
    return top_grid(env, [(temp, vdd)], trim, points, restore, label)[0]


def check_probes(env):
    """Fail when a node that the benches probe or set inside the core is not in the netlist.

    ngspice would make a new, floating node for a replica gate, and only warns on a nodeset.
    """
    text = Path(env.netlist).read_text()
    if not CORE_SUBCKT.search(text):
        text = CORE_SPICE.read_text() + "\n" + text
    paths = [f"xcore.{node}" for node in GUESS_NODES]
    missing = spice.missing_nodes(text, {"xcore": "ibias_core"}, paths)
    if missing:
        raise BenchError(f"the netlist has no node {', '.join(missing)}, which the benches probe")


def record_cpu(folder):
    """Write the user and system seconds of this bench and every ngspice run it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    (Path(folder) / ngspice_cpu.CPU_FILE).write_text(f"{seconds:.3f}\n")


def main(run):
    """Run a bench body, turning any failure into a clear message and a non-zero exit."""
    env = None
    try:
        env = spice.signoff_env()
        set_res_corner(Path(env.header).read_text(), env.header)
        check_probes(env)
        run(env)
    except (BenchError, spice.SpiceError, spice.SignoffEnvError, measure.MeasureError,
            xhigh.XhighError, OSError) as error:
        fail(str(error))
    finally:
        if env is not None:
            record_cpu(env.folder)
