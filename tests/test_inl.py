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


def _log(codes, falls, pile=0.0):
    lines = [f"code_{index} = {code}" for index, code in enumerate(codes, 1)]
    lines += [f"busy_fall_{index} = {fall}" for index, fall in enumerate(falls, 1)]
    return "\n".join(lines + [f"pile_max_v = {pile}"]) + "\n"


def test_schedule_spacing():
    from transfer import COUNT_LAG, schedule
    print("hit spacing follows the nominal code and the count lag")
    times, stop = schedule(CHARGES)
    gaps = [later - earlier for earlier, later in zip(times, times[1:])]
    assert gaps == pytest.approx([(565 + COUNT_LAG + 8 + q + 30) * 10e-9 for q in CHARGES[:-1]])
    assert stop == pytest.approx(times[-1] + (104 + COUNT_LAG + 248 + 30) * 10e-9)
    assert COUNT_LAG > 0


def test_judge_prints_inl(capsys):
    from transfer import judge, schedule
    print("a whole sequence")
    times, _ = schedule(CHARGES)
    falls = [9.2e-6] + [time - 0.3e-6 for time in times[1:]]
    assert judge(_log([12, 20, 56, 128, 248], falls), CHARGES, times, "inl_pct") == 0
    assert "inl_pct = 0.1049" in capsys.readouterr().out


def test_judge_rejects_hit_while_busy(capsys):
    from transfer import judge, schedule
    print("a hit before busy fell, then a missing busy fall")
    times, _ = schedule(CHARGES)
    falls = [9.2e-6] + [time - 0.3e-6 for time in times[1:]]
    falls[3] = times[3] + 0.1e-6
    assert judge(_log([12, 20, 56, 128, 248], falls), CHARGES, times, "inl_pct") == 1
    assert "hit 4" in capsys.readouterr().out
    assert judge(_log([12, 20, 56, 128, 248], falls[:2] + [-1] + falls[3:]), CHARGES, times, "inl_pct") == 1
    assert "hit 3" in capsys.readouterr().out


def test_judge_rejects_pile_and_missing_code(capsys):
    from transfer import judge, schedule
    print("PILE high, then a code missing")
    times, _ = schedule(CHARGES)
    falls = [9.2e-6] + [time - 0.3e-6 for time in times[1:]]
    assert judge(_log([12, 20, 56, 128, 248], falls, pile=1.2), CHARGES, times, "inl_pct") == 1
    assert "PILE" in capsys.readouterr().out
    assert judge(_log([12, 20, 56, 128, -1], falls), CHARGES, times, "inl_pct") == 1
    assert "point 5" in capsys.readouterr().out
    assert "inl_pct =" not in capsys.readouterr().out


def test_hole_stimulus_reverses_the_charge_and_sets_its_trim():
    from transfer import stimulus

    electrons, _ = stimulus([3.6, 240], holes=False)
    holes, _ = stimulus([3.6, 240], holes=True)
    assert "IHIT STRIP 0 PWL" in electrons and "IHIT 0 STRIP PWL" in holes
    assert "VPOL POLS 0 0" in electrons and "VPOL POLS 0 {vddd}" in holes
    for bit in range(4, -1, -1):
        assert f"VTR{bit} TR{bit}S 0 {{vddd*bit(trim_h, {bit})}}" in holes
        assert f"VTR{bit} TR{bit}S 0 {{vddd*bit(trim_e, {bit})}}" in electrons
        assert "trim_h" not in electrons


def test_unknown_argument_fails():
    from transfer import main

    with pytest.raises(SystemExit):
        main(["--electrons"])
