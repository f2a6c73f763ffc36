import fs
import ibias_tb as tb


def run(env):
    # printed before the trim, so a sample out of the trim's reach still leaves its figure
    untrimmed = tb.top_points(env, tb.TRIM_TEMP, tb.TRIM_VDD, tb.TRIM_CODE_MID, fs.POINTS[1:],
                              label="untrimmed")[0]
    fs.print_untrimmed(untrimmed)
    fs.print_trimmed(*fs.trimmed(env))


if __name__ == "__main__":
    tb.main(run)
