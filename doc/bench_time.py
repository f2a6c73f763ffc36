import argparse
import re
import sys
from pathlib import Path

CPU_FILE = "cpu_seconds"  # written by every command bench (benches/ibias_tb.py, record_cpu)
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


class TimeError(Exception):
    pass


def run_seconds(folder):
    """CPU seconds of one run folder, and how they were measured.

    A command bench writes the user and system seconds of itself and its ngspice runs. A plain
    deck prints ngspice's own clock of its analyses (rusage time), which leaves out reading the
    netlist and the models.
    """
    cpu = folder / CPU_FILE
    if cpu.is_file():
        text = cpu.read_text().strip()
        try:
            return float(text), "user+sys"
        except ValueError:
            raise TimeError(f"{cpu} is garbled: {text!r}") from None
    log = folder / "run.log"
    if log.is_file():
        found = ANALYSIS_TIME.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise TimeError(f"{log} prints its analysis time {len(found)} times, not once")
        try:
            return float(found[0]), "analysis"
        except ValueError:
            raise TimeError(f"{log} has a garbled analysis time: {found[0]!r}") from None
    raise TimeError(f"{folder} holds neither {CPU_FILE} nor run.log")


def bench_times(spec):
    """{bench: (runs, seconds, kinds)} over the run folders spec/BENCH/RUN of one signoff run."""
    if not spec.is_dir():
        raise TimeError(f"{spec} is not a folder; run signoff first")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [folder for folder in bench.iterdir() if folder.is_dir()]
        if not runs:
            raise TimeError(f"{bench} holds no run folders")
        measured = [run_seconds(folder) for folder in runs]
        times[bench.name] = (len(runs), sum(seconds for seconds, _ in measured),
                             "+".join(sorted({kind for _, kind in measured})))
    if not times:
        raise TimeError(f"{spec} holds no bench folders")
    return times


def table(times):
    lines = ["| Bench | Runs | CPU seconds | Measured as |", "|---|---|---|---|"]
    for bench, (runs, seconds, kind) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds:,.0f} | {kind} |")
    total = sum(seconds for _, seconds, _ in times.values())
    lines.append(f"| all | {sum(runs for runs, _, _ in times.values())} | {total:,.0f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="CPU seconds of each bench of a signoff run, from its run folders.")
    parser.add_argument("spec", type=Path, nargs="+", help="a spec folder, as build/signoff/ibias/spec")
    args = parser.parse_args()
    try:
        for spec in args.spec:
            print(f"{spec}\n\n{table(bench_times(spec))}\n")
    except (TimeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
