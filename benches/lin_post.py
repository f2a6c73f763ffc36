import os
import sys
from pathlib import Path

import numpy as np

import ibias_tb as tb
import measure
import spice

BITS = 6
POINTS = BITS + 2
CHECK_LSB = 0.01


def read(path):
    """Output currents at the all-off point, each bit alone (LSB first) and the all-on point."""
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (POINTS, 2) or not np.allclose(table[:, 0], np.arange(POINTS)):
        raise measure.MeasureError(f"{path} does not hold one current for each of steps 0 to {POINTS - 1}")
    return table[:, 1]


def check_untrimmed(figures):
    """The untrimmed high-range full scale at 27 C must lie inside the untrimmed budget.

    The sweeps run at the corner's temperature without the restored body TC, so their LSB
    follows another law; the budget is held at 27 C, where restoring changes little.
    """
    current = tb.figure(figures, "untrimmed_fs_27_ua") * 1e-6
    return tb.check_window(current, tb.FULL_SCALE["high"], tb.UNTRIMMED_BUDGET, "untrimmed full scale at 27 C",
                           "the untrimmed budget")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        figures, garbled = spice.parse_figures(spice.check_run_log(folder))
        tb.set_res_corner((folder / "run.sp").read_text(), folder / "run.sp")
        if garbled:
            raise measure.MeasureError(f"run.log holds unreadable figures: {garbled}")
        tb.check_loops(figures, temp, "lin, every bit off", restored=False)
        for name in ("low", "high"):
            tb.check_loop_table(folder / f"lin_loops_{name}.txt", temp, f"lin, {name} range", POINTS,
                                restored=False)
        print(f"untrimmed_fs_27_err_pct = {100 * check_untrimmed(figures):.6g}")
        for name in ("low", "high"):
            built = measure.superpose(read(folder / f"lin_{name}.txt"), BITS)
            if abs(built.check_lsb) > CHECK_LSB:
                raise measure.MeasureError(f"{name} range: the all-on point differs from the sum of its "
                                           f"bits by {built.check_lsb:.4g} LSB (limit {CHECK_LSB:g})")
            result = measure.dnl_inl(built.currents)
            print(f"lsb_{name}_ua = {result.lsb * 1e6:.6g}")
            print(f"sum_check_{name}_lsb = {built.check_lsb:.6g}")
            print(f"dnl_{name}_lsb = {result.dnl_max:.6g}")
            print(f"inl_{name}_lsb = {result.inl_max:.6g}")
    except (KeyError, OSError, ValueError, tb.BenchError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
