from pathlib import Path

import ibias_tb as tb
import measure
import spice

RAMP = 10e-6
POWER_UP = 1.0e-3
HOLD = 0.5e-3
WINDOW = 50e-6
CODES = (63, 32, 0)


def stimulus(trim):
    text = tb.supply(RAMP)
    text += "xdut VDD 0 IOUT D5 D4 D3 D2 D1 D0 RNG T4 T3 T2 T1 T0 ibias_top\n"
    ends = [POWER_UP + HOLD * k for k in range(len(CODES))]
    for k, source in enumerate(tb.CODE_SOURCES):
        bit = 5 - k
        points = []
        level = "{vdd}" if (CODES[0] >> bit) & 1 else "0"
        points.append(f"0 {level}")
        for end, code in zip(ends, CODES[1:]):
            new = "{vdd}" if (code >> bit) & 1 else "0"
            points += [f"{end:.9g} {level}", f"{end + tb.EDGE:.9g} {new}"]
            level = new
        text += f"{source} {source}_s 0 pwl({' '.join(points)})\nR{source} {source}_s D{bit} {tb.PIN_OHMS:g}\n"
    text += tb.static_pin("vrng", "RNG", True)
    text += tb.trim_pins(trim)
    return text + tb.sink() + tb.loop_replicas("xdut.xcore.") + tb.startup_nodeset("xdut.xcore."), ends


def run(env):
    trim = tb.trim(env)
    text, ends = stimulus(trim)
    lines = ["* iq: current drawn from VDD, high range", tb.header(env, env.temp, env.vdd, dc=False),
             tb.cells(env, env.temp), tb.includes(), text, tb.TRANSIENT_OPTIONS, ".control",
             "save vsup#branch vsink#branch vrep_ptat#branch vrep_ctat_lin#branch vrep_ctat_nl#branch",
             f"tran 0.5u {ends[-1]:.9g} 0 2u"]
    for k, end in enumerate(ends):
        lines += [f"meas tran supply{k} avg vsup#branch from={end - WINDOW:.9g} to={end:.9g}",
                  f"meas tran out{k} avg vsink#branch from={end - WINDOW:.9g} to={end:.9g}",
                  f"echo \"supply_a = $&supply{k}\"", f"let io = -out{k}", 'echo "iout = $&io"']
    for loop in tb.LOOPS:
        lines += [f"meas tran loop_{loop} avg vrep_{loop}#branch from={ends[0] - WINDOW:.9g} to={ends[0]:.9g}",
                  f"let loop_{loop}_ua = loop_{loop}*1e6", f"echo \"loop_{loop}_ua = $&loop_{loop}_ua\""]
    lines += [".endc", ".end"]
    figures = spice.run_deck(Path(env.folder) / "iq", "\n".join(lines), name="iq",
                             expect=("supply_a", "iout"))
    tb.check_loops(figures, env.temp, "iq")
    tb.check_alive(figures["iout"][0], tb.FULL_SCALE["high"], "iq at code 63")
    supplies = figures["supply_a"]
    if len(supplies) != len(CODES):
        raise tb.BenchError(f"iq printed {len(supplies)} supply currents, expected {len(CODES)}")
    print(f"trim_code = {trim}")
    for code, branch in zip(CODES, supplies):
        value = measure.supply_draw_ua(branch)
        print(f"note: high range code {code}: {value:.4g} uA from VDD")
        print(f"iq_ua = {value:.6g}")


if __name__ == "__main__":
    tb.main(run)
