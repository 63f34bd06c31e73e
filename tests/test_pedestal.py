# Tests of the pedestal count and trim pick

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from pedestal import GarbledInput, count_code, judge, pick, read_count_lag, read_trials, trial_code  # noqa: E402

GOOD_LOG = """\
trial_e_1_trim = 18
trial_e_1_delay_ns = 79.19
trial e 1: code 9
trial_e_2_trim = 17
trial_e_2_delay_ns = 53.326
trial_h_1_trim = 13
trial_h_1_delay_ns = 95.1
trial_h_2_trim = 11
trial_h_2_delay_ns = -1
trial_h_3_trim = 12
trial_h_3_delay_ns = 20.5
"""


def test_count_inside_periods():
    # A change 67.9 ns after RUN falls in (E6, E7], so the count stops at
    # E9 with code 8.
    print("delays inside a period")
    assert count_code(67.9, 10) == 8
    assert count_code(0.4, 10) == 2
    assert count_code(29.92, 10) == 4


def test_count_at_and_just_past_edges():
    print("delays on a clock edge and 1 ps past it")
    assert count_code(70.0, 10) == 8
    assert count_code(70.001, 10) == 9
    assert count_code(10.0, 10) == 2
    assert count_code(10.001, 10) == 3
    assert count_code(0.0, 10) == 1


def test_count_catches_period_error():
    print("a period of 20 ns reads about half the code")
    assert count_code(67.9, 20) == 5
    assert count_code(67.9, 10) != count_code(67.9, 20)


def test_count_overflow_and_negative():
    print("overflow at 255 and a negative delay")
    assert count_code(2530, 10) == 254
    assert count_code(2530.5, 10) == 255
    assert count_code(5000, 10) == 255
    with pytest.raises(GarbledInput):
        count_code(-0.5, 10)
    with pytest.raises(GarbledInput):
        count_code(float("nan"), 10)


def test_count_lag():
    # With a lag of 27 cycles a change 340 ns after RUN reads 35 - 27 = 8,
    # and one inside the lag reads 0 (UNF).
    print("count lag of the controller")
    assert count_code(340, 10, 27) == 8
    assert count_code(340.5, 10, 27) == 9
    assert count_code(250, 10, 27) == 0
    assert count_code(2800, 10, 27) == 254
    assert count_code(2900, 10, 27) == 255
    assert trial_code(340, 10, 27) == 8
    with pytest.raises(GarbledInput):
        count_code(340, 10, -1)


def test_count_lag_from_rtl(tmp_path):
    print("count lag read from the controller source")
    assert read_count_lag() == 35
    source = tmp_path / "ctrl.sv"
    source.write_text("localparam int COUNT_LAG = 12;\n")
    assert read_count_lag(source) == 12
    source.write_text("localparam int COUNT_LAGS = 12;\n")
    with pytest.raises(GarbledInput):
        read_count_lag(source)


def test_deck_lag_matches_rtl():
    print("the pedestal deck's trim search counts with the controller's lag")
    deck = (Path(__file__).resolve().parents[1] / "benches" / "pedestal.sp").read_text()
    lags = [int(value) for value in re.findall(r"(?m)^let count_lag = (\d+)$", deck)]
    assert lags == [read_count_lag()]


def test_trial_code_markers():
    print("UNF and a trial without a crossing")
    assert trial_code(-1) == 0
    assert trial_code(-2) == 255
    assert trial_code(67.9) == 8
    with pytest.raises(GarbledInput):
        trial_code(-3)


def test_pick_unequal_both_orders():
    print("closest code to 8 in both orders")
    assert pick([(18, 10), (17, 7)]) == (17, 7)
    assert pick([(17, 7), (18, 10)]) == (17, 7)
    assert pick([(16, 0), (19, 11)]) == (19, 11)
    assert pick([(19, 11), (16, 0)]) == (19, 11)


def test_pick_ties():
    print("7 against 9 goes to 9, equal codes to the first tried")
    assert pick([(17, 7), (18, 9)]) == (18, 9)
    assert pick([(18, 9), (17, 7)]) == (18, 9)
    assert pick([(12, 7), (13, 7)]) == (12, 7)
    assert pick([(13, 7), (12, 7)]) == (13, 7)


def test_judge_good_log():
    # Electrons read 9 and 7, a tie that goes to 9. Holes read 11, UNF and 4,
    # so 11 is closest and sets the error of 3.
    print("figures from a log with a tie and UNF")
    assert judge(GOOD_LOG) == {
        "pedestal_error_lsb": 3,
        "trim_margin_steps": 13,
        "trim_e": 18,
        "pedestal_e": 9,
        "pedestal_untrimmed_e": 9,
        "trim_h": 13,
        "pedestal_h": 11,
        "pedestal_untrimmed_h": 11,
    }


@pytest.mark.parametrize("text, reason", [
    (GOOD_LOG.replace("trial_e_2_delay_ns = 53.326\n", ""), "missing delay"),
    (GOOD_LOG.replace("trial_h_1_delay_ns = 95.1", "trial_h_1_delay_ns = "), "empty value"),
    (GOOD_LOG.replace("trial_h_1_delay_ns = 95.1", "trial_h_1_delay_ns = 9x5"), "not a number"),
    (GOOD_LOG.replace("trial_e_1_trim = 18", "trial_e_1_trim = 18.5"), "fractional trim"),
    (GOOD_LOG.replace("trial_e_1_trim = 18", "trial_e_1_trim = 40"), "trim out of range"),
    (GOOD_LOG.replace("trial_e_2_trim = 17", "trial_e_2_trim = 18"), "repeated trim"),
    (GOOD_LOG.replace("trial_e_2_", "trial_e_3_"), "gap in the numbering"),
    (GOOD_LOG.replace("trial_e_1_trim", "trial_e_1_trimm"), "garbled name"),
    (GOOD_LOG + "trial_e_1_trim = 18\n", "second line for a trial"),
    ("\n".join(line for line in GOOD_LOG.splitlines() if not line.startswith("trial_h")), "no hole trial"),
    ("", "empty log"),
    (GOOD_LOG.replace("trial_h_1_delay_ns = 95.1", "trial_h_1_delay_ns = -2"), "no crossing"),
    (GOOD_LOG.replace("trial_h_1_delay_ns = 95.1", "trial_h_1_delay_ns = 3000"), "overflow"),
    (GOOD_LOG.replace("trial_h_1_delay_ns = 95.1", "trial_h_1_delay_ns = -0.3"), "negative delay"),
])
def test_bad_logs_fail(text, reason):
    print(f"must fail: {reason}")
    with pytest.raises(GarbledInput):
        judge(text)


def test_read_trials_order():
    print("trials keep the order tried")
    trials = read_trials(GOOD_LOG)
    assert trials["e"] == [(18, 79.19), (17, 53.326)]
    assert [trim for trim, _ in trials["h"]] == [13, 11, 12]
