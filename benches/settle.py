from pathlib import Path

import numpy as np

import ibias_tb as tb
import measure
import spice

RAMP = 10e-6
RAMP_WINDOW = 1.5e-3
RANGE_START = 1.0e-3
RANGE_HOLD = 1.5e-3


def range_stimulus(trim):
    text = tb.supply(RAMP)
    text += "xdut VDD 0 IOUT D5 D4 D3 D2 D1 D0 RNG T4 T3 T2 T1 T0 ibias_top\n"
    text += "".join(tb.static_pin(source, f"D{5 - k}", True) for k, source in enumerate(tb.CODE_SOURCES))
    down, up = RANGE_START, RANGE_START + RANGE_HOLD
    text += (f"vrng vrng_s 0 pwl(0 {{vdd}} {down:.9g} {{vdd}} {down + tb.EDGE:.9g} 0 "
             f"{up:.9g} 0 {up + tb.EDGE:.9g} {{vdd}})\nRvrng vrng_s RNG {tb.PIN_OHMS:g}\n")
    text += tb.trim_pins(trim)
    return text + tb.sink() + tb.loop_replicas("xdut.xcore.") + tb.startup_nodeset("xdut.xcore.")


def transient(env, label, stimulus, stop, restore=True):
    data = "wave.txt"
    deck = [f"* settle: {label}", tb.header(env, env.temp, env.vdd, dc=False),
            tb.cells(env, env.temp, restore=restore), tb.includes(), stimulus, tb.TRANSIENT_OPTIONS,
            ".control", "save vsink#branch",
            f"tran 0.2u {stop:.9g} 0 1u", "let iout = -vsink#branch",
            f"wrdata {data} iout", "let points = length(iout)", 'echo "points = $&points"', ".endc", ".end"]
    folder = Path(env.folder) / label
    spice.run_deck(folder, "\n".join(deck), name=label, expect=("points",))
    table = np.loadtxt(folder / data)
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise tb.BenchError(f"{label}: waveform {folder / data} is empty or garbled")
    return table[:, 0], table[:, 1]


def ramp_time(env, trim, high, code, restore=True):
    """Settling after the supply ramp, against the trimmed target.

    Without the restored body TC the output follows another law, so the note run is held to
    its own operating point at this corner instead of the trimmed target.
    """
    label = f"ramp_{'high' if high else 'low'}_{code}{'' if restore else '_unrestored'}"
    t, y = transient(env, label, tb.top(code=code, high_range=high, trim=trim, ramp=RAMP),
                     RAMP_WINDOW, restore)
    if restore:
        target = measure.code_current(high, code, tb.LSB)
    else:
        target, = tb.top_points(env, env.temp, env.vdd, trim, [(high, code, tb.SINK_VOLTS)],
                                restore=False, label=f"{label}_point")
    return measure.settling_to_target(t, y, 0.0, target)


def run(env):
    trim = tb.trim(env)
    print(f"trim_code = {trim}")
    for high, code in ((True, 63), (False, 1)):
        seconds = ramp_time(env, trim, high, code)
        print(f"note: supply ramp, {'high' if high else 'low'} range code {code}: {seconds * 1e6:.1f} us")
        print(f"t_ramp_us = {seconds * 1e6:.6g}")
    print(f"t_ramp_unrestored_us = {ramp_time(env, trim, True, 63, restore=False) * 1e6:.6g}")

    t, y = transient(env, "range", range_stimulus(trim), RANGE_START + 2 * RANGE_HOLD)
    for name, start, high in (("high to low", RANGE_START, False),
                              ("low to high", RANGE_START + RANGE_HOLD, True)):
        window = measure.switch_window(t, y, start, RANGE_HOLD)
        target = measure.code_current(high, 63, tb.LSB)
        seconds = measure.settling_to_target(*window, start + tb.EDGE, target)
        print(f"note: range switch {name} at code 63: {seconds * 1e6:.1f} us")
        print(f"t_range_us = {seconds * 1e6:.6g}")


if __name__ == "__main__":
    tb.main(run)
