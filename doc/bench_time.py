import argparse
import sys
from pathlib import Path

# Every command bench (record_cpu in benches/ibias_tb.py) and every plain deck
# (benches/ngspice_cpu.py) leaves its user and system seconds in its run folder.
CPU_FILE = "cpu_seconds"


class TimeError(Exception):
    pass


def run_seconds(folder):
    """User and system seconds of one run folder."""
    cpu = folder / CPU_FILE
    if not cpu.is_file():
        raise TimeError(f"{folder} holds no {CPU_FILE}")
    text = cpu.read_text().strip()
    try:
        seconds = float(text)
    except ValueError:
        raise TimeError(f"{cpu} is garbled: {text!r}") from None
    if not seconds >= 0:
        raise TimeError(f"{cpu} holds {text}, not a time")
    return seconds


def bench_times(spec):
    """{bench: (runs, seconds)} over the run folders spec/BENCH/RUN of one signoff run."""
    if not spec.is_dir():
        raise TimeError(f"{spec} is not a folder; run signoff first")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [folder for folder in bench.iterdir() if folder.is_dir()]
        if not runs:
            raise TimeError(f"{bench} holds no run folders")
        times[bench.name] = (len(runs), sum(run_seconds(folder) for folder in runs))
    if not times:
        raise TimeError(f"{spec} holds no bench folders")
    return times


def table(times):
    lines = ["| Bench | Runs | CPU seconds |", "|---|---|---|"]
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds:,.0f} |")
    total = sum(seconds for _, seconds in times.values())
    lines.append(f"| all | {sum(runs for runs, _ in times.values())} | {total:,.0f} |")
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
