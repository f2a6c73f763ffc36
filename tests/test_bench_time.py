import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import bench_time  # noqa: E402


def command_run(spec, bench, run, seconds):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "cpu_seconds").write_text(f"{seconds}\n")


def deck_run(spec, bench, run, log):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)


def test_seconds_add_up_over_runs(tmp_path):
    command_run(tmp_path, "tc", "tt", 100.5)
    command_run(tmp_path, "tc", "ss_cold", 50)
    deck_run(tmp_path, "lin", "tt_sample_1", "x = 1\nTotal analysis time (seconds) = 30.25\n")
    times = bench_time.bench_times(tmp_path)
    assert times == {"lin": (1, 30.25, "analysis"), "tc": (2, 150.5, "user+sys")}
    lines = bench_time.table(times).splitlines()
    assert lines[2] == "| tc | 2 | 150 | user+sys |"
    assert lines[3] == "| lin | 1 | 30 | analysis |"
    assert lines[-1] == "| all | 3 | 181 | |"


def test_a_run_without_a_time_or_with_a_garbled_one_fails(tmp_path):
    (tmp_path / "a" / "tc" / "tt").mkdir(parents=True)
    with pytest.raises(bench_time.TimeError, match="neither"):
        bench_time.bench_times(tmp_path / "a")
    command_run(tmp_path / "b", "tc", "tt", "many")
    with pytest.raises(bench_time.TimeError, match="garbled"):
        bench_time.bench_times(tmp_path / "b")
    deck_run(tmp_path / "c", "lin", "tt", "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n")
    with pytest.raises(bench_time.TimeError, match="2 times"):
        bench_time.bench_times(tmp_path / "c")
    deck_run(tmp_path / "d", "lin", "tt", "no times here\n")
    with pytest.raises(bench_time.TimeError, match="0 times"):
        bench_time.bench_times(tmp_path / "d")


def test_no_runs_or_a_missing_folder_fails(tmp_path):
    (tmp_path / "empty" / "lin").mkdir(parents=True)
    with pytest.raises(bench_time.TimeError, match="no run folders"):
        bench_time.bench_times(tmp_path / "empty")
    with pytest.raises(bench_time.TimeError, match="not a folder"):
        bench_time.bench_times(tmp_path / "build")
