from pathlib import Path

import ibias_tb as tb
import measure
import model_agreement as agreement
import spice

TEMPS = (-40.0, 105.0)
SUPPLIES = (1.62, 1.71, 1.8, 1.89, 1.98)
NOMINAL = 1.8


def output_units(generator):
    """Output units of a generator into ISUM for each unit that its replicas copy."""
    return agreement.DIODE_UNITS[generator] * agreement.equations.WEIGHTS[generator]


def sweep(env, temp, gates):
    """Each generator's output into ISUM at every supply, the core at trim code 10000.

    The supply and the trim pins that are high move together with alter, so the deck needs
    no reset and keeps its restored body TC at temp.
    """
    label = f"generators_{temp:g}"
    high_pins = [source for k, source in enumerate(tb.TRIM_SOURCES) if (tb.TRIM_CODE_MID >> (4 - k)) & 1]
    replicas = [replica for names in agreement.GENERATOR_REPLICAS.values() for replica in names]
    lines = [f"* generators at {temp:g} C", tb.header(env, temp, NOMINAL), tb.cells(env, temp),
             tb.includes(top=False), tb.core(trim=tb.TRIM_CODE_MID, load="bias"),
             agreement.generator_replicas(gates), ".control"]
    for vdd in SUPPLIES:
        lines += [f"alter {source} dc = {vdd:g}" for source in ("vsup", *high_pins)]
        lines += ["op", "let iref_ua = i(viref)*1e6", 'echo "iref_ua = $&iref_ua"']
        for replica in replicas:
            lines += [f"let rep_{replica}_ua = i(vrep_{replica}_out)*1e6",
                      f'echo "rep_{replica}_ua = $&rep_{replica}_ua"']
        lines.append(tb.loop_lines())
    lines += [".endc", ".end"]

    names = ["iref_ua", *(f"rep_{replica}_ua" for replica in replicas), *tb.LOOP_FIGURES]
    figures = spice.run_deck(Path(env.folder) / label, "\n".join(lines), name=label, expect=names)
    steps = tb.split_steps(figures, names, len(SUPPLIES), label)
    for vdd, step in zip(SUPPLIES, steps):
        tb.check_loops(step, temp, f"{label} at {vdd:g} V")
    nominal = steps[SUPPLIES.index(NOMINAL)]
    tb.check_alive(tb.figure(nominal, "iref_ua") * 1e-6, tb.IREF_TARGET, f"{label} at {NOMINAL:g} V",
                   tb.UNTRIMMED_TOLERANCE)

    outputs = {}
    for generator, names in agreement.GENERATOR_REPLICAS.items():
        outputs[generator] = [sum(tb.figure(step, f"rep_{replica}_ua") for replica in names)
                              * output_units(generator) for step in steps]
    return outputs


def run(env):
    gates = agreement.unit_gates(Path(env.netlist).read_text())
    for temp in TEMPS:
        outputs = sweep(env, temp, gates)
        for generator, currents in outputs.items():
            slope = (currents[-1] - currents[0]) / (SUPPLIES[-1] - SUPPLIES[0])
            nominal = currents[SUPPLIES.index(NOMINAL)]
            print(f"note: {generator} at {temp:g} C: {nominal:.5f} uA into ISUM at {NOMINAL:g} V, "
                  f"end to end {slope / nominal * 100:+.3f} %/V")
            sensitivity = measure.supply_sensitivity_pct_per_v(SUPPLIES, currents, NOMINAL)
            print(f"{generator}_supply_pct_per_v = {sensitivity:.6g}")


if __name__ == "__main__":
    tb.main(run)
