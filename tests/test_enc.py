# Tests of the ENC terms

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from enc import (GarbledInput, breakdown, input_devices, clamp_noise, comparator_noise, integrate, read_spectrum,  # noqa: E402
                 rundown_noise, rundown_window, source_path, term_of, worst)


def log_grid(start, stop, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def test_source_paths():
    print("noise source names to instance paths")
    assert source_path("n.xcsa.xmi1.nsg13_lv_nmos") == ("xcsa.xmi1", "")
    assert source_path("n.xcsa.xmi1.nsg13_lv_nmos_flicker") == ("xcsa.xmi1", "flicker")
    assert source_path("n.xcsa.xrps1.nr1") == ("xcsa.xrps1", "")
    assert source_path("rleak") == ("rleak", "")
    assert source_path("rleak_thermal") == ("rleak", "thermal")
    assert term_of("xcsa.xmi12") == "input array"
    assert term_of("xcsa.xmic") == "csa core"
    assert term_of("xshp.xr_2") == "shaper r2"
    assert term_of("rnibias") == "bench references"


def test_breakdown_terms_and_flicker_split():
    print("a breakdown with known device noise")
    lines = [
        "onoise_total = 5.0e-05",
        "onoise_total_n.xcsa.xmi1.nsg13_lv_nmos = 3.0e-05",
        "onoise_total_n.xcsa.xmi1.nsg13_lv_nmos_flicker = 0.0",
        "onoise_total_n.xcsa.xmi1.nsg13_lv_nmos_flicker = 1.8e-05",
        "onoise_total_n.xcsa.xmi1.nsg13_lv_nmos_idid = 2.4e-05",
        "onoise_total_n.xshp.xr_1.nr1 = 4.0e-05",
        "onoise_total_n.xshp.xr_1.nr1_body 1/f noise = 1.0e-06",
        "onoise_total_rleak = 1.0e-06",
        "onoise_total_rleak_thermal = 1.0e-06",
    ]
    total, terms = breakdown(lines)
    assert total == 5e-5
    assert terms["input array 1/f"] == pytest.approx(1.8e-5)
    assert terms["input array"] == pytest.approx(2.4e-5)
    assert terms["shaper r1"] == pytest.approx(4e-5)
    assert terms["leakage and strip"] == pytest.approx(1e-6)
    assert terms["other"] == 0


def test_breakdown_garbled_fails():
    print("a breakdown without a total, without devices, or with a bad number")
    with pytest.raises(GarbledInput):
        breakdown(["onoise_total_rleak = 1e-6"])
    with pytest.raises(GarbledInput):
        breakdown(["onoise_total = 1e-6"])
    with pytest.raises(GarbledInput):
        breakdown(["onoise_total = 1e-6", "onoise_total_rleak = nan"])


def test_integrate_white():
    print("white density over a band")
    grid = log_grid(1e3, 1e6)
    assert integrate(grid, [4e-18] * len(grid)) == pytest.approx(4e-18 * (1e6 - 1e3))


def test_comparator_single_pole():
    # A single pole at fp with gain G: output integrates to G^2 vn^2 pi fp / 2.
    print("comparator noise of a single-pole response")
    grid = log_grid(1e3, 1e10)
    vn, gain, pole = 10e-9, 400.0, 1e5
    output = [gain * vn / math.sqrt(1 + (f / pole) ** 2) for f in grid]
    inputs = [vn] * len(grid)
    sigma, measured_gain = comparator_noise(grid, output, inputs)
    assert measured_gain == pytest.approx(gain, rel=1e-3)
    assert sigma == pytest.approx(vn * math.sqrt(math.pi * pole / 2), rel=0.02)
    doubled = [gain * vn / math.sqrt(1 + (f / (2 * pole)) ** 2) for f in grid]
    assert comparator_noise(grid, doubled, inputs)[0] / sigma == pytest.approx(math.sqrt(2), rel=0.02)


def test_rundown_white_over_window():
    # White current noise S over a window T leaves sqrt(S T / 2) / C of voltage.
    print("rundown noise of a white current over a window")
    grid = log_grid(1e3, 1e10, 400)
    density = 1e-12
    window, capacitance = 430e-9, 80e-12
    sigma = rundown_noise(grid, [density] * len(grid), window, capacitance)
    assert sigma == pytest.approx(math.sqrt(density ** 2 * window / 2) / capacitance, rel=0.02)
    assert rundown_noise(grid, [density] * len(grid), 2 * window, capacitance) == pytest.approx(math.sqrt(2) * sigma,
                                                                                                 rel=0.02)
    with pytest.raises(GarbledInput):
        rundown_noise(grid, [density] * len(grid), 0, capacitance)


def test_clamp_excess_only():
    print("Cd noise kept at release, beyond the shaping state")
    grid = [1e3, 1e4, 1e5]
    clamped = [3e-7, 3e-7, 1e-8]
    shaping = [1e-7, 1e-7, 2e-8]
    expected = math.sqrt(0.5 * (8e-14 + 8e-14) * 9e3 + 0.5 * 8e-14 * 9e4)
    assert clamp_noise(grid, clamped, shaping) == pytest.approx(expected)
    assert clamp_noise(grid, shaping, clamped) < expected


def test_worst_both_orders():
    print("the worse polarity in both orders")
    assert worst({"elec": 180.0, "hole": 195.0}) == ("hole", 195.0)
    assert worst({"hole": 195.0, "elec": 210.0}) == ("elec", 210.0)
    with pytest.raises(GarbledInput):
        worst({})


def test_read_spectrum_fails_on_bad_files(tmp_path):
    print("missing, garbled and unordered spectra")
    with pytest.raises(GarbledInput):
        read_spectrum(tmp_path / "missing.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1e3 2e-8\n1e4 x\n")
    with pytest.raises(GarbledInput):
        read_spectrum(bad)
    bad.write_text("1e4 2e-8\n1e3 2e-8\n")
    with pytest.raises(GarbledInput):
        read_spectrum(bad)
    bad.write_text("1e3 2e-8 1\n1e4 2e-8 1\n")
    with pytest.raises(GarbledInput):
        read_spectrum(bad)
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e+03  2.0e-08 \n 1.0e+04  1.0e-08 \n")
    assert read_spectrum(good) == ([1e3, 1e4], [[2e-8, 1e-8]])


def test_rundown_window():
    # 17 mV at 10 uA into 80 pF takes 136 ns
    print("rundown window from the threshold offset")
    assert rundown_window(-17e-3, 10e-6, 80e-12) == pytest.approx(136e-9)
    assert rundown_window(17e-3, 20e-6, 80e-12) == pytest.approx(68e-9)
    with pytest.raises(GarbledInput):
        rundown_window(17e-3, 0, 80e-12)


def test_input_devices_by_gate():
    print("the CSA's input array told by its gate net, schematic and extracted")
    netlist = """.subckt csa IN OUT FB VDD VSS
X5 drn IN VSS VSS sg13_lv_nmos w=10u l=1u
X8 FB RST IN VSS sg13_lv_nmos w=8u l=0.18u
X9 VSS IN drn VSS sg13_lv_nmos w=10u l=1u
X11 IN injp cap_cmim l=11.5u w=11.5u
.ends csa
.subckt shaper IN OUT VDD VSS
XMN_B1 BFP2 IN BTN VSS sg13_lv_nmos w=20u l=1u
.ends shaper
"""
    assert input_devices(netlist) == {"xcsa.x5", "xcsa.x9"}
    lines = ["onoise_total = 5e-5", "onoise_total_n.xcsa.x5.nsg13_lv_nmos = 3e-5",
             "onoise_total_n.xcsa.x5.nsg13_lv_nmos_flicker = 1.8e-5", "onoise_total_n.xcsa.x8.nsg13_lv_nmos = 4e-5"]
    _, terms = breakdown(lines, input_devices(netlist))
    assert terms["input array 1/f"] == pytest.approx(1.8e-5)
    assert terms["input array"] == pytest.approx(2.4e-5)
    assert terms["csa core"] == pytest.approx(4e-5)
    with pytest.raises(GarbledInput):
        input_devices(netlist.replace(" IN VSS VSS", " OUT VSS VSS").replace("VSS IN drn", "VSS OUT drn"))
