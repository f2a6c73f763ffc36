from pathlib import Path

import ibias_tb as tb
import measure
import model_agreement as agreement
import spice

TEMPS = (-40.0, 105.0)
SUPPLIES = (1.62, 1.71, 1.8, 1.89, 1.98)
NOMINAL = 1.8


def sweep(env, temp):
    """Each generator's output into a node held at ISUM, at every supply, with the trim mirror
    driven by the design's ISUM for 4 uA at trim code 10000.

    The supply and the trim pins that are high move together with alter, so the deck needs
    no reset and keeps its restored body TC at temp.
    """
    label = f"generators_{temp:g}"
    high_pins = [source for k, source in enumerate(tb.TRIM_SOURCES) if (tb.TRIM_CODE_MID >> (4 - k)) & 1]
    drive = tb.IREF_TARGET / agreement.equations.trim_ratio(tb.TRIM_CODE_MID)
    cells, _ = agreement.split_outputs(tb.cells(env, temp), drive)
    lines = [f"* generators at {temp:g} C", tb.header(env, temp, NOMINAL), cells,
             tb.includes(top=False), tb.core(trim=tb.TRIM_CODE_MID, load="bias"), ".control"]
    for vdd in SUPPLIES:
        lines += [f"alter {source} dc = {vdd:g}" for source in ("vsup", *high_pins)]
        lines.append("op")
        for generator in agreement.GENERATORS:
            lines += [f"let {generator}_ua = i(v.xcore.visum_{generator})*1e6",
                      f'echo "{generator}_ua = $&{generator}_ua"']
        lines.append(tb.loop_lines())
    lines += [".endc", ".end"]

    names = [f"{generator}_ua" for generator in agreement.GENERATORS]
    figures = spice.run_deck(Path(env.folder) / label, "\n".join(lines), name=label, expect=names)
    steps = tb.split_steps(figures, [*names, *tb.LOOP_FIGURES], len(SUPPLIES), label)
    for vdd, step in zip(SUPPLIES, steps):
        tb.check_loops(step, temp, f"{label} at {vdd:g} V")
    nominal = steps[SUPPLIES.index(NOMINAL)]
    total = sum(tb.figure(nominal, name) for name in names) * 1e-6
    tb.check_alive(total, drive, f"{label}: ISUM at {NOMINAL:g} V", tb.UNTRIMMED_TOLERANCE)
    return {generator: [tb.figure(step, f"{generator}_ua") for step in steps]
            for generator in agreement.GENERATORS}


def run(env):
    for temp in TEMPS:
        outputs = sweep(env, temp)
        for generator, currents in outputs.items():
            slope = (currents[-1] - currents[0]) / (SUPPLIES[-1] - SUPPLIES[0])
            nominal = currents[SUPPLIES.index(NOMINAL)]
            print(f"note: {generator} at {temp:g} C: {nominal:.5f} uA into ISUM at {NOMINAL:g} V, "
                  f"end to end {slope / nominal * 100:+.3f} %/V")
            sensitivity = measure.supply_sensitivity_pct_per_v(SUPPLIES, currents, NOMINAL)
            print(f"{generator}_supply_pct_per_v = {sensitivity:.6g}")


if __name__ == "__main__":
    tb.main(run)
