import argparse
import sys
from pathlib import Path


class TimeError(Exception):
    pass


def folder_seconds(folder):
    """Span from the oldest to the newest modification time of the files in one run folder.

    signoff gives every run its own folder and runs each on one thread, so the span stands for
    the run's CPU time. It overstates it a little where runs shared a core.
    """
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise TimeError(f"{folder} holds {len(times)} files, too few to time")
    return max(times) - min(times)


def bench_times(spec):
    """{bench: (runs, seconds)} over the run folders spec/BENCH/RUN of one signoff run."""
    if not spec.is_dir():
        raise TimeError(f"{spec} is not a folder; run signoff first")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [folder for folder in bench.iterdir() if folder.is_dir()]
        if not runs:
            raise TimeError(f"{bench} holds no run folders")
        times[bench.name] = (len(runs), sum(folder_seconds(folder) for folder in runs))
    if not times:
        raise TimeError(f"{spec} holds no bench folders")
    return times


def table(times):
    lines = ["| Bench | Runs | Seconds |", "|---|---|---|"]
    for bench, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {seconds:,.0f} |")
    total = sum(seconds for _, seconds in times.values())
    lines.append(f"| all | {sum(runs for runs, _ in times.values())} | {total:,.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Seconds of each bench of a signoff run, from its run folders.")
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
