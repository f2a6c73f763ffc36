import os
import sys
from pathlib import Path

import numpy as np

import ibias_tb as tb
import measure
import spice

CODES = 32


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "trim_codes.txt"
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
        loops, garbled = spice.parse_figures(spice.check_run_log(folder))
        if garbled:
            raise measure.MeasureError(f"run.log holds unreadable figures: {garbled}")
        tb.set_res_corner((folder / "run.sp").read_text(), folder / "run.sp")
        if not path.is_file():
            raise measure.MeasureError(f"{path} was not written")
        table = np.loadtxt(path, ndmin=2)
        if table.shape != (CODES, 2) or not np.allclose(table[:, 0], np.arange(CODES)):
            raise measure.MeasureError(f"{path} does not hold one current for each of codes 0 to 31")

        # The deck runs at the corner's temperature without the restored body TC, so each loop
        # is held to its own unrestored law and IREF is not held to the trimmed 4 uA.
        tb.check_loops(loops, temp, "trim, code 00000", restored=False)
        tb.check_loop_table(folder / "trim_loops.txt", temp, "trim, code", CODES, restored=False)
        figures = measure.trim_figures(table[:, 1])
    except (KeyError, measure.MeasureError, tb.BenchError, ValueError, OSError, spice.SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"iref_mid_ua = {figures.mid * 1e6:.6g}")
    print(f"span_down_pct = {figures.span_down_pct:.6g}")
    print(f"span_up_pct = {figures.span_up_pct:.6g}")
    print(f"step_max_pct = {figures.step_max_pct:.6g}")


if __name__ == "__main__":
    main()
