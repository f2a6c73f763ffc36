import json
import sys
from pathlib import Path

import numpy as np

import ibias_tb as tb
import measure
import spice

sys.path.insert(0, str(tb.ROOT))
import model  # noqa: E402
from model import ibias as equations  # noqa: E402

# The blocks are fitted at five temperatures and the whole circuit is judged at six others,
# one of them 10 C beyond the fit at each end of the range.
FIT_TEMPS = (-30.0, 0.0, 60.0, 95.0, 27.0)
REFERENCE_TEMPS = (-40.0, -15.0, 15.0, 45.0, 80.0, 105.0)
MID_CODE = 32
FULL_CODE = 63
SUPPLY_SPAN = (1.62, 1.98)
SINK_SPAN = (0.5, 1.6)
GM_STEP = 1e-3
NOISE_FREQUENCY = 1e5

# In the core block run each generator's output units leave ISUM for a node of their own.
# Gate net of each generator's output units in Magic's flat core
OUTPUT_GATES = {"kp": "ptat", "xptat_f": "ptat", "ql": "ctat_lin", "xctat_nl_y": "ctat_nl"}
# Instance of each generator in the schematic core
GENERATOR_INSTANCES = {"xptat": "ptat", "xctat_lin": "ctat_lin", "xctat_nl": "ctat_nl"}
GENERATORS = ("ptat", "ctat_lin", "ctat_nl")

# A replica of one output unit (a pfet of 8/8 under a low-Vt cascode of 8/4) on each gate net
# counts the units that the design gives each generator: the PTAT output is one loop unit on
# KP and one follower copy on F, the linear CTAT output four units and the nonlinear one.
# Net of each replica's gate: (drawn core, flat; schematic, hierarchical)
UNIT_GATES = {
    "ptat_loop": ("xcore.kp", "xcore.kp"),
    "ptat_follower": ("xcore.xptat_f", "xcore.xptat.f"),
    "ctat_lin": ("xcore.ql", "xcore.ql"),
    "ctat_nl": ("xcore.xctat_nl_y", "xcore.xctat_nl.y"),
}
OUTPUT_UNITS = {"ptat": {"ptat_loop": 1, "ptat_follower": 1}, "ctat_lin": {"ctat_lin": 4},
                "ctat_nl": {"ctat_nl": 1}}


# NETLIST

def split_outputs(text, drive):
    """Give each generator's output units a node of their own and drive the trim input ideally.

    In Magic's flat core the generators' pfet cascodes land on isum, and in the schematic the
    generator leaves' ISUM pins do. Inside ibias_core each output node is held at the trim
    input's voltage through a 0 V ammeter (Visum_<generator>), and drive amperes flow into isum.
    Returns the text and the number of flat output units moved.
    """
    lines = text.splitlines()
    inside, end, moved, found = False, None, 0, set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == "ibias_core"
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            end = index
            break
        if head.startswith("x") and len(words) > 5 and "pfet" in words[5].lower():
            terminals = [word.lower() for word in words[1:4]]
            if "isum" in (terminals[0], terminals[2]):
                generator = OUTPUT_GATES.get(terminals[1])
                if generator is None:
                    raise tb.BenchError(f"a pfet on isum has its gate on {terminals[1]}, not on a generator")
                words = [f"isum_{generator}" if position in (1, 3) and word.lower() == "isum" else word
                         for position, word in enumerate(words)]
                lines[index] = " ".join(words)
                moved += 1
                found.add(generator)
        elif head in GENERATOR_INSTANCES and len(words) > 3 and words[3].lower() == "isum":
            generator = GENERATOR_INSTANCES[head]
            words[3] = f"isum_{generator}"
            lines[index] = " ".join(words)
            found.add(generator)
    if end is None:
        raise tb.BenchError("the netlist holds no ibias_core subcircuit")
    missing = [generator for generator in GENERATORS if generator not in found]
    if missing:
        raise tb.BenchError(f"no output of {', '.join(missing)} lies on isum in ibias_core")
    lines[end:end] = ["Eisum_hold isum_hold VSS isum VSS 1",
                      *[f"Visum_{generator} isum_{generator} isum_hold 0" for generator in GENERATORS],
                      f"Iisum_drive VDD isum dc {drive:.9g}"]
    return "\n".join(lines) + "\n", moved


def unit_gates(netlist_text):
    """The gate net of each replicated output unit, as the netlist names it."""
    text = netlist_text if tb.CORE_SUBCKT.search(netlist_text) else \
        tb.CORE_SPICE.read_text() + "\n" + netlist_text
    gates = {}
    for replica, names in UNIT_GATES.items():
        found = [name for name in names if not spice.missing_nodes(text, {"xcore": "ibias_core"}, [name])]
        if not found:
            raise tb.BenchError(f"the netlist has no node {' or '.join(names)} for the {replica} unit")
        gates[replica] = found[0]
    return gates


def generator_replicas(gates):
    lines = ["Erep_hold rep_hold 0 xcore.isum 0 1"]
    for replica, gate in gates.items():
        lines += [
            f"Xrep_{replica}_low rep_{replica}_mid {gate} VDD VDD sky130_fd_pr__pfet_01v8 "
            "W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            f"Xrep_{replica}_cas rep_{replica}_d {gate} rep_{replica}_mid VDD sky130_fd_pr__pfet_01v8_lvt "
            "W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
            f"Vrep_{replica}_out rep_{replica}_d rep_hold 0",
        ]
    return "\n".join(lines) + "\n"


# A DAC unit: source 5/13 on VBN, cascode 4/1 in two fingers on VBC as its on switch leaves it
def dac_unit(name, gate, cascode, sink):
    return (f"X{name}_src {name}_x {gate} 0 0 sky130_fd_pr__nfet_01v8 W=5 L=13 nf=1 "
            "ad=1.45 as=1.45 pd=10.58 ps=10.58\n"
            f"X{name}_cas {name}_d {cascode} {name}_x 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 "
            "ad=0.58 as=1.16 pd=4.58 ps=9.16\n"
            f"V{name}_sink {name}_s 0 dc {sink:g}\nR{name}_sink {name}_s {name}_d {tb.SINK_OHMS:g}\n")


def code_pins(code, high_range):
    text = "".join(tb.static_pin(source, f"D{5 - k}", (code >> (5 - k)) & 1)
                   for k, source in enumerate(tb.CODE_SOURCES))
    return text + tb.static_pin("vrng", "RNG", high_range)


# BLOCK SIMULATIONS
# Each run steps temperature by alterparam and reset, which keep the netlist and undo every
# alter, so the runs alter sources only after their last reset.
TEMP_PARAM = "model_temp"


def temperature_steps(temps, body):
    lines = []
    for temp in temps:
        lines += [f"alterparam {TEMP_PARAM} = {temp:g}", "reset", f"option temp = {temp:g}", "op", *body]
    return lines


def per_step(figures, names, count, label):
    for name in names:
        if len(figures.get(name, [])) != count:
            raise tb.BenchError(f"{label}: {name} printed {len(figures.get(name, []))} times, not {count}")
    return [{name: [figures[name][k]] for name in names} for k in range(count)]


def echo(names):
    return [f'echo "{name} = $&{name}"' for name in names]


# .noise wants an input source with an AC value; this one drives nothing of the IP
NOISE_INPUT = ("Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1meg")


def noise_point(node, name):
    """Control lines of a one-point noise analysis at NOISE_FREQUENCY, printed as name."""
    return [f"noise {node} vnoise_in lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
            f"let {name} = onoise_spectrum", *echo([name])]


def core_blocks(env, trim):
    """The generators into held nodes and the trim mirror on an ideal ISUM, over FIT_TEMPS.

    The ideal ISUM is the design's share for 4 uA at the bench's trim code, and IREF flows
    into the DAC bias. 27 C comes last, where the supply then moves.
    """
    drive = tb.IREF_TARGET / equations.trim_ratio(trim)
    cells, moved = split_outputs(tb.cells(env, TEMP_PARAM), drive)
    gates = unit_gates(Path(env.netlist).read_text())
    outputs = [f"out_{generator}" for generator in GENERATORS]
    replicas = [f"rep_{replica}" for replica in gates]
    body = [*[f"let out_{generator} = i(v.xcore.visum_{generator})" for generator in GENERATORS],
            "let trim_out = i(viref)", *[f"let rep_{replica} = i(vrep_{replica}_out)" for replica in gates],
            *echo(outputs + ["trim_out"] + replicas), tb.loop_lines()]
    lines = ["* model: generators into held outputs, trim mirror on an ideal ISUM",
             tb.header(env, tb.TRIM_TEMP, env.vdd), f".param {TEMP_PARAM} = {tb.TRIM_TEMP:g}", cells,
             tb.includes(top=False), tb.core(trim=trim, load="bias"), generator_replicas(gates), ".control",
             *temperature_steps(FIT_TEMPS, body)]
    for volts in SUPPLY_SPAN:
        lines += [f"alter vsup dc = {volts:g}", "op",
                  f"let supply_sum = {' + '.join(f'i(v.xcore.visum_{generator})' for generator in GENERATORS)}",
                  "let supply_trim = i(viref)", *echo(["supply_sum", "supply_trim"])]
    lines += [".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / "core_blocks", "\n".join(lines), name="core_blocks",
                             expect=("trim_out", "supply_sum", "supply_trim"))
    loops = [f"loop_{loop}_ua" for loop in tb.LOOPS]
    steps = per_step(figures, outputs + ["trim_out"] + replicas + loops, len(FIT_TEMPS), "core blocks")
    for temp, step in zip(FIT_TEMPS, steps):
        tb.check_loops(step, temp, f"core blocks at {temp:g} C")
        total = sum(tb.figure(step, name) for name in outputs)
        tb.check_alive(total * equations.trim_ratio(trim), tb.IREF_TARGET, f"generators at {temp:g} C",
                       tb.UNTRIMMED_TOLERANCE)
    for name in ("supply_sum", "supply_trim"):
        if len(figures[name]) != len(SUPPLY_SPAN):
            raise tb.BenchError(f"core blocks: {name} printed {len(figures[name])} times, not {len(SUPPLY_SPAN)}")
    return drive, steps, figures, moved


def bias_blocks(env):
    """The DAC bias and one DAC unit on an ideal IREF of 4 uA, over FIT_TEMPS, then the sink
    moves at 27 C, and VBN and VBC are taken at the corner's own temperature."""
    body = ["let unit = -i(vunit_sink)", *echo(["unit"])]
    lines = ["* model: DAC bias and one unit on an ideal IREF", tb.header(env, tb.TRIM_TEMP, env.vdd),
             f".param {TEMP_PARAM} = {tb.TRIM_TEMP:g}", tb.cells(env, TEMP_PARAM), tb.supply(),
             f"Iiref_drive VDD IREF dc {tb.IREF_TARGET:.9g}", "xbias VDD 0 IREF VBN VBC ibias_dac_bias",
             dac_unit("unit", "VBN", "VBC", tb.SINK_VOLTS), ".control", *temperature_steps(FIT_TEMPS, body)]
    for volts in SINK_SPAN:
        lines += [f"alter vunit_sink dc = {volts:g}", "op", "let unit_sink = -i(vunit_sink)", *echo(["unit_sink"])]
    lines += temperature_steps([env.temp], ["let vbn = v(vbn)", "let vbc = v(vbc)", *echo(["vbn", "vbc"])])
    lines += [".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / "bias_blocks", "\n".join(lines), name="bias_blocks",
                             expect=("unit", "unit_sink", "vbn", "vbc"))
    units = per_step(figures, ["unit"], len(FIT_TEMPS), "bias blocks")
    if len(figures["unit_sink"]) != len(SINK_SPAN):
        raise tb.BenchError("bias blocks: the sink steps did not all print")
    for temp, step in zip(FIT_TEMPS, units):
        tb.check_alive(tb.figure(step, "unit"), tb.IREF_TARGET / equations.BIAS_DIODE_UNITS,
                       f"DAC unit at {temp:g} C", tb.UNTRIMMED_TOLERANCE)
    return [tb.figure(step, "unit") for step in units], figures


def unit_block(env, vbn, vbc):
    """One DAC unit alone at the corner's temperature: its transconductance and its own noise.

    A single-point noise analysis leaves its spectrum as the current plot, one value long.
    """
    lines = ["* model: DAC unit alone", tb.header(env, env.temp, env.vdd, klu=False),
             f"Vgate gate 0 dc {vbn:.9g}", f"Vcascode cascode 0 dc {vbc:.9g}",
             dac_unit("unit", "gate", "cascode", tb.SINK_VOLTS),
             "Hsense sense 0 vunit_sink 1", *NOISE_INPUT,
             ".control", "op", "let unit = -i(vunit_sink)", 'echo "unit = $&unit"',
             f"alter vgate dc = {vbn + GM_STEP:.9g}", "op", "let unit_up = -i(vunit_sink)",
             'echo "unit_up = $&unit_up"', f"alter vgate dc = {vbn:.9g}",
             *noise_point("v(sense)", "unit_noise"),
             ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / "unit_block", "\n".join(lines), name="unit_block",
                             expect=("unit", "unit_up", "unit_noise"))
    unit = tb.figure(figures, "unit")
    return (tb.figure(figures, "unit_up") - unit) / GM_STEP, tb.figure(figures, "unit_noise")


def vbn_block(env, trim):
    """Noise of VBN at 100 kHz at the corner's temperature: the trimmed core into the DAC bias,
    with the array at full scale as its load and its output held at the sink voltage."""
    def solve(guess):
        name = "vbn_noise" if guess else "vbn_noise_fresh"
        deck = ["* model: the core's noise on VBN, the array as its load",
                tb.header(env, env.temp, env.vdd, klu=False), tb.cells(env, env.temp, noise=True),
                tb.includes(top=False), tb.core(trim=trim, load="bias", guess=guess),
                "xdac VDD 0 IOUT VBN VBC D5 D4 D3 D2 D1 D0 RNG ibias_dac", code_pins(FULL_CODE, True),
                f"Vhold IOUT 0 dc {tb.SINK_VOLTS:g}", *NOISE_INPUT,
                ".control", "op", "let held = -i(vhold)", 'echo "held = $&held"', tb.loop_lines(),
                tb.guess_control("xcore.") if guess else "",
                *noise_point("v(vbn)", "vbn_noise"),
                ".endc", ".end"]
        figures = spice.run_deck(Path(env.folder) / name, "\n".join(deck), name=name,
                                 expect=("held", "vbn_noise"))
        tb.check_loops(figures, env.temp, name)
        tb.check_alive(tb.figure(figures, "held"), tb.FULL_SCALE["high"], name)
        return tb.figure(figures, "vbn_noise")

    return tb.guessed(solve, "vbn_noise")


def unit_shares(outputs, replicas):
    """Each generator's replicas, times the output units that the design gives it, over its output."""
    shares = {}
    for generator, units in OUTPUT_UNITS.items():
        try:
            counted = sum(count * float(replicas[replica]) for replica, count in units.items())
            output = float(outputs[generator])
        except KeyError as error:
            raise tb.BenchError(f"no current for {error.args[0]}") from None
        except (TypeError, ValueError):
            raise tb.BenchError(f"the {generator} currents are garbled") from None
        if not (np.isfinite(counted) and np.isfinite(output) and output > 0 and counted > 0):
            raise tb.BenchError(f"{generator}: output {output:g} A against replicas of {counted:g} A")
        shares[generator] = counted / output
    return shares


def blocks(env, trim):
    drive, steps, figures, moved = core_blocks(env, trim)
    print(f"note: {moved} generator output units moved off ISUM")
    units, bias = bias_blocks(env)
    table = {"temps": list(FIT_TEMPS),
             **{generator: [tb.figure(step, f"out_{generator}") for step in steps] for generator in GENERATORS},
             "trim_code": trim, "trim_input": drive, "trim_output": [tb.figure(step, "trim_out") for step in steps],
             "unit_input": tb.IREF_TARGET, "unit": units}

    last = steps[FIT_TEMPS.index(tb.TRIM_TEMP)]
    shares = unit_shares({generator: tb.figure(last, f"out_{generator}") for generator in GENERATORS},
                         {replica: tb.figure(last, f"rep_{replica}") for replica in UNIT_GATES})

    unit = units[FIT_TEMPS.index(tb.TRIM_TEMP)]
    low, high = bias["unit_sink"]
    table["unit_output_conductance"] = (high - low) / (SINK_SPAN[1] - SINK_SPAN[0]) / unit
    supply_low, supply_high = figures["supply_sum"]
    trim_low, trim_high = figures["supply_trim"]
    table["supply_sensitivity"] = (np.log(supply_high / supply_low) + np.log(trim_high / trim_low)) / \
        (SUPPLY_SPAN[1] - SUPPLY_SPAN[0])
    table["vdd"] = env.vdd
    table["unit_gm"], table["unit_noise_a"] = unit_block(env, tb.figure(bias, "vbn"), tb.figure(bias, "vbc"))
    table["vbn_noise_v"] = vbn_block(env, trim)
    return table, shares


# TRANSISTORS

def whole_circuit(env, trim):
    """IOUT at mid-code at REFERENCE_TEMPS, then full scale and its noise at the corner's temperature.

    The noise runs apart from the temperatures, because ngspice runs no noise analysis with KLU.
    Its analysis starts from the loops of the full-scale point.
    """
    body = [f"let iout_mid = {tb.iout_expression()}", 'echo "iout_mid = $&iout_mid"', tb.loop_lines()]
    deck = ["* model: whole circuit over temperature", tb.header(env, tb.TRIM_TEMP, env.vdd),
            f".param {TEMP_PARAM} = {tb.TRIM_TEMP:g}", tb.cells(env, TEMP_PARAM), tb.includes(),
            tb.top(code=MID_CODE, trim=trim), ".control", *temperature_steps(REFERENCE_TEMPS, body), ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / "whole", "\n".join(deck), name="whole", expect=("iout_mid",))
    loops = [f"loop_{loop}_ua" for loop in tb.LOOPS]
    steps = per_step(figures, ["iout_mid", *loops], len(REFERENCE_TEMPS), "whole circuit")
    for temp, step in zip(REFERENCE_TEMPS, steps):
        tb.check_loops(step, temp, f"whole circuit at {temp:g} C")
        tb.check_alive(tb.figure(step, "iout_mid"), MID_CODE * tb.LSB["high"], f"whole circuit at {temp:g} C")

    def full_scale(guess):
        name = "whole_noise" if guess else "whole_noise_fresh"
        deck = ["* model: whole circuit at full scale and its noise", tb.header(env, env.temp, env.vdd, klu=False),
                tb.cells(env, env.temp, noise=True), tb.includes(), tb.top(code=FULL_CODE, trim=trim, guess=guess),
                "Hsense sense 0 vsink 1", *NOISE_INPUT,
                ".control", "op", f"let iout_full = {tb.iout_expression()}", 'echo "iout_full = $&iout_full"',
                tb.loop_lines(), tb.guess_control("xdut.xcore.") if guess else "",
                *noise_point("v(sense)", "out_noise"),
                ".endc", ".end"]
        figures = spice.run_deck(Path(env.folder) / name, "\n".join(deck), name=name,
                                 expect=("iout_full", "out_noise"))
        tb.check_loops(figures, env.temp, name)
        tb.check_alive(tb.figure(figures, "iout_full"), tb.FULL_SCALE["high"], name)
        return figures

    figures = tb.guessed(full_scale, "whole circuit at full scale")
    return ([tb.figure(step, "iout_mid") for step in steps],
            {name: tb.figure(figures, name) for name in ("iout_full", "out_noise")})


# AGREEMENT

def worst_error_pct(modelled, simulated):
    modelled, simulated = np.asarray(modelled, dtype=float), np.asarray(simulated, dtype=float)
    if modelled.shape != simulated.shape or modelled.size == 0:
        raise tb.BenchError("model and transistor curves differ in length")
    if not (np.all(np.isfinite(modelled)) and np.all(simulated > 0)):
        raise tb.BenchError("a model or transistor current is not a positive number")
    return float(np.max(np.abs(modelled / simulated - 1)) * 100)


def mid_code_curve(parameters, trim, temps=REFERENCE_TEMPS):
    return [equations.iout(temp, MID_CODE, True, trim, parameters) for temp in temps]


def run(env):
    trim = tb.trim(env)
    table, shares = blocks(env, trim)
    Path(env.folder, "model_blocks.json").write_text(json.dumps(table, indent=1) + "\n")
    parameters_path = Path(env.folder) / "model_parameters.json"
    model.save(model.fit(table), parameters_path)
    parameters = model.load(parameters_path)
    modelled = mid_code_curve(parameters, trim)
    full_model = equations.iout(env.temp, FULL_CODE, True, trim, parameters)
    noise_model = equations.output_noise(FULL_CODE, True, parameters)
    own_trim = equations.trim_search(tb.FULL_SCALE["high"], tb.TRIM_TEMP, parameters)

    simulated, whole = whole_circuit(env, trim)
    for temp, mine, theirs in zip(REFERENCE_TEMPS, modelled, simulated):
        print(f"note: {temp:g} C: model {mine * 1e6:.4f} uA, transistors {theirs * 1e6:.4f} uA, "
              f"{(mine / theirs - 1) * 100:+.3f}%")
    for generator, share in shares.items():
        print(f"note: {generator} output over its design units at 27 C: {share:.6f}")
    for name, gain in (("trim", parameters.trim_gain_27), ("unit", parameters.unit_gain_27)):
        if abs(gain - 1) > equations.GAIN_WINDOW:
            print(f"note: the {name} gain of {gain:.5f} lies outside 1 +- {equations.GAIN_WINDOW:g}, "
                  f"so the model holds it at {float(equations.held_gain(gain)):.5f}")
    print(f"note: model trim search at 27 C gives code {own_trim}, the transistors {trim}")
    print(f"trim_code = {trim}")
    print(f"trim_gain = {parameters.trim_gain_27:.6g}")
    print(f"unit_gain = {parameters.unit_gain_27:.6g}")
    print(f"output_units_err_pct = {max(abs(share - 1) for share in shares.values()) * 100:.6g}")
    print(f"model_tc_ppm = {measure.box_tc_ppm(REFERENCE_TEMPS, modelled):.6g}")
    print(f"transistor_tc_ppm = {measure.box_tc_ppm(REFERENCE_TEMPS, simulated):.6g}")
    print(f"model_fs_high_ua = {full_model * 1e6:.6g}")
    print(f"transistor_fs_high_ua = {whole['iout_full'] * 1e6:.6g}")
    print(f"model_noise_pa = {noise_model * 1e12:.6g}")
    print(f"transistor_noise_pa = {whole['out_noise'] * 1e12:.6g}")
    print(f"noise_err_pct = {worst_error_pct([noise_model], [whole['out_noise']]):.6g}")
    print(f"err_pct = {worst_error_pct(modelled, simulated):.6g}")


if __name__ == "__main__":
    try:
        tb.main(run)
    except model.ModelError as error:
        tb.fail(str(error))
