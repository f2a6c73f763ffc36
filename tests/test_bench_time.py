import resource
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import bench_time  # noqa: E402


def run(spec, bench, name, seconds):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "cpu_seconds").write_text(f"{seconds}\n")


def test_seconds_add_up_over_runs(tmp_path):
    run(tmp_path, "tc", "tt", 100.5)
    run(tmp_path, "tc", "ss_cold", 50)
    run(tmp_path, "lin", "tt_sample_1", 30.25)
    times = bench_time.bench_times(tmp_path)
    assert times == {"lin": (1, 30.25), "tc": (2, 150.5)}
    lines = bench_time.table(times).splitlines()
    assert lines[2] == "| tc | 2 | 150 |"
    assert lines[3] == "| lin | 1 | 30 |"
    assert lines[-1] == "| all | 3 | 181 |"


def test_a_run_without_a_time_or_with_a_garbled_one_fails(tmp_path):
    (tmp_path / "a" / "tc" / "tt").mkdir(parents=True)
    with pytest.raises(bench_time.TimeError, match="holds no cpu_seconds"):
        bench_time.bench_times(tmp_path / "a")
    run(tmp_path / "b", "tc", "tt", "many")
    with pytest.raises(bench_time.TimeError, match="garbled"):
        bench_time.bench_times(tmp_path / "b")
    run(tmp_path / "c", "tc", "tt", "-3")
    with pytest.raises(bench_time.TimeError, match="not a time"):
        bench_time.bench_times(tmp_path / "c")


def test_no_runs_or_a_missing_folder_fails(tmp_path):
    (tmp_path / "empty" / "lin").mkdir(parents=True)
    with pytest.raises(bench_time.TimeError, match="no run folders"):
        bench_time.bench_times(tmp_path / "empty")
    with pytest.raises(bench_time.TimeError, match="not a folder"):
        bench_time.bench_times(tmp_path / "build")


# A deck's shell line leaves ngspice's own seconds, which must cover a run that keeps it busy.
def test_a_deck_records_the_cpu_of_its_ngspice_run(tmp_path):
    deck = (f"* busy divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\ndc v1 0 1 2e-6\n"
            f"shell {sys.executable} {ROOT / 'benches' / 'ngspice_cpu.py'}\n.endc\n.end\n")
    (tmp_path / "run.sp").write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert result.returncode == 0, result.stdout
    spent = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    recorded = float((tmp_path / "cpu_seconds").read_text())
    assert 0.2 < recorded <= spent + 0.02


def test_the_script_fails_outside_ngspice(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "ngspice_cpu.py")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no ngspice process" in result.stderr
    assert not (tmp_path / "cpu_seconds").exists()
