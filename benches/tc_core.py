import ibias_tb as tb
import tc


def run(env):
    tc.measure_tc(env, load="diode")


if __name__ == "__main__":
    tb.main(run)
