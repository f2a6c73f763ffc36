import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "lin_sweep_post.py"


def write_sweep(folder, name, currents_by_code):
    steps = np.arange(64)
    codes = steps ^ (steps >> 1)
    table = np.column_stack([steps, np.asarray(currents_by_code)[codes]])
    np.savetxt(folder / f"lin_{name}.txt", table)


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


def test_ideal_dac_in_gray_order_reads_as_linear(tmp_path):
    write_sweep(tmp_path, "low", 2e-6 * np.arange(64))
    write_sweep(tmp_path, "high", 16e-6 * np.arange(64))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lsb_low_ua"] == pytest.approx(2.0)
    assert values["lsb_high_ua"] == pytest.approx(16.0)
    assert values["dnl_high_lsb"] == pytest.approx(0, abs=1e-9)


def test_a_wide_code_shows_as_dnl_in_code_order(tmp_path):
    # the step into code 32 is half an LSB wide; read in sweep order it would land at step 48
    currents = 16e-6 * np.arange(64)
    currents[32:] += 8e-6
    lsb = (currents[63] - currents[0]) / 63
    write_sweep(tmp_path, "low", 2e-6 * np.arange(64))
    write_sweep(tmp_path, "high", currents)
    values = figures(run_post(tmp_path).stdout)
    assert values["dnl_high_lsb"] == pytest.approx((24e-6 / lsb) - 1, rel=1e-6)


def test_a_dead_range_fails(tmp_path):
    write_sweep(tmp_path, "low", np.zeros(64))
    write_sweep(tmp_path, "high", 16e-6 * np.arange(64))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not alive" in result.stderr or "LSB" in result.stderr


def test_a_missing_or_short_sweep_fails(tmp_path):
    write_sweep(tmp_path, "high", 16e-6 * np.arange(64))
    assert run_post(tmp_path).returncode != 0
    np.savetxt(tmp_path / "lin_low.txt", np.column_stack([np.arange(10), np.arange(10)]))
    assert run_post(tmp_path).returncode != 0
