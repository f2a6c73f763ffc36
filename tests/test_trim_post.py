import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
TC1_HIGH_PO, TC2_HIGH_PO = 0.514e-3, 1.22e-6  # res_high_po, from the kit's model card


# loop replica currents at their unrestored laws, tt, 27 C, nominal resistors
LOOPS_ALIVE = "loop_ptat_ua = 0.1706\nloop_ctat_lin_ua = 0.2997\nloop_ctat_nl_ua = 0.1249\n"
LOG = "Note: Simulation executed from .control section\n" + LOOPS_ALIVE


def loop_table(log, codes=32):
    """Every code's loop replica currents in A, as wrdata writes them, from the log's first code."""
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in log.splitlines() if " = " in line}
    row = [figures.get(f"loop_{loop}_ua", 0.1) * 1e-6 for loop in ("ptat", "ctat_lin", "ctat_nl")]
    return np.column_stack([np.arange(codes), np.tile(row, (codes, 1))])


def run_post(folder, currents=None, log=LOG, temp="27", corner="nom", loops=None):
    (folder / "run.sp").write_text(f".lib /pdk/libs.tech/combined/parameters_res_{corner}.spice\n")
    if log is not None:
        (folder / "run.log").write_text(log)
    if currents is not None:
        np.savetxt(folder / "trim_codes.txt", np.column_stack([np.arange(len(currents)), currents]))
        np.savetxt(folder / "trim_loops.txt", loop_table(log or "") if loops is None else loops)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "trim_post.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temp})


def test_ideal_mirror(tmp_path):
    result = run_post(tmp_path, 4e-6 * (53 + np.arange(32)) / 68)
    assert result.returncode == 0, result.stderr
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in result.stdout.splitlines()}
    assert figures["span_down_pct"] == pytest.approx(1600 / 69, rel=1e-4)
    assert figures["span_up_pct"] == pytest.approx(1500 / 69, rel=1e-4)
    assert figures["step_max_pct"] == pytest.approx(100 / 69, rel=1e-4)


def test_a_dead_loop_fails(tmp_path):
    dead = LOG.replace("loop_ctat_nl_ua = 0.1249", "loop_ctat_nl_ua = 0.0001")
    result = run_post(tmp_path, 4e-6 * (53 + np.arange(32)) / 68, log=dead)
    assert result.returncode == 1 and "loop ctat_nl" in result.stderr


def test_loops_are_held_to_their_unrestored_law_not_to_4_ua(tmp_path):
    # low sheets at 105 C: IREF 27% over 4 uA, each loop on its own law
    law = {"ptat": 0.1706 * 378.15 / 300.15 * 2000 / 1700,
           "ctat_lin": 0.2997 * 378.15 / 300.15 * 325 / 277, "ctat_nl": 0.1249 * (378.15 / 300.15) ** 0.5 * 325 / 277}
    high_po = 1 + 78 * TC1_HIGH_PO + 78 ** 2 * TC2_HIGH_PO
    law["ctat_lin"] /= high_po
    law["ctat_nl"] /= high_po
    log = "".join(f"loop_{loop}_ua = {value:.6g}\n" for loop, value in law.items())
    result = run_post(tmp_path, 5.1e-6 * (53 + np.arange(32)) / 69, log=log, temp="105", corner="low")
    assert result.returncode == 0, result.stderr
    assert run_post(tmp_path, 5.1e-6 * (53 + np.arange(32)) / 69, log=log, temp="105",
                    corner="high").returncode == 1


def test_a_missing_loop_figure_or_temperature_fails(tmp_path):
    ideal = 4e-6 * (53 + np.arange(32)) / 68
    assert run_post(tmp_path, ideal, log=LOG.replace("loop_ptat_ua", "loop_pt")).returncode == 1
    assert run_post(tmp_path, ideal, temp="warm").returncode == 1


def test_a_missing_or_short_file_fails(tmp_path):
    assert run_post(tmp_path).returncode == 1
    assert run_post(tmp_path, 4e-6 * np.ones(31)).returncode == 1


def test_a_warned_nodeset_or_missing_log_fails(tmp_path):
    ideal = 4e-6 * (53 + np.arange(32)) / 68
    warned = "Warning : Nodeset on non-existent node - xcore.xstartup.s, ignored\n"
    result = run_post(tmp_path, ideal, log=warned)
    assert result.returncode == 1 and "non-existent node" in result.stderr
    (tmp_path / "run.log").unlink()
    assert run_post(tmp_path, ideal, log=None).returncode == 1


def test_a_loop_that_dies_at_a_later_code_fails(tmp_path):
    ideal = 4e-6 * (53 + np.arange(32)) / 68
    loops = loop_table(LOG)
    loops[20, 2] *= 0.5
    result = run_post(tmp_path, ideal, loops=loops)
    assert result.returncode == 1 and "point 20" in result.stderr and "ctat_lin" in result.stderr


def test_a_missing_short_or_garbled_loop_table_fails(tmp_path):
    ideal = 4e-6 * (53 + np.arange(32)) / 68
    assert run_post(tmp_path, ideal, loops=loop_table(LOG, codes=31)).returncode == 1
    (tmp_path / "trim_loops.txt").write_text("0 x y z\n")
    assert run_post(tmp_path).returncode == 1
    (tmp_path / "trim_loops.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode == 1 and "trim_loops.txt was not written" in result.stderr
