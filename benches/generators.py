import argparse
import os
import statistics
import sys
from pathlib import Path

import spice
import xhigh

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ibias_ptat", "ibias_ctat_lin", "ibias_ctat_nl", "ibias_startup", "ibias_trim", "ibias_dac_bias")
GENERATORS = (("ptat", "ibias_ptat", "KP", "SP"), ("ctat_lin", "ibias_ctat_lin", "KL", "SL"),
              ("ctat_nl", "ibias_ctat_nl", "KN", "SN"))
PASSIVES = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}
SUPPLIES = (1.62, 1.8, 1.98)
TRIM_CODE = 16
LIMIT_PCT_PER_V = 1.5


def models(process, temp, seed):
    """The kit header, or for a mismatch sample the kit's own mismatch section with a fixed seed."""
    if seed is None:
        return spice.kit_header(process, temp, SUPPLIES[1], PASSIVES[process], PASSIVES[process])
    library = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {library} {process}_mm\n.option seed={seed}\n.temp {temp:g}\n.param vdd={SUPPLIES[1]:g}\n"


def deck(process, temp, netlists, seed=None, supplies=SUPPLIES):
    """The core opened at ISUM: each generator feeds the trim through its own 0 V ammeter."""
    text = "".join((netlists / f"{cell}.spice").read_text() for cell in CELLS)
    lines = ["* generator supply sweep", models(process, temp, seed),
             xhigh.restore_tc(text, temp), "Vsup VDD 0 dc {vdd}"]
    for name, cell, kick, sense in GENERATORS:
        lines += [f"x{name} VDD 0 out_{name} {kick} {sense} {cell}", f"Vout_{name} out_{name} ISUM 0"]
    lines += ["xstartup VDD 0 KP KL KN SP SL SN ibias_startup",
              "xtrim VDD 0 ISUM IREF T4 T3 T2 T1 T0 ibias_trim",
              "xbias VDD 0 IREF VBN VBC ibias_dac_bias"]
    lines += [f"Vt{4 - k} T{4 - k} 0 dc {SUPPLIES[1] if (TRIM_CODE >> (4 - k)) & 1 else 0}" for k in range(5)]
    lines += [".nodeset v(xstartup.s)=0", ".control"]
    for index, vdd in enumerate(supplies):
        lines += [f"alter vsup dc = {vdd}", "op"]
        for name, *_ in GENERATORS:
            lines += [f"let {name}_{index} = i(vout_{name})*1e6", f'echo "{name}_{index} = $&{name}_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spread(process, netlists, samples):
    """sigma/mean of each generator's own output over fixed-seed mismatch samples at 27 C and 1.8 V."""
    values = {name: [] for name, *_ in GENERATORS}
    for seed in range(1, samples + 1):
        folder = ROOT / "build" / "generators" / f"{process}_sample_{seed}"
        figures = spice.run_deck(folder, deck(process, 27.0, netlists, seed, SUPPLIES[1:2]), name="sample",
                                 expect=tuple(f"{name}_0" for name, *_ in GENERATORS))
        for name in values:
            current = figures[f"{name}_0"][-1]
            if not current > 0:
                raise spice.SpiceError(f"{name} sources {current:.4g} uA in sample {seed}; it is not alive")
            values[name].append(current)
    return {name: statistics.stdev(sample) / statistics.mean(sample) * 100 for name, sample in values.items()}


def sweep(process, temp, netlists, folder):
    folder.mkdir(parents=True, exist_ok=True)
    figures = spice.run_deck(folder, deck(process, temp, netlists), name="generators",
                             expect=tuple(f"{name}_{k}" for name, *_ in GENERATORS for k in range(3)))
    rows = {}
    for name, *_ in GENERATORS:
        low, mid, high = (figures[f"{name}_{k}"][-1] for k in range(3))
        if not mid > 0:
            raise spice.SpiceError(f"{name} sources {mid:.4g} uA into ISUM at {process}, {temp:g} C; it is not alive")
        rows[name] = (mid, (high - low) / mid / (SUPPLIES[-1] - SUPPLIES[0]) * 100)
    return rows


def main():
    parser = argparse.ArgumentParser(description="supply sensitivity or mismatch of each generator's own output")
    parser.add_argument("--process", default="tt", choices=sorted(PASSIVES))
    parser.add_argument("--temps", default="-40,105")
    parser.add_argument("--netlists", default=str(ROOT / "build"))
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples instead of the sweep")
    arguments = parser.parse_args()

    if arguments.samples:
        print("| Generator | sigma/mean of its own output (%) |")
        print("|---|---|")
        for name, value in spread(arguments.process, Path(arguments.netlists), arguments.samples).items():
            print(f"| {name} | {value:.2f} |")
        return 0

    worst = 0.0
    print("| Generator | Corner | Output at 1.8 V (uA) | Supply sensitivity (%/V) |")
    print("|---|---|---|---|")
    for temp in map(float, arguments.temps.split(",")):
        folder = ROOT / "build" / "generators" / f"{arguments.process}_{temp:g}"
        rows = sweep(arguments.process, temp, Path(arguments.netlists), folder)
        for name, (current, slope) in rows.items():
            print(f"| {name} | {arguments.process}, {temp:g} C | {current:.4f} | {slope:+.2f} |")
            worst = max(worst, abs(slope))
    print(f"worst_pct_per_v = {worst:.4g}")
    return 0 if worst <= LIMIT_PCT_PER_V else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, xhigh.XhighError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
