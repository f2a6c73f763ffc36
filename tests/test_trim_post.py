import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_post(folder, currents=None, log="Note: Simulation executed from .control section\n"):
    if log is not None:
        (folder / "run.log").write_text(log)
    if currents is not None:
        np.savetxt(folder / "trim_codes.txt", np.column_stack([np.arange(len(currents)), currents]))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim_post.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_ideal_mirror(tmp_path):
    result = run_post(tmp_path, 4e-6 * (52 + np.arange(32)) / 68)
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert figures["span_down_pct"] == pytest.approx(1600 / 68, rel=1e-4)
    assert figures["span_up_pct"] == pytest.approx(1500 / 68, rel=1e-4)
    assert figures["step_max_pct"] == pytest.approx(100 / 68, rel=1e-4)


def test_a_dead_reference_fails(tmp_path):
    result = run_post(tmp_path, 0.4e-6 * (52 + np.arange(32)) / 68)
    assert result.returncode == 1 and "not alive" in result.stderr


def test_a_missing_or_short_file_fails(tmp_path):
    assert run_post(tmp_path).returncode == 1
    assert run_post(tmp_path, 4e-6 * np.ones(31)).returncode == 1


def test_a_warned_nodeset_or_missing_log_fails(tmp_path):
    ideal = 4e-6 * (52 + np.arange(32)) / 68
    warned = "Warning : Nodeset on non-existent node - xcore.xstartup.s, ignored\n"
    result = run_post(tmp_path, ideal, log=warned)
    assert result.returncode == 1 and "non-existent node" in result.stderr
    (tmp_path / "run.log").unlink()
    assert run_post(tmp_path, ideal, log=None).returncode == 1
