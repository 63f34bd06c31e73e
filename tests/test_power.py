# Power bench's measurements

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import power  # noqa: E402
from inl import GarbledInput  # noqa: E402


def test_edges_find_each_crossing_by_interpolation():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.2, 1.2, 0.0, 0.0]
    start, crossings = power.edges(times, values, 0.6)
    assert start == 0
    assert crossings == pytest.approx([0.5, 2.5])


def test_edges_of_a_signal_that_starts_high():
    start, crossings = power.edges([0.0, 2.0], [1.2, 0.0], 0.3)
    assert start == 1
    assert crossings == pytest.approx([1.5])


def test_edges_need_two_points():
    with pytest.raises(GarbledInput):
        power.edges([0.0], [1.0], 0.6)


def test_level_events_alternate_from_the_start_level():
    assert power.level_events(1, [1e-6, 2e-6, 3e-6]) == [(1e-6, 0), (2e-6, 1), (3e-6, 0)]
    assert power.level_events(0, []) == []


def test_cycle_of_takes_the_next_rising_edge():
    # rising edges at 5, 15, 25 ns
    assert power.cycle_of(5e-9) == 0
    assert power.cycle_of(5.1e-9) == 1
    assert power.cycle_of(14e-9) == 1
    assert power.cycle_of(10.1e-6) == 1010


def trace_of(busy_flags, first=0):
    return {first + index: {"busy": flag, "valid": "0", "code": "0", "state": "0"}
            for index, flag in enumerate(busy_flags)}


def test_period_energy_scales_each_class_from_its_own_sample(monkeypatch):
    monkeypatch.setattr(power, "CYCLES", 10)
    trace = trace_of("1111110000")
    energies = {("hit", 0): 5.0, ("busy", 2): 2.0, ("busy", 3): 4.0, ("idle", 7): 1.0, ("idle", 8): 0.5}
    total, means, counts = power.period_energy(trace, 0, energies)
    assert means == {"1": 3.0, "0": 0.75}
    # simulated: 5 + 2 + 4 + 1 + 0.5; scaled: busy cycles 1, 4, 5 and idle cycles 6, 9
    assert total == pytest.approx(12.5 + 3 * 3.0 + 2 * 0.75)
    assert counts == {"simulated": 5, "1": 3, "0": 2}


def test_period_energy_is_not_symmetric_in_the_classes(monkeypatch):
    monkeypatch.setattr(power, "CYCLES", 4)
    energies = {("busy", 0): 3.0, ("idle", 3): 1.0}
    busy_first, _, _ = power.period_energy(trace_of("1100"), 0, energies)
    idle_first, _, _ = power.period_energy(trace_of("1000"), 0, energies)
    assert busy_first == pytest.approx(3 + 3 + 1 + 1)
    assert idle_first == pytest.approx(3 + 1 + 1 + 1)


def test_period_energy_needs_both_samples(monkeypatch):
    monkeypatch.setattr(power, "CYCLES", 4)
    with pytest.raises(power.BenchError):
        power.period_energy(trace_of("1100"), 0, {("busy", 0): 1.0})


def test_period_energy_refuses_an_unknown_busy(monkeypatch):
    monkeypatch.setattr(power, "CYCLES", 3)
    with pytest.raises(GarbledInput):
        power.period_energy(trace_of("1x0"), 0, {("busy", 0): 1.0, ("idle", 2): 1.0})


def test_read_trace_reads_each_cycle():
    text = "cycle 7 busy 1 valid 0 code 57 state 0101\ncycle 8 busy 0 valid 1 code 57 state 0111\nother line\n"
    trace = power.read_trace(text, 4)
    assert trace[7] == {"busy": "1", "valid": "0", "code": "57", "state": "0101"}
    assert trace[8]["valid"] == "1"


@pytest.mark.parametrize("text", ["cycle 7 busy 1 valid 0 code 57 state 010\n", "cycle seven busy 1\n", ""])
def test_read_trace_refuses_garbled_output(text):
    with pytest.raises(GarbledInput):
        power.read_trace(text, 4)


def window_log(start, cycles, states):
    lines = [f"cycle {start + k}: controller {1e-12 * (k + 1):.5E} inputs 3.0E-14" for k in range(cycles)]
    lines += [f"state q{index} = {value}" for index, value in enumerate(states)]
    return "\n".join(lines) + "\n"


def test_read_window_reads_energies_and_compares_states():
    energies, wrong = power.read_window(window_log(100, 3, ["1.19", "0.01", "1.2"]), 100, 3, "101", 1.2)
    assert energies[100] == pytest.approx((1e-12, 3e-14))
    assert energies[102][0] == pytest.approx(3e-12)
    assert wrong == []
    _, wrong = power.read_window(window_log(100, 3, ["1.19", "0.9", "0.1"]), 100, 3, "101", 1.2)
    assert wrong == [1, 2]


def test_read_window_refuses_missing_cycles_or_states():
    with pytest.raises(GarbledInput):
        power.read_window(window_log(100, 2, ["1.2"]), 100, 3, "1", 1.2)
    with pytest.raises(GarbledInput):
        power.read_window(window_log(100, 3, ["1.2"]), 100, 3, "10", 1.2)
    with pytest.raises(GarbledInput):
        power.read_window(window_log(100, 3, ["nan?"]), 100, 3, "1", 1.2)


def test_choose_windows_stays_inside_the_period(monkeypatch):
    monkeypatch.setattr(power, "CYCLES", 200)
    monkeypatch.setattr(power, "WINDOW_CYCLES", {"hit": 4, "stop": 4, "busy": 10, "idle": 10})
    trace = trace_of("0" * 10 + "1" * 100 + "0" * 90)
    windows = power.choose_windows(trace, 0, 10, 40)
    assert windows["hit"] == 8 and windows["stop"] == 36
    assert trace[windows["busy"]]["busy"] == "1" and trace[windows["idle"]]["busy"] == "0"
    with pytest.raises(power.BenchError):
        power.choose_windows(trace, 0, 1, 40)


def test_verilog_reference_escapes_flow_names():
    assert power.verilog_reference("count_reg") == "count_reg"
    assert power.verilog_reference("busy$_DFF_PN1_") == "busy$_DFF_PN1_"
    assert power.verilog_reference("code[3]$_DFFE_PN0P_") == "\\code[3]$_DFFE_PN0P_ "
