# Tests of the logic bench's log reading

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from logic import BenchError, kit_files, read_logic, read_reset, require_tools  # noqa: E402

GOOD_LOG = """\
logic: power-up
  0 fC electrons: count 45, code 10, ovf 0, unf 0, pile 0, nominal 8
FAIL rwid 0: RST falls: at edge 55551, expected 55549 (2 cycles off)
FAIL injection, rwid 0: INJ returned at edge 49653, outside RST (edges 49652 to 49653)
simulated time = 632491000
checks = 1475
failures = 2
logic_tb.sv:842: $finish called at 632491000 (1ps)
"""

RESET_LOG = """\
reset: rst_n low for 20 cycles
unknown output bit 3 (x) after release at 215000
unknown output bit 4 (x) after release at 215000
reset: released, checking 1000 cycles
unknown_outputs = 2
"""


def test_known_logic_log():
    print("a log with two failed checks")
    failures, checks, failed = read_logic(GOOD_LOG)
    assert (failures, checks) == (2, 1475)
    assert failed[0].startswith("rwid 0: RST falls")
    assert len(failed) == 2


def test_clean_logic_log():
    print("a log without failures")
    text = "checks = 12\nfailures = 0\n"
    assert read_logic(text) == (0, 12, [])


def test_missing_or_garbled_logic_log():
    print("logs without a figure, with two, with a bad figure or a time-out")
    with pytest.raises(BenchError):
        read_logic("")
    with pytest.raises(BenchError):
        read_logic(GOOD_LOG.replace("failures = 2\n", ""))
    with pytest.raises(BenchError):
        read_logic(GOOD_LOG + "failures = 2\n")
    with pytest.raises(BenchError):
        read_logic(GOOD_LOG.replace("failures = 2", "failures = two"))
    with pytest.raises(BenchError):
        read_logic(GOOD_LOG.replace("failures = 2", "failures = -2"))
    with pytest.raises(BenchError):
        read_logic(GOOD_LOG.replace("checks = 1475\n", ""))
    with pytest.raises(BenchError):
        read_logic("checks = 0\nfailures = 0\n")
    with pytest.raises(BenchError, match="time limit"):
        read_logic("logic: power-up\nerror: simulated time limit reached at 2500000000\n")


def test_failure_count_matches_listed_checks():
    print("a count that disagrees with the failed checks listed")
    with pytest.raises(BenchError, match="failed checks"):
        read_logic(GOOD_LOG.replace("failures = 2", "failures = 1"))
    with pytest.raises(BenchError, match="failed checks"):
        read_logic(GOOD_LOG.replace("failures = 2", "failures = 0"))


def test_reset_log():
    print("reset test logs, good and garbled")
    assert read_reset(RESET_LOG) == 2
    assert read_reset("unknown_outputs = 0\n") == 0
    with pytest.raises(BenchError):
        read_reset(RESET_LOG.replace("unknown_outputs = 2\n", ""))
    with pytest.raises(BenchError):
        read_reset(RESET_LOG.replace("= 2", "= x"))


def test_missing_tool_and_kit(tmp_path, monkeypatch):
    print("a tool off the path and a kit without its cells")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="yosys"):
        require_tools(["yosys"])
    with pytest.raises(BenchError, match="PDK_ROOT"):
        kit_files("")
    with pytest.raises(BenchError, match="missing kit files"):
        kit_files(str(tmp_path / "nokit"))
