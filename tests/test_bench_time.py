import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import bench_time  # noqa: E402


def make_run(spec, bench, run, times):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    for index, stamp in enumerate(times):
        path = folder / f"file_{index}"
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_seconds_add_up_over_runs(tmp_path):
    make_run(tmp_path, "tc", "tt", [1000, 1010, 1100])
    make_run(tmp_path, "tc", "ss_cold", [2000, 2050])
    make_run(tmp_path, "lin", "tt_sample_1", [3000, 3030])
    times = bench_time.bench_times(tmp_path)
    assert times == {"lin": (1, 30.0), "tc": (2, 150.0)}
    lines = bench_time.table(times).splitlines()
    assert lines[2] == "| tc | 2 | 150 |"
    assert lines[-1] == "| all | 3 | 180 |"


def test_a_run_with_one_file_or_no_runs_fails(tmp_path):
    make_run(tmp_path, "tc", "tt", [1000])
    with pytest.raises(bench_time.TimeError, match="too few"):
        bench_time.bench_times(tmp_path)
    (tmp_path / "empty" / "lin").mkdir(parents=True)
    with pytest.raises(bench_time.TimeError, match="no run folders"):
        bench_time.bench_times(tmp_path / "empty")


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(bench_time.TimeError, match="not a folder"):
        bench_time.bench_times(tmp_path / "build")
