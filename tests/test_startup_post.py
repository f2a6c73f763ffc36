import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import startup_post as post

ROOT = Path(__file__).resolve().parent.parent
INTENDED = {"ptat": 0.1706e-6, "ctat_lin": 0.2997e-6, "ctat_nl": 0.1249e-6}


def run_post(tmp_path, log, temp="27", corner="nom"):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "run.sp").write_text(f".include /pdk/combined/continuous/parameters_res_{corner}.spice\n")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": temp})


def log(ptat=0.1706, ctat_lin=0.2997, ctat_nl=0.1249):
    return f"intended_ptat_ua = {ptat}\nintended_ctat_lin_ua = {ctat_lin}\nintended_ctat_nl_ua = {ctat_nl}\n"


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# SYNTHETIC WAVEFORMS

def write_table(path, time, vsup, currents, gates):
    columns = [time, vsup] + [currents[loop] for loop in INTENDED] + [gates[loop] for loop in INTENDED]
    lines = [" ".join(post.columns())] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_ramp(folder, ramp, tramp, stop, final_pct=None, gate_at_probe=None):
    """Each loop starts as VDD arrives and settles at final_pct of its intended current."""
    final_pct = {**dict.fromkeys(INTENDED, 100.0), **(final_pct or {})}
    gate_at_probe = {**dict.fromkeys(INTENDED, 0.01), **(gate_at_probe or {})}
    time = np.linspace(0, stop, 2001)
    vsup = np.minimum(time / tramp, 1) * 1.8
    arrival = 0.9 * tramp
    currents, gates = {}, {}
    for loop, intended in INTENDED.items():
        currents[loop] = intended * final_pct[loop] / 100 * np.clip((time - arrival) / 2e-6, 0, 1)
        gates[loop] = np.where(time < arrival + 1e-6, 1.5, gate_at_probe[loop])
    write_table(folder / f"startup_{ramp}.txt", time, vsup, currents, gates)


def write_release(folder, release_pct=None, on_from_start=()):
    """Each load drags its loop from 100% down to 40%; its kick comes on at release_pct."""
    release_pct = {**dict.fromkeys(INTENDED, 65.0), **(release_pct or {})}
    time = np.linspace(0, 260e-6, 2601)
    vsup = np.minimum(time / 10e-6, 1) * 1.8
    share = np.where(time < post.LOAD_START, 1.0, 1 - 0.6 * (time - post.LOAD_START) / (260e-6 - post.LOAD_START))
    currents, gates = {}, {}
    for loop, intended in INTENDED.items():
        currents[loop] = intended * share
        # the gate passes 0.2 V exactly where the loop passes its release point
        gates[loop] = np.clip(0.2 + 20 * (release_pct[loop] / 100 - share), 0.01, 1.5)
        if loop in on_from_start:
            gates[loop] = np.full_like(time, 1.5)
    write_table(folder / "startup_release.txt", time, vsup, currents, gates)


def write_runs(folder, final_10u=None, final_1m=None, gate_10u=None, gate_1m=None, **release):
    write_ramp(folder, "10u", 10e-6, 160e-6, final_10u, gate_10u)
    write_ramp(folder, "1m", 1e-3, 1.15e-3, final_1m, gate_1m)
    write_release(folder, **release)


# OPERATING POINT

def test_live_loops_pass(tmp_path):
    write_runs(tmp_path)
    result = run_post(tmp_path, log())
    assert result.returncode == 0, result.stderr


def test_a_dead_loop_fails_whichever_it_is(tmp_path):
    write_runs(tmp_path)
    assert run_post(tmp_path, log(ptat=0.01706)).returncode == 1
    assert run_post(tmp_path, log(ctat_nl=0.00888)).returncode == 1


def test_the_loop_laws_follow_the_resistor_corner(tmp_path):
    # the PTAT loop 45% over its nominal law is alive on low res_xhigh_po sheet (1700 ohm/sq)
    write_runs(tmp_path)
    high = log(ptat=0.1706 * 1.45)
    assert run_post(tmp_path, high, corner="nom").returncode == 1
    assert run_post(tmp_path, high, corner="low").returncode == 0
    # on high sheet (2300 ohm/sq) the law falls to 0.87 of nominal, so 1.45 times is far over it
    assert run_post(tmp_path, log(), corner="high").returncode == 0
    assert "not alive" in run_post(tmp_path, high, corner="high").stderr


def test_a_run_without_its_resistor_corner_fails(tmp_path):
    write_runs(tmp_path)
    result = run_post(tmp_path, log(), corner="typical")
    assert result.returncode == 1
    assert "resistor corner" in result.stderr


def test_the_ptat_design_current_follows_temperature(tmp_path):
    # a PTAT loop at its 27 C current is 30% off its design value at 105 C
    write_runs(tmp_path)
    assert run_post(tmp_path, log(), temp="105").returncode == 1


def test_a_garbled_or_missing_log_fails(tmp_path):
    write_runs(tmp_path)
    assert run_post(tmp_path, "garbage\n").returncode == 1
    assert subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "none"), "SIGNOFF_TEMP": "27"},
                          capture_output=True).returncode == 1


# PROBE AND RELEASE

def test_release_points_and_peak_are_read_from_the_waveforms(tmp_path):
    write_runs(tmp_path, final_1m={"ctat_lin": 104.0}, release_pct={"ptat": 55.0, "ctat_nl": 75.0})
    result = run_post(tmp_path, log())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["peak_pct"] == pytest.approx(104.0, rel=1e-6)
    assert values["release_pct_ptat"] == pytest.approx(55.0, abs=0.1)
    assert values["release_pct_ctat_lin"] == pytest.approx(65.0, abs=0.1)
    assert values["release_pct_ctat_nl"] == pytest.approx(75.0, abs=0.1)


def test_the_peak_is_the_highest_loop_in_either_order(tmp_path):
    write_runs(tmp_path, final_10u={"ptat": 107.0, "ctat_nl": 101.0})
    assert figures(run_post(tmp_path, log()).stdout)["peak_pct"] == pytest.approx(107.0, rel=1e-6)
    write_runs(tmp_path, final_10u={"ptat": 101.0, "ctat_nl": 107.0})
    assert figures(run_post(tmp_path, log()).stdout)["peak_pct"] == pytest.approx(107.0, rel=1e-6)


def test_a_loop_held_above_110_percent_fails(tmp_path):
    write_runs(tmp_path, final_1m={"ctat_nl": 113.0})
    result = run_post(tmp_path, log())
    assert result.returncode == 1
    assert "ctat_nl" in result.stderr and "110%" in result.stderr


def test_a_kick_left_on_over_a_running_loop_fails(tmp_path):
    write_runs(tmp_path, gate_10u={"ctat_lin": 1.2})
    result = run_post(tmp_path, log())
    assert result.returncode == 1
    assert "ctat_lin kick is still on" in result.stderr


def test_a_kick_on_over_a_dead_loop_is_left_to_the_figure(tmp_path):
    # the planted fault kick_cut: the PTAT kick is on and its loop never starts; the row
    # catches it through start_pct, so the bench must not stop
    write_runs(tmp_path, final_10u={"ptat": 0.001}, final_1m={"ptat": 0.001}, gate_10u={"ptat": 1.5},
               gate_1m={"ptat": 1.5}, on_from_start=("ptat",))
    result = run_post(tmp_path, log())
    assert result.returncode == 0, result.stderr
    assert "release_pct_ptat" not in figures(result.stdout)
    assert "loop ptat has no release point" in result.stdout


def test_a_garbled_or_missing_waveform_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "startup_10u.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + ["1e-6 1.8 nonsense"] + lines[101:]) + "\n")
    assert run_post(tmp_path, log()).returncode == 1
    path.write_text("time v(vsup)\n0 0\n1e-6 1.8\n")
    assert run_post(tmp_path, log()).returncode == 1
    path.unlink()
    assert run_post(tmp_path, log()).returncode == 1


def test_first_rise_interpolates_and_gives_none_without_a_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert post.first_rise(time, np.array([0.0, 0.1, 0.3, 0.5]), 0.2) == pytest.approx(1.5)
    assert post.first_rise(time, np.array([0.3, 0.1, 0.3, 0.5]), 0.2, after=2.5) is None
    assert post.first_rise(time, np.array([0.5, 0.4, 0.3, 0.1]), 0.2) is None
