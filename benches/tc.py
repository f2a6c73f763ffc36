import numpy as np

import ibias_tb as tb
import measure

TEMPS = [-40.0 + 10.0 * k for k in range(15)] + [105.0]


def measure_tc(env, load="bias"):
    """Trim at 27 C, then the box TC of IREF over TEMPS with the body TC restored."""
    trim = tb.trim_core(env, load=load)
    restored = tb.core_points(env, TEMPS, env.vdd, trim, load=load)
    tb.check_alive(np.interp(27.0, TEMPS, restored), tb.IREF_TARGET, "tc at 27 C")
    for temp, current in zip(TEMPS, restored):
        print(f"note: {temp:g} C: IREF {current * 1e6:.5f} uA")
    print(f"trim_code = {trim}")
    print(f"tc_ppm = {measure.box_tc_ppm(TEMPS, restored):.6g}")

    if env.seed is None:
        unrestored = tb.core_points(env, TEMPS, env.vdd, trim, restore=False, load=load)
        print(f"tc_unrestored_ppm = {measure.box_tc_ppm(TEMPS, unrestored):.6g}")
    else:
        print("note: mismatch sample, the unrestored figure is printed on the nominal run only")


def run(env):
    measure_tc(env)


if __name__ == "__main__":
    tb.main(run)
