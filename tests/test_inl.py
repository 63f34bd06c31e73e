# Tests of the INL measurement

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from inl import GarbledInput, linearity, read_codes  # noqa: E402

CHARGES = [3.6, 12, 48, 120, 240]
EVEN = [20, 70, 120, 170, 220]


def test_straight_line_is_zero():
    print("straight line: 8 + 1 code per fC")
    result = linearity(EVEN, [8 + q for q in EVEN])
    assert result.inl_pct == pytest.approx(0, abs=1e-9)
    assert result.gain == pytest.approx(1)
    assert result.offset == pytest.approx(8)


def test_bow():
    # Deviations 0 3 4 3 0 on even charges fit to their mean 2, so the
    # residuals are -2 1 2 1 -2 and the INL is 2 of 240 codes.
    print("symmetric bow of 4 codes")
    result = linearity(EVEN, [8 + q + d for q, d in zip(EVEN, [0, 3, 4, 3, 0])])
    assert result.inl_pct == pytest.approx(2 / 240 * 100)
    assert result.gain == pytest.approx(1)
    assert result.offset == pytest.approx(10)
    assert result.residuals == pytest.approx([-2, 1, 2, 1, -2])


def test_end_point_error_both_orders():
    # A 10-code step at one end tilts the fit by 0.02 code/fC, leaving
    # residuals of 2 0 -2 -4 4 (or mirrored), so the INL is 4 codes.
    print("10-code error at the top, then at the bottom")
    top = linearity(EVEN, [8 + q + d for q, d in zip(EVEN, [0, 0, 0, 0, 10])])
    bottom = linearity(EVEN, [8 + q + d for q, d in zip(EVEN, [10, 0, 0, 0, 0])])
    assert top.inl_pct == pytest.approx(4 / 240 * 100)
    assert bottom.inl_pct == pytest.approx(4 / 240 * 100)
    assert top.gain == pytest.approx(1.04)
    assert bottom.gain == pytest.approx(0.96)
    assert top.residuals[3] == pytest.approx(-4)
    assert bottom.residuals[1] == pytest.approx(-4)


def test_full_scale_is_240_codes():
    # Deviations 0 0 4 0 0 on even charges: mean 0.8, residuals
    # -0.8 -0.8 3.2 -0.8 -0.8, so 3.2 of 240 codes at any gain
    print("one 4-code error at gains 1 and 0.5")
    result = linearity(EVEN, [8 + q + d for q, d in zip(EVEN, [0, 0, 4, 0, 0])])
    assert result.inl_pct == pytest.approx(3.2 / 240 * 100)
    halved = linearity(EVEN, [8 + q / 2 + d for q, d in zip(EVEN, [0, 0, 4, 0, 0])])
    assert halved.inl_pct == pytest.approx(3.2 / 240 * 100)
    assert halved.gain == pytest.approx(0.5)


def test_swapped_charges_raise():
    print("charges out of order")
    with pytest.raises(GarbledInput, match="do not increase at point 3"):
        linearity([3.6, 48, 12, 120, 240], [12, 56, 20, 128, 248])
    with pytest.raises(GarbledInput, match="do not increase"):
        linearity(CHARGES[::-1], [248, 128, 56, 20, 12])


def test_reversed_codes_raise():
    print("codes falling with charge")
    with pytest.raises(GarbledInput, match="fall"):
        linearity(CHARGES, [248, 128, 56, 20, 12])


@pytest.mark.parametrize("charges, codes, message", [
    ([3.6, 12], [12, 20], "at least 3"),
    (CHARGES, [12, 20, 56, 128], "5 charges but 4 codes"),
    (CHARGES, [12, 20, None, 128, 248], "point 3 .* missing"),
    (CHARGES, [12, 20, math.nan, 128, 248], "point 3 .* not a number"),
    ([3.6, math.nan, 48, 120, 240], [12, 20, 56, 128, 248], "charge of point 2"),
    (CHARGES, [12, 20, "x", 128, 248], "not a number"),
    (CHARGES, [0, 20, 56, 128, 248], "point 1 .* underflow"),
    (CHARGES, [12, 20, 56, 128, 255], "point 5 .* overflow"),
    (CHARGES, [12, 20, 56.5, 128, 248], "not a code"),
    (CHARGES, [12, 20, -1, 128, 248], "not a code"),
    ([3.6, 12, 12, 120, 240], [12, 20, 56, 128, 248], "do not increase"),
])
def test_garbled_input_raises(charges, codes, message):
    print("garbled:", message)
    with pytest.raises(GarbledInput, match=message):
        linearity(charges, codes)


def test_read_codes():
    print("codes from a log")
    text = "b7_1 = 0\ncode_1 = 12\ncode_2 = 20\ncode_3 = 56\ncode_4 = 128\ncode_5 = 248\n"
    assert read_codes(text, 5) == [12, 20, 56, 128, 248]


def test_read_codes_missing():
    print("codes from a log with a failed strobe and a missing line")
    text = ("code_1 = 12\ncode_2 = 20\n"
            " meas tran b7_3 find v(code7) when v(valid)=0.6 fall=3.000000e+00 failed!\n"
            "code_3 = 20\ncode_4 = -1\n")
    assert read_codes(text, 5) == [12, 20, None, None, None]
    with pytest.raises(GarbledInput, match="point 3 .* missing"):
        linearity(CHARGES, read_codes(text, 5))


def test_schedule_spacing():
    from transfer import CLAMP_TIME, CLEAR_DELAY, CLOCK, COUNT_LAG, HOLD_TIME, NEXT_HIT, RUN_MARGIN, schedule
    print("hit spacing follows the nominal code and the count lag")
    events, stop = schedule(CHARGES)
    gaps = [later["hit"] - earlier["hit"] for earlier, later in zip(events, events[1:])]
    fixed = HOLD_TIME + RUN_MARGIN + CLEAR_DELAY + CLAMP_TIME + NEXT_HIT
    assert gaps == pytest.approx([fixed + (COUNT_LAG + 8 + q) * CLOCK for q in CHARGES[:-1]])
    assert events[4]["run"] - events[4]["hit"] == pytest.approx(1.005e-6)
    assert events[4]["stop"] - events[4]["run"] == pytest.approx((COUNT_LAG + 248 + 3) * CLOCK)
    assert stop > events[4]["stop"]
    assert COUNT_LAG > 0


def test_judge_prints_inl(capsys):
    from transfer import judge
    print("five codes")
    found = {"q1": 12, "q2": 20, "q3": 56, "q4": 128, "q5": 248}
    assert judge(found, CHARGES, "inl_pct") == 0
    assert "inl_pct = 0.1049" in capsys.readouterr().out
    found["q3"] = 59
    assert judge(found, CHARGES, "inl_pct") == 0
    out = capsys.readouterr().out
    assert "inl_pct = 0.9101" in out


def test_judge_rejects_missing_and_underflow(capsys):
    from transfer import judge
    print("a code missing, then an underflow")
    assert judge({"q1": 12, "q2": 20, "q3": 56, "q4": 128}, CHARGES, "inl_pct") == 1
    assert "point 5" in capsys.readouterr().out
    assert judge({"q1": 0, "q2": 20, "q3": 56, "q4": 128, "q5": 248}, CHARGES, "inl_pct") == 1
    out = capsys.readouterr().out
    assert "underflow" in out and "inl_pct =" not in out


def test_hole_stimulus_reverses_the_charge_and_sets_its_trim():
    from transfer import stimulus

    electrons, _ = stimulus([3.6, 240], holes=False)
    holes, _ = stimulus([3.6, 240], holes=True)
    assert " 0.18u " in electrons and " -0.18u " not in electrons
    assert " -0.18u " in holes and " -12u " in holes
    assert "VPLQ POLQA 0 {0*vdd}" in electrons and "VPLQ POLQA 0 {1*vdd}" in holes
    for bit in range(4, -1, -1):
        assert f"VTQ{bit} TQA{bit} 0 {{vdd*bit(trim_h, {bit})}}" in holes
        assert f"VTQ{bit} TQA{bit} 0 {{vdd*bit(trim_e, {bit})}}" in electrons
        assert "trim_h" not in electrons


def test_unknown_argument_fails():
    from transfer import main

    with pytest.raises(SystemExit):
        main(["--electrons"])
