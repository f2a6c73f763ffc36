import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(tmp_path, log, temp="27"):
    (tmp_path / "run.log").write_text(log)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": temp})


def log(ptat=0.1706, ctat_lin=0.2997, ctat_nl=0.0888):
    return f"intended_ptat_ua = {ptat}\nintended_ctat_lin_ua = {ctat_lin}\nintended_ctat_nl_ua = {ctat_nl}\n"


def test_live_loops_pass(tmp_path):
    assert run_post(tmp_path, log()).returncode == 0


def test_a_dead_loop_fails_whichever_it_is(tmp_path):
    assert run_post(tmp_path, log(ptat=0.01706)).returncode == 1
    assert run_post(tmp_path, log(ctat_nl=0.00888)).returncode == 1


def test_the_ptat_design_current_follows_temperature(tmp_path):
    # a PTAT loop at its 27 C current is 30% off its design value at 105 C
    assert run_post(tmp_path, log(), temp="105").returncode == 1


def test_a_garbled_or_missing_log_fails(tmp_path):
    assert run_post(tmp_path, "garbage\n").returncode == 1
    assert subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "none"), "SIGNOFF_TEMP": "27"},
                          capture_output=True).returncode == 1
