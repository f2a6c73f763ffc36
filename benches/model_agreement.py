import sys
from pathlib import Path

import numpy as np

import ibias_tb as tb
import measure
import spice

sys.path.insert(0, str(tb.ROOT))
import model  # noqa: E402
from model import ibias as equations  # noqa: E402

# Block fits span the range; the transistors are judged at eight temperatures of their own.
FIT_TEMPS = (-40.0, 0.0, 27.0, 60.0, 105.0)
REFERENCE_TEMPS = (-40.0, -20.0, 0.0, 27.0, 40.0, 60.0, 80.0, 105.0)
MID_CODE = 32
SUPPLY_SPAN = (1.62, 1.98)
SINK_SPAN = (0.5, 1.6)
GM_STEP = 1e-3
NOISE_FREQUENCY = 1e5

# Each generator's output unit is a pfet of 8/8 under a low-Vt cascode of 8/4, both gates on
# one net. A replica copies one unit, so the model counts units from the design. The PTAT
# output is one loop unit on KP and one copy of the follower on F, and the model takes the
# two replicas together as its whole PTAT current.
# Net of each replica's gate: (drawn core, flat; schematic, hierarchical)
UNIT_GATES = {
    "ptat_loop": ("xcore.kp", "xcore.kp"),
    "ptat_follower": ("xcore.xptat_f", "xcore.xptat.f"),
    "ctat_lin": ("xcore.xctat_lin_q", "xcore.xctat_lin.q"),
    "ctat_nl": ("xcore.xctat_nl_y", "xcore.xctat_nl.y"),
}
GENERATOR_REPLICAS = {"ptat": ("ptat_loop", "ptat_follower"), "ctat_lin": ("ctat_lin",), "ctat_nl": ("ctat_nl",)}
DIODE_UNITS = {"ptat": 1, "ctat_lin": equations.CTAT_LIN_DIODE_UNITS, "ctat_nl": equations.CTAT_NL_DIODE_UNITS}
OUTPUT_GATES = {flat.split(".", 1)[1] for flat, _ in UNIT_GATES.values()}  # as the flat core names them
AMMETER = "v.xcore.visum"


# NETLIST

def split_isum(text):
    """Put a 0 V ammeter between the generator outputs and the trim mirror's input.

    In Magic's flat core the generators' pfet cascodes land on isum and the trim's nfets take
    it; in the schematic the trim leaf's ISUM pin is moved.
    """
    lines = text.splitlines()
    inside, moved, flat, end = False, [], None, None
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
                if terminals[1] not in OUTPUT_GATES:
                    raise tb.BenchError(f"a pfet on isum has its gate on {terminals[1]}, not on a generator")
                words = [("isum_gen" if index_word in (1, 3) and word.lower() == "isum" else word)
                         for index_word, word in enumerate(words)]
                lines[index] = " ".join(words)
                moved.append(index)
                flat = True
        elif head == "xtrim" and len(words) > 4 and words[3].lower() == "isum":
            words[3] = "isum_trim"
            lines[index] = " ".join(words)
            flat = False
    if end is None:
        raise tb.BenchError("the netlist holds no ibias_core subcircuit")
    if flat is None:
        raise tb.BenchError("no generator output or trim input lies on isum in ibias_core")
    ammeter = "Visum isum_gen isum 0" if flat else "Visum isum isum_trim 0"
    lines.insert(end, ammeter)
    return "\n".join(lines) + "\n", len(moved)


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


def core_blocks(env, trim, gates):
    """The core into the DAC bias, with a replica of each generator unit and a DAC unit.

    Every fit temperature runs first; 27 C comes last, where the sink and supply then move.
    """
    temps = [temp for temp in FIT_TEMPS if temp != tb.TRIM_TEMP] + [tb.TRIM_TEMP]
    cells, moved = split_isum(tb.cells(env, TEMP_PARAM))
    names = ["isum", "iref", "unit", *[f"rep_{replica}" for replica in gates]]
    body = [f"let isum = i({AMMETER})", "let iref = i(viref)", "let unit = -i(vunit_sink)",
            *[f"let rep_{replica} = i(vrep_{replica}_out)" for replica in gates],
            *[f'echo "{name} = $&{name}"' for name in names], tb.loop_lines()]
    lines = ["* model: core blocks", tb.header(env, tb.TRIM_TEMP, env.vdd),
             f".param {TEMP_PARAM} = {tb.TRIM_TEMP:g}", cells, tb.includes(top=False),
             tb.core(trim=trim, load="bias"), generator_replicas(gates),
             dac_unit("unit", "VBN", "VBC", tb.SINK_VOLTS), ".control",
             *temperature_steps(temps, body),
             "let vbn = v(vbn)", "let vbc = v(vbc)", 'echo "vbn = $&vbn"', 'echo "vbc = $&vbc"']
    for volts in SINK_SPAN:
        lines += [f"alter vunit_sink dc = {volts:g}", "op", "let unit_sink = -i(vunit_sink)",
                  'echo "unit_sink = $&unit_sink"']
    lines.append(f"alter vunit_sink dc = {tb.SINK_VOLTS:g}")
    for volts in SUPPLY_SPAN:
        lines += [f"alter vsup dc = {volts:g}", "op", "let iref_supply = i(viref)",
                  'echo "iref_supply = $&iref_supply"']
    lines += [".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / "core_blocks", "\n".join(lines), name="core_blocks",
                             expect=("isum", "vbn", "vbc", "unit_sink", "iref_supply"))
    loops = [f"loop_{loop}_ua" for loop in tb.LOOPS]
    steps = per_step(figures, names + loops, len(temps), "core blocks")
    for temp, step in zip(temps, steps):
        tb.check_loops(step, temp, f"core blocks at {temp:g} C")
    if len(figures["unit_sink"]) != 2 or len(figures["iref_supply"]) != 2:
        raise tb.BenchError("core blocks: the sink and supply steps did not all print")
    return temps, steps, figures, moved


def unit_block(env, vbn, vbc):
    """One DAC unit alone at 27 C: its transconductance and its own noise at 100 kHz.

    A single-point noise analysis leaves its spectrum as the current plot, one value long.
    """
    lines = ["* model: DAC unit alone", tb.header(env, tb.TRIM_TEMP, env.vdd, klu=False),
             f"Vgate gate 0 dc {vbn:.9g}", f"Vcascode cascode 0 dc {vbc:.9g}",
             dac_unit("unit", "gate", "cascode", tb.SINK_VOLTS),
             "Hsense sense 0 vunit_sink 1", "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1meg",
             ".control", "op", "let unit = -i(vunit_sink)", 'echo "unit = $&unit"',
             f"alter vgate dc = {vbn + GM_STEP:.9g}", "op", "let unit_up = -i(vunit_sink)",
             'echo "unit_up = $&unit_up"', f"alter vgate dc = {vbn:.9g}",
             f"noise v(sense) vnoise_in lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
             "let unit_noise = onoise_spectrum", 'echo "unit_noise = $&unit_noise"',
             ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / "unit_block", "\n".join(lines), name="unit_block",
                             expect=("unit", "unit_up", "unit_noise"))
    unit = tb.figure(figures, "unit")
    return (tb.figure(figures, "unit_up") - unit) / GM_STEP, tb.figure(figures, "unit_noise")


def blocks(env, trim):
    gates = unit_gates(Path(env.netlist).read_text())
    temps, steps, figures, moved = core_blocks(env, trim, gates)
    print(f"note: {moved} generator output units found on ISUM")
    table = {name: [] for name in ("ptat", "ctat_lin", "ctat_nl", "trim_gain", "unit_gain")}
    for temp, step in zip(temps, steps):
        isum, iref, unit = (tb.figure(step, name) for name in ("isum", "iref", "unit"))
        tb.check_alive(iref, tb.IREF_TARGET, f"model core block at {temp:g} C", tb.UNTRIMMED_TOLERANCE)
        for generator, replicas in GENERATOR_REPLICAS.items():
            current = sum(tb.figure(step, f"rep_{replica}") for replica in replicas)
            table[generator].append(current * DIODE_UNITS[generator])
        table["trim_gain"].append(iref / (isum * equations.trim_ratio(trim)))
        table["unit_gain"].append(unit / (iref / equations.BIAS_DIODE_UNITS))

    counted = sum(equations.WEIGHTS[generator] * table[generator][-1] for generator in GENERATOR_REPLICAS)
    share = counted / tb.figure(steps[-1], "isum")
    print(f"note: replicas as the model counts them over ISUM at 27 C: {share:.6f}")

    unit, iref = tb.figure(steps[-1], "unit"), tb.figure(steps[-1], "iref")
    low, high = figures["unit_sink"]
    conductance = (high - low) / (SINK_SPAN[1] - SINK_SPAN[0]) / unit
    supply_low, supply_high = figures["iref_supply"]
    sensitivity = (supply_high - supply_low) / (SUPPLY_SPAN[1] - SUPPLY_SPAN[0]) / iref
    gm, noise = unit_block(env, tb.figure(figures, "vbn"), tb.figure(figures, "vbc"))
    arrays = {name: np.array(values) for name, values in table.items()}
    return {"temps": np.array(temps), **arrays, "unit_output_conductance": conductance,
            "supply_sensitivity": sensitivity, "vdd": env.vdd, "unit_gm": gm, "unit_noise_a": noise}


# TRANSISTORS

def whole_circuit(env, trim):
    """IOUT at mid-code over temperature, then at 27 C full scale, output noise and VBN's noise.

    The body noise generators carry no DC, so one netlist serves every step. The noise runs
    apart from the temperatures, because ngspice runs no noise analysis with KLU. Its analyses
    start from the loops of the full-scale point.
    """
    temps = [temp for temp in REFERENCE_TEMPS if temp != tb.TRIM_TEMP] + [tb.TRIM_TEMP]
    body = [f"let iout_mid = {tb.iout_expression()}", 'echo "iout_mid = $&iout_mid"', tb.loop_lines()]

    def netlist(code, klu, guess):
        return [tb.header(env, tb.TRIM_TEMP, env.vdd, klu=klu), f".param {TEMP_PARAM} = {tb.TRIM_TEMP:g}",
                tb.cells(env, TEMP_PARAM, noise=True), tb.includes(), tb.top(code=code, trim=trim, guess=guess)]

    deck = ["* model: whole circuit over temperature", *netlist(MID_CODE, True, False),
            ".control", *temperature_steps(temps, body), ".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / "whole", "\n".join(deck), name="whole", expect=("iout_mid",))
    loops = [f"loop_{loop}_ua" for loop in tb.LOOPS]
    steps = per_step(figures, ["iout_mid", *loops], len(temps), "whole circuit")
    for temp, step in zip(temps, steps):
        tb.check_loops(step, temp, f"whole circuit at {temp:g} C")

    def full_scale(guess):
        name = "whole_noise" if guess else "whole_noise_fresh"
        deck = ["* model: whole circuit at full scale and its noise", *netlist(63, False, guess),
                "Hsense sense 0 vsink 1", "Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1meg",
                ".control", "op", f"let iout_full = {tb.iout_expression()}", 'echo "iout_full = $&iout_full"',
                tb.loop_lines(), tb.guess_control("xdut.xcore.") if guess else "",
                f"noise v(sense) vnoise_in lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                "let out_noise = onoise_spectrum", 'echo "out_noise = $&out_noise"',
                f"noise v(xdut.vbn) vnoise_in lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                "let vbn_noise = onoise_spectrum", 'echo "vbn_noise = $&vbn_noise"',
                ".endc", ".end"]
        figures = spice.run_deck(Path(env.folder) / name, "\n".join(deck), name=name,
                                 expect=("iout_full", "out_noise", "vbn_noise"))
        tb.check_loops(figures, tb.TRIM_TEMP, "whole circuit at full scale")
        return figures

    figures = tb.guessed(full_scale, "whole circuit at full scale")
    by_temp = {temp: tb.figure(step, "iout_mid") for temp, step in zip(temps, steps)}
    return ([by_temp[temp] for temp in REFERENCE_TEMPS],
            {name: tb.figure(figures, name) for name in ("iout_full", "out_noise", "vbn_noise")})


# AGREEMENT

def worst_error_pct(modelled, simulated):
    modelled, simulated = np.asarray(modelled, dtype=float), np.asarray(simulated, dtype=float)
    if modelled.shape != simulated.shape or modelled.size == 0:
        raise tb.BenchError("model and transistor curves differ in length")
    if not (np.all(np.isfinite(modelled)) and np.all(simulated > 0)):
        raise tb.BenchError("a model or transistor current is not a positive number")
    return float(np.max(np.abs(modelled / simulated - 1)) * 100)


def run(env):
    trim = tb.trim(env)
    table = blocks(env, trim)
    simulated, whole = whole_circuit(env, trim)
    table["vbn_noise_v"] = whole["vbn_noise"]
    parameters_path = Path(env.folder) / "model_parameters.json"
    model.save(model.fit(table), parameters_path)
    parameters = model.load(parameters_path)

    tb.check_alive(simulated[REFERENCE_TEMPS.index(tb.TRIM_TEMP)], MID_CODE * tb.LSB["high"],
                   "model reference at 27 C")
    modelled = [model.iout(temp, MID_CODE, True, trim, parameters) for temp in REFERENCE_TEMPS]
    for temp, mine, theirs in zip(REFERENCE_TEMPS, modelled, simulated):
        print(f"note: {temp:g} C: model {mine * 1e6:.4f} uA, transistors {theirs * 1e6:.4f} uA, "
              f"{(mine / theirs - 1) * 100:+.3f}%")
    full_model = model.iout(tb.TRIM_TEMP, 63, True, trim, parameters)
    noise_model = model.output_noise(63, True, parameters)
    own_trim = model.trim_search(tb.FULL_SCALE["high"], tb.TRIM_TEMP, parameters)
    print(f"trim_code = {trim}")
    print(f"note: model trim search at 27 C gives code {own_trim}, the transistors {trim}")
    print(f"model_tc_ppm = {measure.box_tc_ppm(REFERENCE_TEMPS, modelled):.6g}")
    print(f"transistor_tc_ppm = {measure.box_tc_ppm(REFERENCE_TEMPS, simulated):.6g}")
    print(f"model_fs_high_ua = {full_model * 1e6:.6g}")
    print(f"transistor_fs_high_ua = {whole['iout_full'] * 1e6:.6g}")
    print(f"model_noise_pa = {noise_model * 1e12:.6g}")
    print(f"transistor_noise_pa = {whole['out_noise'] * 1e12:.6g}")
    print(f"err_pct = {worst_error_pct(modelled, simulated):.6g}")


if __name__ == "__main__":
    try:
        tb.main(run)
    except model.ModelError as error:
        tb.fail(str(error))
