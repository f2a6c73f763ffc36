import os
import subprocess
import sys
from pathlib import Path

import ibias_tb as tb
import pytest
import spice

ROOT = Path(__file__).resolve().parent.parent


def signoff_environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.kit_header("tt", 27, 1.8))
    return {**os.environ, "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(ROOT / "tests" / "cases" / "dead_cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8", "SIGNOFF_SEED": ""}


def run_bench(name, environment):
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}.py")], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


def test_noise_on_a_dead_core_fails(tmp_path):
    result = run_bench("noise", signoff_environment(tmp_path))
    assert result.returncode != 0
    assert "not alive" in result.stderr
    assert "in_100k_pa" not in result.stdout


def test_a_bench_fails_on_a_start_up_node_the_netlist_lacks(tmp_path):
    environment = signoff_environment(tmp_path)
    cells = (ROOT / "tests" / "cases" / "dead_cells.spice").read_text()
    stripped = tmp_path / "no_start_node.spice"
    core = (ROOT / "spice" / "ibias_core.spice").read_text()
    stripped.write_text(cells + core.replace("SN GKP GKL GKN ibias_startup", "SN GKP GKX GKN ibias_startup"))
    environment["SIGNOFF_NETLIST"] = str(stripped)
    result = run_bench("noise", environment)
    assert result.returncode != 0
    assert "xcore.gkl" in result.stderr


def test_trim_reach_from_the_trim_law():

    low, high = tb.TRIM_REACH
    assert low == pytest.approx(69 / 84 - 1)
    assert high == pytest.approx(69 / 53 - 1)
    assert low < tb.UNTRIMMED_BUDGET[0] and high > tb.UNTRIMMED_BUDGET[1]




def test_generators_on_a_dead_core_fails(tmp_path):
    environment = signoff_environment(tmp_path)
    environment["SIGNOFF_NETLIST"] = str(ROOT / "tests" / "cases" / "dead_generators.spice")
    result = run_bench("generators", environment)
    assert result.returncode != 0
    assert "not alive" in result.stderr
    assert "supply_pct_per_v" not in result.stdout


def test_generators_fails_on_a_generator_off_isum(tmp_path):
    environment = signoff_environment(tmp_path)
    cells = (ROOT / "tests" / "cases" / "dead_generators.spice").read_text()
    core = (ROOT / "spice" / "ibias_core.spice").read_text()
    stripped = tmp_path / "no_nonlinear_output.spice"
    stripped.write_text(cells + core.replace("xctat_nl VDD VSS ISUM KN", "xctat_nl VDD VSS nowhere KN"))
    environment["SIGNOFF_NETLIST"] = str(stripped)
    result = run_bench("generators", environment)
    assert result.returncode != 0
    assert "no output of ctat_nl lies on isum" in result.stderr
    assert "supply_pct_per_v" not in result.stdout
