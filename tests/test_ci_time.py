# Tests of the bench time table

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from ci_time import bench_times, main, report  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))


def test_times_add_up_per_bench(tmp_path):
    print("two runs of one bench and one of another")
    spec = tmp_path / "signoff" / "channel" / "spec"
    make_run(spec / "enc" / "tt", 1000, 1030)
    make_run(spec / "enc" / "ff_hot", 1000, 1090)
    make_run(spec / "channel" / "tt", 1000, 1600)
    (tmp_path / "signoff" / "channel" / "report.json").write_text("{}")
    assert bench_times(spec) == {"enc": (2, 120.0), "channel": (1, 600.0)}
    lines = report(tmp_path)
    assert any("enc" in line and "2 runs" in line and "2.0 min" in line for line in lines)
    assert lines[-1].startswith("all") and lines[-1].endswith("12.0 min")


def test_command_runs_count(tmp_path):
    print("a command bench's folder holds command.log")
    spec = tmp_path / "spec"
    folder = spec / "transfer" / "tt"
    folder.mkdir(parents=True)
    for name, when in (("transfer.sp", 0), ("command.log", 1800)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))
    assert bench_times(spec) == {"transfer": (1, 1800.0)}


def test_fault_runs_are_listed(tmp_path):
    print("a fault's reruns")
    config = tmp_path / "signoff" / "channel"
    make_run(config / "faults" / "slip" / "run" / "spec" / "convert" / "tt", 0, 60)
    (config / "report.json").write_text("{}")
    assert any("slip/convert" in line for line in report(tmp_path))


def test_missing_build_fails(tmp_path):
    print("no sign-off run to read")
    assert main([str(tmp_path)]) == 1


def test_empty_run_folder_fails(tmp_path):
    print("a run folder whose log is a folder")
    spec = tmp_path / "spec"
    (spec / "enc" / "tt" / "run.log").mkdir(parents=True)
    with pytest.raises(ValueError):
        bench_times(spec)
