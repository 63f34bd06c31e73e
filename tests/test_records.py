# Tests of the records' staircase and histogram figures

import math
import statistics
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from inl import GarbledInput  # noqa: E402
from records import (OVERFLOW, expected_codes, histogram, model_figure_names, model_figures,  # noqa: E402
                     noise_from_edge, read_conversions, staircase)

STEP = 0.02


def ramp(edges, start=-2.0, stop=250.0):
    """Charges of a ramp and the codes of a converter with these rising code edges from code 10; below them it reads 9."""
    count = int(round((stop - start) / STEP))
    charges = [round(start + index * STEP, 4) for index in range(count + 1)]
    places = np.array(sorted(edges.values()))
    codes = [9 + int(count) for count in np.searchsorted(places, charges, side="right")]
    return charges, codes


def ideal_edges(lsb=1.0):
    # Edges sit 0.005 fC off the ramp's points, so each estimate is 0.005 fC off too.
    return {code: (code - 9.5) * lsb + 0.005 for code in range(10, OVERFLOW + 1)}


def test_ideal_staircase():
    print("ideal staircase of 1 fC per code")
    result = staircase(*ramp(ideal_edges()))
    assert result.lsb_fc == pytest.approx(1.0, abs=1e-4)
    assert result.gain == pytest.approx(1.0, abs=1e-4)
    assert max(abs(value) for value in result.dnl.values()) < 0.021
    assert max(abs(value) for value in result.inl.values()) < 0.011
    assert sorted(result.dnl) == list(range(10, OVERFLOW))
    assert sorted(result.inl) == list(range(10, OVERFLOW + 1))
    assert result.missing == [] and result.reversals == []


def test_half_fc_codes():
    print("ideal staircase of 0.5 fC per code")
    result = staircase(*ramp(ideal_edges(lsb=0.5), stop=130.0))
    assert result.lsb_fc == pytest.approx(0.5, abs=1e-4)
    assert max(abs(value) for value in result.dnl.values()) < 0.041


def test_one_wide_code():
    # Moving the edge of code 101 up by half a code widens code 100 by as
    # much and narrows code 101; the line barely moves, so that edge sits
    # half a code late against it and the codes there are below the line.
    print("code 100 wide by 0.5 LSB, code 101 narrow by as much")
    edges = ideal_edges()
    edges[101] += 0.5
    result = staircase(*ramp(edges))
    assert result.dnl[100] == pytest.approx(0.5, abs=0.03)
    assert result.dnl[101] == pytest.approx(-0.5, abs=0.03)
    assert result.inl[101] == pytest.approx(-0.5, abs=0.03)
    assert result.max_dnl[0] in (100, 101)
    assert result.max_inl == (101, pytest.approx(-0.5, abs=0.03))
    assert result.inl_pct == pytest.approx(0.5 / 240 * 100, abs=0.03 / 240 * 100)
    assert all(abs(value) < 0.03 for code, value in result.dnl.items() if code not in (100, 101))


def test_missing_code():
    print("code 50 missing")
    edges = ideal_edges()
    edges[50] = edges[51]
    result = staircase(*ramp(edges))
    assert result.missing == [50]
    assert result.dnl[50] == pytest.approx(-1.0, abs=1e-3)
    assert result.dnl[49] == pytest.approx(1.0, abs=0.03)


def test_reversal_is_reported():
    print("one code that falls back on the ramp")
    charges, codes = ramp(ideal_edges())
    index = charges.index(100.0)
    codes[index] -= 1
    result = staircase(charges, codes)
    assert result.reversals == [pytest.approx(charges[index])]


@pytest.mark.parametrize("change, message", [
    (lambda q, c: (q[:2], c[:2]), "holds 2 points"),
    (lambda q, c: (q, c[:-1]), "charges but"),
    (lambda q, c: (q[:5] + [q[3]] + q[6:], c), "do not rise"),
    (lambda q, c: ([float("nan")] + q[1:], c), "not a charge"),
    (lambda q, c: (q[:3] + ["x"] + q[4:], c), "not a charge"),
    (lambda q, c: (q, c[:3] + ["12"] + c[4:]), "not a code"),
    (lambda q, c: (q, c[:3] + [12.5] + c[4:]), "not a code"),
    (lambda q, c: (q, c[:3] + [True] + c[4:]), "not a code"),
    (lambda q, c: (q, c[:3] + [300] + c[4:]), "not a code"),
    (lambda q, c: (q, c[:3] + [-1] + c[4:]), "not a code"),
    (lambda q, c: (q[600:], c[600:]), "above code 9"),
    (lambda q, c: (q[:-400], c[:-400]), "short of the overflow"),
])
def test_garbled_ramp_fails(change, message):
    print(f"garbled ramp: {message}")
    charges, codes = change(*ramp(ideal_edges()))
    with pytest.raises(GarbledInput, match=message):
        staircase(charges, codes)


def test_histogram():
    print("three hits of 56 and one of 57")
    result = histogram([56, 56, 57, 56])
    assert result.counts == {56: 3, 57: 1}
    assert result.hits == 4
    assert result.mean == pytest.approx(56.25)
    assert result.rms == pytest.approx(math.sqrt(3 / 16))


def test_histogram_of_one_code():
    print("one code only")
    result = histogram([58] * 100)
    assert result.mean == 58 and result.rms == 0


@pytest.mark.parametrize("codes", [[], [56, "57"], [56, 57.0], [56, 400]])
def test_garbled_histogram_fails(codes):
    print(f"garbled histogram: {codes!r}")
    with pytest.raises(GarbledInput):
        histogram(codes)


def test_expected_codes_on_an_edge():
    print("charge exactly on the edge of code 58")
    edges = {code: code - 9.5 for code in range(10, 100)}
    shares, mean, rms = expected_codes(48.5, 0.05, edges)
    assert shares[57] == pytest.approx(0.5) and shares[58] == pytest.approx(0.5)
    assert mean == pytest.approx(57.5)
    assert rms == pytest.approx(0.5)


def test_expected_codes_mid_code():
    print("charge in the middle of a code with little noise, and none")
    edges = {code: code - 9.5 for code in range(10, 100)}
    for sigma in (0.05, 0.0):
        shares, mean, rms = expected_codes(48.0, sigma, edges)
        assert mean == pytest.approx(57.0) and rms == pytest.approx(0.0, abs=1e-6)


def test_expected_codes_large_noise():
    # With noise much larger than a code the spread is the noise with the
    # rounding's 1/sqrt(12) in quadrature.
    print("noise of 3 LSB")
    edges = {code: code - 9.5 for code in range(10, 200)}
    _, mean, rms = expected_codes(100.2, 3.0, edges)
    assert mean == pytest.approx(109.2, abs=1e-3)
    assert rms == pytest.approx(math.sqrt(9 + 1 / 12), abs=1e-3)


def test_noise_from_edge():
    print("share one sigma above an edge")
    share = statistics.NormalDist().cdf(1.0)
    assert noise_from_edge(48.043, 48.0, share) == pytest.approx(0.043)
    for share in (0.0, 1.0, 0.5):
        with pytest.raises(GarbledInput):
            noise_from_edge(48.043, 48.0, share)


def test_read_conversions():
    print("model output with an overflow")
    text = "hit 0 q 1.000000 code 12 ovf 0 unf 0 pile 0\nhit 1 q 250.000000 code 255 ovf 1 unf 0 pile 0\ndone 2\n"
    assert read_conversions(text, [1.0, 250.0]) == [12, OVERFLOW]


@pytest.mark.parametrize("text", [
    "hit 0 q 1.000000 code 12 ovf 0 unf 0 pile 0\n",
    "hit 0 q 1.000000 code 12 ovf 0 unf 0 pile 1\nhit 1 q 2.000000 code 13 ovf 0 unf 0 pile 0\ndone 2\n",
    "hit 0 q 1.000000 code 12 ovf 0 unf 0 pile 0\nhit 1 q 2.500000 code 13 ovf 0 unf 0 pile 0\ndone 2\n",
    "hit 0 q 1.000000 code 12 ovf 0 unf 0 pile 0\nhit 1 q 2.000000 code 1x ovf 0 unf 0 pile 0\ndone 2\n",
    "hit 0 q 1.000000 code 12 ovf 0 unf 0 pile 0\nerror: no charge\ndone 1\n",
])
def test_garbled_conversions_fail(text):
    print(f"garbled model output: {text.splitlines()[-1]!r}")
    with pytest.raises(GarbledInput):
        read_conversions(text, [1.0, 2.0])


def test_model_figures():
    print("every model figure, then one missing and one unknown")
    names = model_figure_names()
    assert "cf_pf" in names and "front_gain_5" in names and "enc_e" not in names
    text = "\n".join(f"model_{name} = {index + 1}.5" for index, name in enumerate(names)) + "\nmodel_error_lsb = 1\n"
    assert model_figures(text)["cf_pf"] == 1.5
    with pytest.raises(GarbledInput, match="no model_cf_pf"):
        model_figures(text.replace("model_cf_pf = 1.5\n", ""))
    with pytest.raises(GarbledInput, match="no figure"):
        model_figures(text + "model_gain_typo = 2\n")
