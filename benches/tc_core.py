import ibias_tb as tb
import tc


def run(env):
    # the core's own netlist already holds ibias_core, so spice/ibias_core.spice is left out
    tc.measure_tc(env, load="diode", core_included=False)


if __name__ == "__main__":
    tb.main(run)
