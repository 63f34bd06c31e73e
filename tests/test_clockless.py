# Tests of the replayed-controller benches' counting

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from clockless import GarbledInput, codes, convert_figures, pileup_figures, read_charge, read_runs, trip_delay  # noqa: E402
from clockless import testmode_figures as injection_figures  # noqa: E402


def ramp(t_change, rising, vdd=1.2):
    """A comparator output that switches over 1 ns at t_change."""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [0.0, t_change - 0.5e-9, t_change + 0.5e-9, 10e-6], [low, low, high, high]


def test_trip_delay_both_polarities():
    print("trip delays of a rising and a falling output")
    times, values = ramp(4.8e-6, rising=True)
    assert trip_delay(times, values, 4.3e-6, 0, 0.6) == pytest.approx(500.0)
    times, values = ramp(4.55e-6, rising=False)
    assert trip_delay(times, values, 4.3e-6, 1, 0.6) == pytest.approx(250.0)


def test_trip_delay_unf_and_none():
    print("an output already tripped at t0, and one that never trips")
    times, values = ramp(4.0e-6, rising=True)
    assert trip_delay(times, values, 4.3e-6, 0, 0.6) == -1
    times, values = ramp(4.0e-6, rising=False)
    assert trip_delay(times, values, 4.3e-6, 0, 0.6) == -2
    with pytest.raises(GarbledInput):
        trip_delay(times, values, 20e-6, 0, 0.6)


def test_codes_count_with_lag(tmp_path):
    # 700 ns after RUN with a lag of 35: ceil(70) + 1 - 35 = 36
    print("codes from the log and a waveform file")
    times, values = ramp(5.0e-6, rising=True)
    (tmp_path / "cmp.txt").write_text("".join(f" {t:.6e} {v:.6e}\n" for t, v in zip(times, values)))
    text = "conversion elec: t0 = 4.3e-06 polarity = 0 threshold = 0.6 file = cmp.txt\n"
    assert codes(text, tmp_path, 35) == {"elec": 36}
    assert codes(text, tmp_path, 0) == {"elec": 71}
    with pytest.raises(GarbledInput):
        codes("no conversion here\n", tmp_path, 35)
    with pytest.raises(GarbledInput):
        codes(text.replace("cmp.txt", "gone.txt"), tmp_path, 35)


def test_read_runs_rejects_garbage():
    print("garbled and repeated conversion lines")
    good = "conversion a: t0 = 1e-06 polarity = 1 threshold = 0.6 file = a.txt\n"
    assert read_runs(good) == {"a": (1e-6, 1, 0.6, "a.txt")}
    with pytest.raises(GarbledInput):
        read_runs(good + good)
    with pytest.raises(GarbledInput):
        read_runs(good.replace("polarity = 1", "polarity = 2"))
    with pytest.raises(GarbledInput):
        read_runs(good.replace("0.6", "6"))


def test_figures_pick_the_worse_side():
    print("figures with unequal errors in both orders")
    assert convert_figures({"elec": 60, "hole": 55})["code_error_lsb"] == 4
    assert convert_figures({"elec": 55, "hole": 60})["code_error_lsb"] == 4
    both = {"elec_alone": 12, "elec_big": 248, "elec_late": 14, "hole_alone": 12, "hole_big": 248, "hole_late": 11}
    assert pileup_figures(both)["pileup_error_lsb"] == 2
    both.update(elec_late=13, hole_late=9)
    assert pileup_figures(both)["pileup_error_lsb"] == 3
    assert injection_figures({"injected": 53, "external": 56})["testmode_error_lsb"] == 3
    with pytest.raises(GarbledInput):
        pileup_figures({"elec_alone": 12})


def test_convert_nominal_follows_the_charge():
    print("nominal code of 240 fC and a garbled charge line")
    assert convert_figures({"elec": 246, "hole": 250}, 240)["code_error_lsb"] == 2
    assert read_charge("charge_fc = 240\n") == 240
    with pytest.raises(GarbledInput):
        read_charge("charge_fc = many\n")
    with pytest.raises(GarbledInput):
        read_charge("")
