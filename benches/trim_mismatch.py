import fs
import ibias_tb as tb


def run(env):
    # printed before the trim, so a sample out of the trim's reach still leaves its figure
    untrimmed = tb.top_points(env, tb.TRIM_TEMP, tb.TRIM_VDD, tb.TRIM_CODE_MID, fs.POINTS[1:],
                              label="untrimmed")[0]
    fs.print_untrimmed(untrimmed)
    trim, low, high = fs.trimmed(env)
    print(f"trim_code = {trim}")
    for temp, fs_low, fs_high in zip(fs.TEMPS, low, high):
        print(f"note: {temp:g} C: low range {fs_low * 1e6:.5g} uA, high range {fs_high * 1e6:.5g} uA")
        print(f"fs_low_ua = {fs_low * 1e6:.6g}")
        print(f"fs_high_ua = {fs_high * 1e6:.6g}")


if __name__ == "__main__":
    tb.main(run)
