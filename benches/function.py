import sys
from pathlib import Path

import ibias_tb as tb
import measure
import spice

RAMP = 10e-6
POWER_UP = 1.0e-3
HOLD = 0.5e-3  # four VBN time constants at ss_cold, with margin
WINDOW = 20e-6

# (high range, code), probed in this order after power-up at high-range code 63
PROBES = ([(True, 63)] + [(True, 1 << k) for k in range(6)]
          + [(False, 63)] + [(False, 1 << k) for k in reversed(range(6))])


def schedule():
    """Start time and end time of each probe's hold, the first one including power-up."""
    times = []
    start = 0.0
    for index, _ in enumerate(PROBES):
        end = POWER_UP if index == 0 else start + HOLD
        times.append((start, end))
        start = end
    return times


def pwl_pin(name, pin, levels, times):
    points = [f"0 {levels[0]}"]
    for (start, _), previous, level in zip(times[1:], levels, levels[1:]):
        if level != previous:
            points.append(f"{start:.9g} {previous}")
            points.append(f"{start + tb.EDGE:.9g} {level}")
    return f"{name} {name}_s 0 pwl({' '.join(points)})\nR{name} {name}_s {pin} {tb.PIN_OHMS:g}\n"


def stimulus(trim):
    times = schedule()
    text = tb.supply(RAMP)
    text += "xdut VDD 0 IOUT D5 D4 D3 D2 D1 D0 RNG T4 T3 T2 T1 T0 ibias_top\n"
    for k, source in enumerate(tb.CODE_SOURCES):
        bit = 5 - k
        levels = ["{vdd}" if (code >> bit) & 1 else "0" for _, code in PROBES]
        text += pwl_pin(source, f"D{bit}", levels, times)
    text += pwl_pin("vrng", "RNG", ["{vdd}" if high else "0" for high, _ in PROBES], times)
    text += tb.trim_pins(trim)
    return text + tb.sink() + tb.loop_replicas("xdut.xcore.") + tb.startup_nodeset("xdut.xcore.")


def control(times):
    lines = [".control", "save vsink#branch vrep_ptat#branch vrep_ctat_lin#branch vrep_ctat_nl#branch",
             f"tran 0.5u {times[-1][1]:.9g} 0 2u", "let iout = -vsink#branch"]
    for index, (_, end) in enumerate(times):
        lines.append(f"meas tran probe{index} avg iout from={end - WINDOW:.9g} to={end:.9g}")
        lines.append(f"echo \"probe_ua = $&probe{index}\"")
    for loop in tb.LOOPS:
        lines.append(f"meas tran loop_{loop} avg vrep_{loop}#branch from={times[0][1] - WINDOW:.9g} "
                     f"to={times[0][1]:.9g}")
        lines.append(f"let loop_{loop}_ua = loop_{loop}*1e6")
        lines.append(f"echo \"loop_{loop}_ua = $&loop_{loop}_ua\"")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def dc_errors(env, trim, restore):
    """Code errors from operating points, for the unrestored note."""
    points = [(high, code, tb.SINK_VOLTS) for high, code in PROBES]
    currents = tb.top_points(env, env.temp, env.vdd, trim, points, restore=restore, label="function_op")
    return measure.code_errors_pct(PROBES, currents, tb.LSB).worst_pct


def run(env):
    trim = tb.trim(env)
    times = schedule()
    deck = ["* function: power-up, then every probed code", tb.header(env, env.temp, env.vdd, dc=False),
            tb.cells(env, env.temp), tb.includes(), stimulus(trim), tb.TRANSIENT_OPTIONS, control(times)]
    figures = spice.run_deck(Path(env.folder) / "function", "\n".join(deck), name="function",
                             expect=("probe_ua",))
    currents = figures["probe_ua"]
    if len(currents) != len(PROBES):
        raise tb.BenchError(f"function printed {len(currents)} probes, expected {len(PROBES)}")
    tb.check_loops(figures, env.temp, "function power-up")
    tb.check_alive(currents[0], tb.FULL_SCALE["high"], "function power-up")

    worst, errors = measure.code_errors_pct(PROBES, currents, tb.LSB)
    for (high, code), current, error in zip(PROBES, currents, errors):
        print(f"note: {'high' if high else 'low'} range code {code}: {current * 1e6:.5g} uA, "
              f"error {error:.3f}%")
    print(f"trim_code = {trim}")
    print(f"code_err_pct = {worst:.6g}")
    print(f"code_err_unrestored_pct = {dc_errors(env, trim, restore=False):.6g}")


if __name__ == "__main__":
    tb.main(run)
