import ibias_tb as tb

TEMPS = (-40.0, 27.0, 105.0)
POINTS = [(False, 63, tb.SINK_VOLTS), (True, 63, tb.SINK_VOLTS)]


def untrimmed(env):
    current = tb.top_points(env, tb.TRIM_TEMP, tb.TRIM_VDD, tb.TRIM_CODE_MID, POINTS[1:], label="untrimmed")[0]
    tb.check_window(current, tb.FULL_SCALE["high"], tb.TRIM_REACH, "untrimmed full scale", "the trim's reach")
    return current


def print_untrimmed(current):
    print(f"untrimmed_fs_high_ua = {current * 1e6:.6g}")
    print(f"untrimmed_err_pct = {(current / tb.FULL_SCALE['high'] - 1) * 100:.6g}")


def trimmed(env):
    """Trim at 27 C, then both full scales at each of TEMPS."""
    trim = tb.trim(env)
    low, high = [], []
    for temp in TEMPS:
        fs_low, fs_high = tb.top_points(env, temp, env.vdd, trim, POINTS)
        low.append(fs_low)
        high.append(fs_high)
    tb.check_alive(high[1], tb.FULL_SCALE["high"], "fs at 27 C")
    return trim, low, high


def print_trimmed(trim, low, high):
    print(f"trim_code = {trim}")
    for temp, fs_low, fs_high in zip(TEMPS, low, high):
        print(f"note: {temp:g} C: low range {fs_low * 1e6:.5g} uA, high range {fs_high * 1e6:.5g} uA")
        print(f"fs_low_ua = {fs_low * 1e6:.6g}")
        print(f"fs_high_ua = {fs_high * 1e6:.6g}")


def run(env):
    if env.seed is not None:
        # a mismatch sample judges only the untrimmed spread
        print("note: mismatch sample, untrimmed figures only")
        print_untrimmed(untrimmed(env))
        return

    trim, low, high = trimmed(env)
    untrimmed_high = untrimmed(env)
    unrestored = [tb.top_points(env, temp, env.vdd, trim, POINTS, restore=False)
                  for temp in (TEMPS[0], TEMPS[2])]

    print_trimmed(trim, low, high)
    for temp, (fs_low, fs_high) in zip((TEMPS[0], TEMPS[2]), unrestored):
        print(f"fs_low_unrestored_ua = {fs_low * 1e6:.6g}")
        print(f"fs_high_unrestored_ua = {fs_high * 1e6:.6g}")
    print_untrimmed(untrimmed_high)


if __name__ == "__main__":
    tb.main(run)
