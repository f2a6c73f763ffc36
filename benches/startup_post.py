import os
import re
import sys
from pathlib import Path

import numpy as np

import ibias_tb as tb

INTENDED = re.compile(r"^intended_(\w+)_ua\s*=\s*(\S+)", re.M)

RAMPS = ("10u", "1m")
SUPPLY_REACHED = 1.6199  # as the deck's t_supply
PROBE_DELAY = 100e-6
LOAD_START = 60e-6  # the release loads start to rise
KICK_ON_VOLTS = 0.2  # kick gate; an off kick sits within tens of millivolts of VSS
OVERSHOOT_PCT = 110
RELEASE_TOP_PCT = 80  # a kick may be on only while its loop is below this


def kick_gate(loop):
    return f"g{tb.LOOPS[loop]}"


def columns():
    return (["time", "v(vsup)"] + [f"vrep_{loop}#branch" for loop in tb.LOOPS]
            + [f"v(xcore.{kick_gate(loop)})" for loop in tb.LOOPS])


# WAVEFORMS

def read_waveforms(path):
    """The deck's wrdata table as one array per column, checked against the expected columns."""
    path = Path(path)
    if not path.is_file():
        raise tb.BenchError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != columns():
        raise tb.BenchError(f"{path} does not start with the columns {' '.join(columns())}")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise tb.BenchError(f"{path} holds a value that is not a number") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(columns()):
        raise tb.BenchError(f"{path} does not hold a table of {len(columns())} columns")
    if not np.all(np.isfinite(table)):
        raise tb.BenchError(f"{path} holds a NaN or an infinite value")
    if not np.all(np.diff(table[:, 0]) > 0):
        raise tb.BenchError(f"{path} has a time column that does not rise")
    return dict(zip(columns(), table.T))


def value_at(wave, name, when):
    time = wave["time"]
    if not time[0] <= when <= time[-1]:
        raise tb.BenchError(f"{name} is not simulated at {when * 1e6:.4g} us")
    return float(np.interp(when, time, wave[name]))


def first_rise(time, values, level, after=None):
    """Time at which values first rise through level, after a given time; None if they never do."""
    start = 0 if after is None else int(np.searchsorted(time, after))
    for k in range(max(start, 1), len(time)):
        if values[k - 1] < level <= values[k]:
            return float(time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1])
                         / (values[k] - values[k - 1]))
    return None


# FIGURES

def probe(wave, intended):
    """Each loop's percentage of its intended current and its kick gate, 100 us after VDD is up."""
    reached = first_rise(wave["time"], wave["v(vsup)"], SUPPLY_REACHED)
    if reached is None:
        raise tb.BenchError(f"the supply never reaches {SUPPLY_REACHED} V")
    when = reached + PROBE_DELAY
    return {loop: (100 * value_at(wave, f"vrep_{loop}#branch", when) / intended[loop],
                   value_at(wave, f"v(xcore.{kick_gate(loop)})", when))
            for loop in tb.LOOPS}


def release_points(wave, intended):
    """Loop percentage at which each kick comes back on as its load drags the loop down.

    A kick that is already on when the load starts, or never comes on, has no release point
    and is given as a reason instead.
    """
    points = {}
    for loop in tb.LOOPS:
        name = f"v(xcore.{kick_gate(loop)})"
        if value_at(wave, name, LOAD_START) >= KICK_ON_VOLTS:
            points[loop] = "its kick is already on when the load starts"
            continue
        when = first_rise(wave["time"], wave[name], KICK_ON_VOLTS, after=LOAD_START)
        if when is None:
            points[loop] = "its kick does not come back on under the load"
        else:
            points[loop] = 100 * value_at(wave, f"vrep_{loop}#branch", when) / intended[loop]
    return points


def probe_failures(probes):
    """A loop held high, or a kick still on once its loop is past its release window, fails.

    A kick on below the window belongs to a loop that is still starting, which start_pct
    reports. Stopping the bench there would turn the caught fault kick_cut into a crash.
    """
    failures = []
    for ramp, loops in probes.items():
        for loop, (pct, gate) in loops.items():
            if pct > OVERSHOOT_PCT:
                failures.append(f"{ramp} ramp: loop {loop} carries {pct:.4g}% of its intended current at its "
                                f"probe, above {OVERSHOOT_PCT}%")
            if gate >= KICK_ON_VOLTS and pct >= RELEASE_TOP_PCT:
                failures.append(f"{ramp} ramp: the {loop} kick is still on at its probe (gate at {gate:.3g} V) "
                                f"with its loop at {pct:.4g}%")
    return failures


def peak_pct(probes):
    return max(pct for loops in probes.values() for pct, _ in loops.values())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        log = (folder / "run.log").read_text()
        tb.set_res_corner((folder / "run.sp").read_text(), folder / "run.sp")
        found = {name: float(value) for name, value in INTENDED.findall(log)}
        if set(found) != set(tb.LOOPS):
            raise tb.BenchError(f"run.log holds intended currents for {sorted(found)}, "
                                f"not for every loop ({sorted(tb.LOOPS)})")
        tb.check_loops({f"loop_{name}_ua": [value] for name, value in found.items()}, temp,
                       "startup, intended operating point")
        intended = {loop: value * 1e-6 for loop, value in found.items()}
        probes = {ramp: probe(read_waveforms(folder / f"startup_{ramp}.txt"), intended) for ramp in RAMPS}
        releases = release_points(read_waveforms(folder / "startup_release.txt"), intended)
        failures = probe_failures(probes)
        if failures:
            raise tb.BenchError("; ".join(failures))
    except (KeyError, ValueError, OSError, tb.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"peak_pct = {peak_pct(probes):.6g}")
    for loop, pct in releases.items():
        if isinstance(pct, str):
            print(f"note: loop {loop} has no release point, because {pct}")
        else:
            print(f"release_pct_{loop} = {pct:.6g}")
    for ramp, loops in probes.items():
        for loop, (pct, gate) in loops.items():
            if gate >= KICK_ON_VOLTS:
                print(f"note: {ramp} ramp, the {loop} kick is on at its probe with its loop at {pct:.4g}%")


if __name__ == "__main__":
    main()
