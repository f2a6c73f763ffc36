import io
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import EngFormatter, FixedLocator, FuncFormatter, NullFormatter
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import curves
import ibias_tb as tb
import measure

CORNERS = ("tt", "ss_cold", "ff_hot")
TYPICAL = "tt"
RUNS = "build/curves"
COMMANDS = (f"signoff sim benches/records.toml curves --corner {','.join(CORNERS)} --samples 0 -j 2 --out {RUNS}",
            f"python3 doc/plot_curves.py {RUNS} doc")
COMPLIANCE = (0.5, 1.6)  # sink volts
SETTLE_BAND = 0.01
WIDTH = 6.0  # inches, 600 px at DPI
DPI = 100
PALETTE = 64  # colours of a saved PNG
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOOP_COLOURS = {"ptat": "tab:purple", "ctat_lin": "tab:orange", "ctat_nl": "tab:brown"}
RANGES = ("low", "high")
WRAP = 96  # characters a line of curves.md
POWER_UP_START = 0.1  # us, left end of the log time axis
REPLICA_SPAN = (1e-3, 20.0)  # uA, the log axis of the loop replicas
NOISE_TICKS = (10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000)  # pA/rtHz
LINEARITY_SCALE = 1e6  # plotted in millionths of an LSB
PLAIN = FuncFormatter(lambda value, _: f"{value:g}")

PLOTS = {
    "iref": "iref_vs_temperature.png",
    "sink": "full_scale_vs_sink.png",
    "supply": "full_scale_vs_supply.png",
    "linearity": "dnl_inl.png",
    "noise": "noise_spectrum.png",
    "power_up": "power_up.png",
}

plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8})


class CurveError(RuntimeError):
    pass


# FIGURES

def run_folder(root, corner):
    return Path(root) / "spec" / "curves" / corner


def read_runs(root):
    runs = {}
    for corner in CORNERS:
        conditions, tables = curves.read_run(run_folder(root, corner))
        if conditions["corner"] != corner:
            raise CurveError(f"{run_folder(root, corner)} holds the run of {conditions['corner']}, not {corner}")
        runs[corner] = (conditions, tables)
    return runs


def iref_figures(tables):
    """Lowest and highest IREF, and its box TC."""
    iref = tables["iref"]
    return iref["iref_ua"].min(), iref["iref_ua"].max(), measure.box_tc_ppm(iref["temp_c"], iref["iref_ua"])


def sink_figures(tables, compliance=COMPLIANCE):
    """Per range, the worst departure inside the compliance window and the departure at the
    lowest sink, both in % of the full scale at the nominal sink."""
    sink = tables["sink"]
    inside = (sink["sink_v"] >= compliance[0] - 1e-9) & (sink["sink_v"] <= compliance[1] + 1e-9)
    lowest = np.argmin(sink["sink_v"])
    found = {}
    for name in RANGES:
        current = sink[f"fs_{name}_ua"]
        nominal = current[np.isclose(sink["sink_v"], tb.SINK_VOLTS)][0]
        found[name] = (np.max(np.abs(current[inside] / nominal - 1)) * 100, (current[lowest] / nominal - 1) * 100)
    return found


def supply_change(tables):
    """Per range, the full scale at each supply in % of the one at 1.8 V."""
    supply = tables["supply"]
    middle = np.isclose(supply["vdd_v"], tb.TRIM_VDD)
    return {name: (supply[f"fs_{name}_ua"] / supply[f"fs_{name}_ua"][middle][0] - 1) * 100 for name in RANGES}


def linearity(tables):
    bits = tables["bits"]
    return {name: measure.dnl_inl(curves.code_currents(bits[f"{name}_ua"])) for name in RANGES}


def noise_at(tables, frequency=curves.NOISE_SPOT):
    spectrum = tables["noise"]
    match = np.isclose(spectrum["frequency_hz"], frequency, rtol=1e-6)
    if np.count_nonzero(match) != 1:
        raise CurveError(f"the noise spectrum has no single point at {frequency:g} Hz")
    return float(spectrum["noise_pa_rthz"][match][0])


def power_up_time(tables):
    """Microseconds from the start of the ramp until IOUT stays within 1% of its end value."""
    wave = tables["power_up"]
    try:
        return measure.settling_time(wave["time_us"], wave["iout_ua"], 0.0, tol=SETTLE_BAND)
    except measure.MeasureError as error:
        raise CurveError(f"power-up: {error}") from None


# PLOTS

def new_figure(height, rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=(WIDTH, height), dpi=DPI, squeeze=False, **options)
    return figure, axes.ravel()


def save(figure, path, layout=None):
    """Write the figure as a PNG of few colours, a third the size of the full-colour one."""
    figure.tight_layout(rect=layout)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    image.save(path, format="PNG", optimize=True)


def corner_label(conditions):
    return f"{conditions['corner']}, {conditions['temp_c']:g} °C, {conditions['vdd_v']:g} V"


def plot_iref(runs, path):
    figure, (axis,) = new_figure(4.0)
    for corner, (conditions, tables) in runs.items():
        *_, tc = iref_figures(tables)
        axis.plot(tables["iref"]["temp_c"], tables["iref"]["iref_ua"], marker="o", markersize=3,
                  color=COLOURS[corner], label=f"{corner}, {conditions['vdd_v']:g} V, trim {conditions['trim_code']}, "
                                               f"{tc:.0f} ppm/°C")
    axis.axvline(tb.TRIM_TEMP, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("temperature (°C)")
    axis.set_ylabel("IREF (µA)")
    axis.set_title("IREF after the trim at 27 °C, extracted core")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, path)


def plot_sink(runs, path):
    figure, axes = new_figure(3.4, 1, 2)
    for axis, name in zip(axes, RANGES):
        for corner, (conditions, tables) in runs.items():
            sink = tables["sink"]
            axis.plot(sink["sink_v"], sink[f"fs_{name}_ua"], marker="o", markersize=3, color=COLOURS[corner],
                      label=corner_label(conditions))
        axis.axvspan(*COMPLIANCE, color="0.92", zorder=0)
        axis.set_xlabel("IOUT voltage (V)")
        axis.set_ylabel("full scale (µA)")
        axis.set_title(f"{name} range, code 63")
        axis.grid(alpha=0.3)
    axes[1].legend(loc="lower right", fontsize=7)
    figure.suptitle("Full scale against IOUT voltage (compliance shaded), extracted core", fontsize=9)
    save(figure, path)


def plot_supply(runs, path):
    figure, axes = new_figure(3.4, 1, 2, sharey=True)
    for axis, name in zip(axes, RANGES):
        for corner, (conditions, tables) in runs.items():
            supply = tables["supply"]
            middle = supply[f"fs_{name}_ua"][np.isclose(supply["vdd_v"], tb.TRIM_VDD)][0]
            axis.plot(supply["vdd_v"], supply_change(tables)[name], marker="o", color=COLOURS[corner],
                      label=f"{corner}, {conditions['temp_c']:g} °C: {middle:.1f} µA")
        axis.set_xlabel("VDD (V)")
        axis.set_xticks(curves.SUPPLIES)
        axis.set_title(f"{name} range, code 63, IOUT at {tb.SINK_VOLTS:g} V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, title="full scale at 1.8 V", title_fontsize=7)
    axes[0].set_ylabel("change from 1.8 V (%)")
    figure.suptitle("Full scale against supply, extracted core", fontsize=9)
    save(figure, path)


def plot_linearity(runs, path):
    figure, axes = new_figure(5.0, 2, 2, sharex=True)
    for column, name in enumerate(RANGES):
        dnl, inl = axes[column], axes[2 + column]
        for corner, (conditions, tables) in runs.items():
            result = linearity(tables)[name]
            codes = np.arange(len(result.inl))
            dnl.step(codes[1:], result.dnl * LINEARITY_SCALE, where="mid", color=COLOURS[corner],
                     label=corner_label(conditions))
            inl.plot(codes, result.inl * LINEARITY_SCALE, color=COLOURS[corner])
        dnl.set_title(f"{name} range, LSB {tb.LSB[name] * 1e6:g} µA")
        dnl.set_ylabel("DNL (10⁻⁶ LSB)")
        inl.set_ylabel("INL (10⁻⁶ LSB)")
        inl.set_xlabel("code")
        for axis in (dnl, inl):
            axis.set_xticks(range(0, 65, 16))
            axis.grid(alpha=0.3)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=3, fontsize=7)
    figure.suptitle("DNL and INL from the bit currents, nominal devices, extracted core", fontsize=9)
    save(figure, path, layout=(0, 0.05, 1, 1))


def plot_noise(runs, path):
    figure, (axis,) = new_figure(4.0)
    for corner, (conditions, tables) in runs.items():
        spectrum = tables["noise"]
        axis.loglog(spectrum["frequency_hz"], spectrum["noise_pa_rthz"], color=COLOURS[corner],
                    label=f"{corner_label(conditions)}: {noise_at(tables):.1f} pA/√Hz at 100 kHz")
    axis.axvline(curves.NOISE_SPOT, color="0.6", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency")
    axis.set_ylabel("IOUT noise (pA/√Hz)")
    axis.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axis.yaxis.set_major_locator(FixedLocator(NOISE_TICKS))
    axis.yaxis.set_major_formatter(PLAIN)
    axis.yaxis.set_minor_formatter(NullFormatter())
    axis.set_title("Output current noise, high range code 63, extracted core")
    axis.grid(alpha=0.3, which="both")
    axis.legend()
    save(figure, path)


def plot_power_up(runs, path):
    figure, axes = new_figure(6.0, 3, 1, sharex=True)
    for corner, (conditions, tables) in runs.items():
        wave = tables["power_up"]
        label = f"{corner_label(conditions)}, {power_up_time(tables):.0f} µs to 1%"
        axes[0].plot(wave["time_us"], wave["vdd_v"], color=COLOURS[corner], label=corner_label(conditions))
        axes[1].plot(wave["time_us"], wave["iout_ua"] / 1e3, color=COLOURS[corner], label=label)
    conditions, tables = runs[TYPICAL]
    wave = tables["power_up"]
    for loop, colour in LOOP_COLOURS.items():
        axes[2].plot(wave["time_us"], wave[f"loop_{loop}_ua"], color=colour, label=f"{loop} loop, {TYPICAL}")
    # the replicas run backwards until VDD passes their 0.6 V drains, which the log axis leaves out
    axes[2].set_yscale("log")
    axes[2].set_ylim(*REPLICA_SPAN)
    axes[2].yaxis.set_major_formatter(PLAIN)
    axes[0].set_ylabel("VDD (V)")
    axes[1].set_ylabel("IOUT (mA)")
    axes[2].set_ylabel("replica current (µA)")
    axes[2].set_xlabel("time from the start of the supply ramp (µs)")
    for axis in axes:
        axis.set_xscale("log")
        axis.set_xlim(POWER_UP_START, wave["time_us"].max())
        axis.xaxis.set_major_formatter(PLAIN)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=7, loc="upper left")
    axes[0].set_title("Power-up, high range code 63, IOUT at 0.9 V, extracted core")
    save(figure, path)


# RECORD

def revision():
    """The commit that the runs were made on, and whether the tree held uncommitted changes."""
    generated = {f"doc/{name}" for name in (*PLOTS.values(), "curves.md")}
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "a working tree outside git"
    edited = [line[3:] for line in status.splitlines() if line[3:] not in generated]
    return f"commit {commit}" + (", with uncommitted changes" if edited else "")


DESIGN = ("The curves below are simulated on Magic's extraction of the reference core, with the DAC bias and "
          "array from their schematic netlists. The res_xhigh_po body TC is restored at each temperature, and its "
          "body noise in the noise run. Every device is nominal, and no mismatch sample was run. This file and "
          "its six plots are generated by `make curves` on {revision}, which runs")
TRIM = ("Each corner is first trimmed by the datasheet's search (27 C, 1.8 V, RNG high, code 63, IOUT at 0.9 V), "
        "and every curve uses the code found there. A curve holds the corner's temperature and supply unless it "
        "sweeps one of them.")


SECTIONS = [
    ("iref", "IREF against temperature", "iref",
     "IREF is read at the core's output into the DAC bias, from -40 to 105 C in 10 C steps, at the "
     "corner's supply, each temperature from a fresh operating point."),
    ("sink", "Full scale against IOUT voltage", "sink",
     "Both ranges at code 63 and the corner's own supply, IOUT held at each voltage through 10 ohm. "
     "The compliance window (0.5 to 1.6 V) is shaded."),
    ("supply", "Full scale against supply", "supply",
     "Both ranges at code 63 with IOUT at 0.9 V, at 1.62, 1.8 and 1.98 V, shown as the change from "
     "the full scale at 1.8 V."),
    ("linearity", "DNL and INL", "bits",
     "Every code is built from the all-off point, each bit alone and the all-on point at 0.9 V, as "
     "the lin bench builds them, and the all-on point must agree with the sum of its bits within "
     "0.01 LSB. With nominal devices the curves show only systematic error. The signed-off "
     "linearity is the worst of 20 mismatch samples (README)."),
    ("noise", "Output noise", "noise",
     "Noise of the sunk current at high range code 63, from 1 kHz to 10 MHz with 10 points a decade."),
    ("power_up", "Power-up", "power_up",
     "VDD ramps from 0 in 10 us through 1 ohm with the high range at code 63 and IOUT at 0.9 V. "
     "Each loop's replica is a 4/4 pfet unit on its kick node with its drain held at 0.6 V, so it "
     "carries a reverse current until VDD passes 0.6 V. The loops are shown at tt. The settling "
     "time is read against the end of the 1.5 ms window."),
]


def figures_table(runs):
    lines = ["| Figure | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]

    def row(label, values):
        lines.append(f"| {label} | " + " | ".join(values) + " |")

    iref = {corner: iref_figures(tables) for corner, (_, tables) in runs.items()}
    row("IREF from -40 to 105 C (uA)", [f"{low:.3f} to {high:.3f}" for low, high, _ in iref.values()])
    row("box TC of IREF (ppm/C)", [f"{tc:.1f}" for *_, tc in iref.values()])
    for name in RANGES:
        row(f"{name} range full scale, IOUT at 0.9 V (uA)",
            [f"{tables['sink'][f'fs_{name}_ua'][np.isclose(tables['sink']['sink_v'], tb.SINK_VOLTS)][0]:.2f}"
             for _, tables in runs.values()])
    sinks = {corner: sink_figures(tables) for corner, (_, tables) in runs.items()}
    for name in RANGES:
        row(f"{name} range, worst departure from 0.5 to 1.6 V (%)", [f"{sinks[c][name][0]:.3f}" for c in runs])
        row(f"{name} range at {min(curves.SINKS):g} V (%)", [f"{sinks[c][name][1]:+.2f}" for c in runs])
    for name in RANGES:
        row(f"{name} range, 1.62 V and 1.98 V against 1.8 V (%)",
            [", ".join(f"{value:+.3f}" for value in supply_change(tables)[name][[0, -1]])
             for _, tables in runs.values()])
    for name in RANGES:
        row(f"{name} range, DNL and INL (LSB)",
            [f"{result.dnl_max:.2g}, {result.inl_max:.2g}"
             for result in (linearity(tables)[name] for _, tables in runs.values())])
    row("noise at 100 kHz (pA/rtHz)", [f"{noise_at(tables):.1f}" for _, tables in runs.values()])
    row("power-up, IOUT within 1% of its end value (us)", [f"{power_up_time(tables):.0f}" for _, tables in runs.values()])
    return lines


def record(runs, revision_text):
    lines = ["# Datasheet curves", "", *textwrap.wrap(DESIGN.format(revision=revision_text), WRAP), "",
             "```", *COMMANDS, "```", "", *textwrap.wrap(TRIM, WRAP), "",
             "| Corner | Process | Resistors | Temperature | Supply | Trim code |", "|---|---|---|---|---|---|"]
    for corner, (conditions, _) in runs.items():
        lines.append(f"| {corner} | {conditions['process']} | {conditions['resistors']} | {conditions['temp_c']:g} C | "
                     f"{conditions['vdd_v']:g} V | {conditions['trim_code']} |")
    folders = ", ".join(f"`{run_folder(RUNS, corner).as_posix()}/`" for corner in runs)
    lines += ["", *textwrap.wrap(f"The bench (`benches/curves.py`) leaves one table for each plot in each corner's "
                                 f"run folder ({folders}).", WRAP), "", "| Plot | Table |", "|---|---|"]
    lines += [f"| `{PLOTS[plot]}` | `{curves.TABLES[table][0]}` |" for plot, _, table, _ in SECTIONS]
    for plot, title, _, text in SECTIONS:
        lines += ["", f"## {title}", "", f"![{title}]({PLOTS[plot]})", "", *textwrap.wrap(text, WRAP)]
    lines += ["", "## Figures read from the tables", "", *figures_table(runs)]
    return "\n".join(lines) + "\n"


def main(root, out, revision_text=None):
    runs = read_runs(root)
    text = record(runs, revision_text or revision())
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    plot_iref(runs, out / PLOTS["iref"])
    plot_sink(runs, out / PLOTS["sink"])
    plot_supply(runs, out / PLOTS["supply"])
    plot_linearity(runs, out / PLOTS["linearity"])
    plot_noise(runs, out / PLOTS["noise"])
    plot_power_up(runs, out / PLOTS["power_up"])
    (out / "curves.md").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: doc/plot_curves.py RUN_FOLDER OUT_FOLDER")
    try:
        main(sys.argv[1], sys.argv[2])
    except (CurveError, tb.BenchError, measure.MeasureError) as error:
        sys.exit(f"error: {error}")
