import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "lin_post.py"
LOOPS_27 = "loop_ptat_ua = 0.1706\nloop_ctat_lin_ua = 0.2997\nloop_ctat_nl_ua = 0.1249\n"
FS_27 = "untrimmed_fs_27_ua = 1020.5\n"


def points(lsb, offset=0.0, bit_errors=None):
    alone = [lsb * 2 ** k for k in range(6)]
    for bit, error in (bit_errors or {}).items():
        alone[bit] += error * lsb
    return [offset] + [offset + current for current in alone] + [offset + sum(alone)]


LOOP_ROW = [0.1706e-6, 0.2997e-6, 0.1249e-6]


def loop_table(points=8):
    return np.column_stack([np.arange(points), np.tile(LOOP_ROW, (points, 1))])


def write(folder, low, high, log=LOOPS_27 + FS_27):
    for name, currents in (("low", low), ("high", high)):
        np.savetxt(folder / f"lin_{name}.txt", np.column_stack([np.arange(len(currents)), currents]))
        np.savetxt(folder / f"lin_loops_{name}.txt", loop_table())
    (folder / "run.log").write_text(log + "points = 8\n")
    (folder / "run.sp").write_text(".include /pdk/combined/continuous/parameters_res_nom.spice\n")


def run_post(folder, temp="27"):
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temp})


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_ideal_bits_read_as_linear(tmp_path):
    write(tmp_path, points(2e-6, 1e-9), points(16e-6, 1e-9))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lsb_low_ua"] == pytest.approx(2.0)
    assert values["lsb_high_ua"] == pytest.approx(16.0)
    assert values["dnl_high_lsb"] == pytest.approx(0, abs=1e-9)


def test_a_wide_msb_shows_as_dnl_at_midcode(tmp_path):
    # the MSB half an LSB wide: the step from code 31 to 32 is 1.5 LSB before the end-point fit
    high = points(16e-6, bit_errors={5: 0.5})
    write(tmp_path, points(2e-6), high)
    values = figures(run_post(tmp_path).stdout)
    lsb = (high[-1] - high[0]) / 63
    assert values["dnl_high_lsb"] == pytest.approx((16e-6 * 1.5) / lsb - 1, rel=1e-6)


def test_an_all_on_point_off_the_sum_fails(tmp_path):
    high = points(16e-6)
    high[-1] += 0.02 * 16e-6
    write(tmp_path, points(2e-6), high)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sum of its bits" in result.stderr


def test_an_untrimmed_full_scale_outside_the_budget_fails_either_way(tmp_path):
    write(tmp_path, points(2e-6), points(16e-6), LOOPS_27 + "untrimmed_fs_27_ua = 1290\n")
    assert "untrimmed budget" in run_post(tmp_path).stderr
    write(tmp_path, points(2e-6), points(16e-6), LOOPS_27 + "untrimmed_fs_27_ua = 840\n")
    assert "untrimmed budget" in run_post(tmp_path).stderr
    write(tmp_path, points(2e-6), points(16e-6), LOOPS_27 + "untrimmed_fs_27_ua = 1275\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["untrimmed_fs_27_err_pct"] == pytest.approx(100 * (1275 / 1008 - 1))


def test_a_dead_loop_fails(tmp_path):
    write(tmp_path, points(2e-6), points(16e-6), LOOPS_27.replace("0.2997", "0.0003") + FS_27)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "ctat_lin" in result.stderr


def test_a_missing_short_or_garbled_input_fails(tmp_path):
    write(tmp_path, points(2e-6), points(16e-6))
    (tmp_path / "lin_low.txt").unlink()
    assert run_post(tmp_path).returncode != 0
    write(tmp_path, points(2e-6)[:5], points(16e-6))
    assert run_post(tmp_path).returncode != 0
    write(tmp_path, points(2e-6), points(16e-6), LOOPS_27.replace("0.1249", "nan") + FS_27)
    assert run_post(tmp_path).returncode != 0
    write(tmp_path, points(2e-6), points(16e-6), LOOPS_27)
    assert run_post(tmp_path).returncode != 0
    write(tmp_path, points(2e-6), points(16e-6), "")
    assert run_post(tmp_path).returncode != 0


def test_a_loop_that_dies_at_a_later_point_fails(tmp_path):
    write(tmp_path, points(2e-6), points(16e-6))
    loops = loop_table()
    loops[5, 1] = 0.01e-6
    np.savetxt(tmp_path / "lin_loops_low.txt", loops)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "low range, point 5" in result.stderr and "ptat" in result.stderr


def test_a_missing_or_short_loop_table_fails(tmp_path):
    write(tmp_path, points(2e-6), points(16e-6))
    np.savetxt(tmp_path / "lin_loops_high.txt", loop_table(7))
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "lin_loops_high.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and "was not written" in result.stderr
