# Block figures of the real-number model

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model  # noqa: E402
from inl import GarbledInput  # noqa: E402


def test_hold_shape_peaks_at_unity_behind_a_fast_track():
    print("a 1 ns track pole leaves the CR-RC peak of 1 at the peaking time")
    time = np.linspace(1, 3000, 30000)
    shape = model.hold_shape(time, 600.0, 1.0)
    assert shape.max() == pytest.approx(1.0, abs=2e-3)
    assert time[np.argmax(shape)] == pytest.approx(601, abs=3)
    assert np.all(np.isfinite(model.hold_shape(time, 600.0, 0.5)))


def test_fit_track_recovers_the_pole():
    print("the track pole that made a hold peak time is found again")
    for track in (150.0, 305.0, 600.0):
        assert model.fit_track(641.0, model.hold_peak_time(641.0, track)) == pytest.approx(track, rel=2e-3)
    with pytest.raises(GarbledInput, match="no track pole"):
        model.fit_track(641.0, 500.0)


def _front_waveform(sign):
    """CSA steps of 60 and 300 mV at 1 and 6 us, the shaper and hold from the closed form, baseline 2 mV."""
    time = np.arange(0, 11e-6, 2e-9)
    csa, shaper, hold = (np.full_like(time, 0.4) for _ in range(3))
    shaper[:] = hold[:] = 0.7
    for start, step in ((1e-6, 0.060), (6e-6, 0.300)):
        after = np.clip((time - start) * 1e9, 0, None)
        csa += sign * step * (time > start)
        shaper -= sign * 1.3 * step * model.hold_shape(after, 640.0, 1e-3)
        hold -= sign * 1.3 * step * model.hold_shape(after, 640.0, 300.0)
    hold -= sign * 0.002
    return np.column_stack([time, csa, shaper, hold, np.full_like(time, 0.7)])


@pytest.mark.parametrize("sign", [1, -1])
def test_front_end_reads_each_hit(sign):
    print(f"front end figures of a known waveform, sign {sign}")
    figures = model.front_end(_front_waveform(sign), {"small": (48, 1e-6), "large": (240, 6e-6)}, 1.005e-6, sign)
    small, large = figures["small"], figures["large"]
    assert small["csa_mv"] == pytest.approx(60.0, rel=1e-3)
    assert large["csa_mv"] == pytest.approx(300.0, rel=1e-3)
    assert small["shaper_peak_mv"] == pytest.approx(78.0, rel=2e-3)
    assert small["shaper_peak_ns"] == pytest.approx(640, abs=4)
    assert small["hold_peak_ns"] == pytest.approx(model.hold_peak_time(640.0, 300.0), abs=4)
    assert small["sample_mv"] == pytest.approx(78.0 * float(model.hold_shape(1005.0, 640.0, 300.0)), rel=2e-3)
    assert small["baseline_mv"] > 2.0


def test_front_end_rejects_a_short_waveform():
    with pytest.raises(GarbledInput, match="does not cover"):
        model.front_end(_front_waveform(1)[:2000], {"large": (240, 6e-6)}, 1.005e-6, 1)


def _sweep(offsets, crossing, falling):
    output = np.where(offsets > crossing, 1.2, 0.0)
    return np.column_stack([offsets, 1.2 - output if falling else output])


def test_threshold_signs_and_interpolation():
    print("a crossing at +17 mV of offset is 17 mV past the baseline for electrons, towards the signal for holes")
    offsets = np.linspace(-0.08, 0.08, 321)
    data = _sweep(offsets, 0.01725, falling=False)
    data[:, 1] = np.interp(offsets, [0.0170, 0.0175], [0.0, 1.2])
    assert model.threshold(data, 1, 0.6) == pytest.approx(-17.25, abs=1e-6)
    assert model.threshold(data, -1, 0.6) == pytest.approx(17.25, abs=1e-6)
    twice = data.copy()
    twice[-5:, 1] = 0.0
    with pytest.raises(GarbledInput, match="2 times"):
        model.threshold(twice, 1, 0.6)


def _rundown(sign, polarity, trip_at=3.0e-6, slope=0.13e6, per_volt=0.0):
    """Hold signal 320 mV, a 1.5 mV step as TRACK falls at 0.3 us, then a ramp of slope (1 + per_volt v)."""
    time = np.arange(0, 4e-6, 1e-9)
    signal = np.full_like(time, 0.320)
    value = 0.3215
    for k in range(len(time)):
        if time[k] >= 0.3e-6:
            signal[k] = value
            value -= slope * (1 + per_volt * value) * 1e-9
    hold = 0.7 - sign * signal
    tripped = time > trip_at
    output = np.where(tripped != bool(polarity), 1.2, 0.0)
    return np.column_stack([time, hold, np.full_like(time, 0.7), output])


@pytest.mark.parametrize("sign,polarity", [(1, 0), (-1, 1)])
def test_back_end_reads_step_slopes_and_trip(sign, polarity):
    print(f"a ramp of 0.13 mV/ns from 321.5 mV after a 1.5 mV step, trip 2.7 us after t0, polarity {polarity}")
    figures = model.back_end(_rundown(sign, polarity), 0.3e-6, sign, 0.6, polarity, -20.0)
    assert figures["delay_ns"] == pytest.approx(2700 - (321.5 + 20.0) / 0.13, abs=1.5)
    assert figures["slope_high_mv_ns"] == pytest.approx(0.13, rel=1e-3)
    assert figures["slope_low_mv_ns"] == pytest.approx(0.13, rel=1e-3)
    assert figures["step_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["start_mv"] == pytest.approx(321.5, abs=0.02)
    assert figures["trip_ns"] == pytest.approx(2700, abs=1.5)


def test_back_end_sees_the_slope_fall_with_the_signal():
    print("a slope 4 % lower per volt of signal reads lower near the start than near the baseline")
    figures = model.back_end(_rundown(1, 0, per_volt=-0.04), 0.3e-6, 1, 0.6, 0, -20.0)
    assert figures["slope_high_mv_ns"] == pytest.approx(0.13 * (1 - 0.04 * figures["high_mv"] * 1e-3), rel=1e-3)
    assert figures["slope_low_mv_ns"] == pytest.approx(0.13 * (1 - 0.04 * figures["low_mv"] * 1e-3), rel=1e-3)


def test_back_end_rejects_bad_runs():
    with pytest.raises(GarbledInput, match="did not trip"):
        model.back_end(_rundown(1, 0, trip_at=5e-6), 0.3e-6, 1, 0.6, 0, -20.0)
    with pytest.raises(GarbledInput, match="already tripped"):
        model.back_end(_rundown(1, 0, trip_at=0.1e-6), 0.3e-6, 1, 0.6, 0, -20.0)
    with pytest.raises(GarbledInput, match="does not move"):
        model.back_end(_rundown(1, 0, slope=-0.1e6), 0.3e-6, 1, 0.6, 0, -20.0)
    with pytest.raises(GarbledInput, match="did not run"):
        model.back_end(_rundown(1, 0, slope=0.05e6), 0.3e-6, 1, 0.6, 0, -20.0)


def test_reference_fit_finds_how_vbl_follows_the_hold():
    print("VBL made from the hold with gains -0.02 and 0.015 through 1200 ns is fitted again")
    time = np.arange(0, 12e-6, 5e-9)
    held = np.where(time > 2e-6, 300.0 * np.exp(-np.clip(time - 3e-6, 0, None) / 1e-6), 0.0) * (time > 2e-6)
    moved = -0.02 * held + 0.015 * model.low_pass(held, 1200.0, 5.0)
    for sign in (1, -1):
        data = np.column_stack([time, np.zeros_like(time), np.zeros_like(time), 0.7 - sign * 1e-3 * held,
                                0.7 + sign * 1e-3 * moved])
        fit = model.reference_fit(data, 2e-6, sign)
        assert fit["ref_slow_ns"] == 1200.0
        assert fit["ref_direct_gain"] == pytest.approx(-0.02, rel=1e-3)
        assert fit["ref_slow_gain"] == pytest.approx(0.015, rel=1e-3)
    with pytest.raises(GarbledInput, match="ends before"):
        model.reference_fit(data[:1400], 2e-6, 1)


def _front_figures(cf_pf, gain, rises, peak, track):
    figures = {"zero": {"baseline_mv": 1.2}}
    for index, (charge, rise) in enumerate(zip(model.FRONT_CHARGES_FC, rises)):
        step = charge / cf_pf * 1e-3
        sample = gain * rise * step * float(model.hold_shape(1005.0, peak, track))
        figures[f"q{index}"] = {"csa_mv": 1e3 * step, "shaper_peak_ns": peak, "hold_peak_ns": model.hold_peak_time(peak, track),
                                "sample_mv": 1e3 * sample}
    return figures


RISES = (0.96, 0.98, 1.0, 1.02, 1.03)


def test_parameters_round_trip():
    print("figures made from known model values give those values back")
    front = _front_figures(0.8, 1.14, RISES, 640.0, 300.0)
    near = {"step_mv": 0.3, "start_mv": 60.3, "trip_ns": 900.0, "delay_ns": 280.0, "slope_high_mv_ns": 0.13,
            "high_mv": 55.0, "slope_low_mv_ns": None, "low_mv": 55.0}
    far = {"step_mv": 1.3, "start_mv": 321.3, "trip_ns": 2900.0, "delay_ns": 281.0, "slope_high_mv_ns": 0.13 * (1 - 0.04 * 0.3),
           "high_mv": 300.0, "slope_low_mv_ns": 0.13 * (1 - 0.04 * 0.05), "low_mv": 50.0}
    values = model.parameters(front, (-21.0, -15.0, -27.0), [near, far], 1005.0, 17, holes=False)
    assert values["cf_pf"] == pytest.approx(0.8, rel=1e-6)
    assert values["shaper_gain"] == pytest.approx(1.14, rel=1e-3)
    for index, (charge, rise) in enumerate(zip(model.FRONT_CHARGES_FC, RISES), 1):
        assert values[f"front_mv_{index}"] == pytest.approx(charge / 0.8)
        assert values[f"front_gain_{index}"] == pytest.approx(rise, rel=1e-3)
    assert values["track_ns"] == pytest.approx(300.0, rel=2e-3)
    assert values["baseline_mv"] == pytest.approx(1.2)
    assert values["track_step_per_v"] == pytest.approx(1.0 / 260)
    assert values["track_step_mv"] == pytest.approx(0.3 - 60.0 / 260)
    assert values["trim_step_mv"] == pytest.approx(1.5)
    assert values["slope_mv_ns"] == pytest.approx(0.13)
    assert values["slope_per_v"] == pytest.approx(-0.04)
    assert values["delay_ns"] == pytest.approx(280.0)


def test_parameters_reject_a_trim_the_wrong_way():
    front = _front_figures(0.8, 1.14, RISES, 640.0, 300.0)
    run = {"step_mv": 0.3, "start_mv": 61.5, "trip_ns": 900.0, "delay_ns": 280.0, "slope_high_mv_ns": 0.13, "high_mv": 300.0,
           "slope_low_mv_ns": 0.13, "low_mv": 50.0}
    back = [run, dict(run, start_mv=321.5)]
    with pytest.raises(GarbledInput, match="wrong way"):
        model.parameters(front, (-21.0, -27.0, -15.0), back, 1005.0, 17, holes=False)
    assert model.parameters(front, (-21.0, -27.0, -15.0), back, 1005.0, 15, holes=True)["trim_step_mv"] == pytest.approx(1.5)


def test_read_columns_and_codes_fail_on_bad_input(tmp_path):
    with pytest.raises(GarbledInput, match="missing"):
        model.read_columns(tmp_path / "none.txt", 2)
    path = tmp_path / "short.txt"
    path.write_text("\n".join(f"{k} 1 2" for k in range(20)))
    with pytest.raises(GarbledInput, match="expected 2 columns"):
        model.read_columns(path, 2)
    assert model.read_model_codes("hit 0 q 3.6 code 14 ovf 0\nhit 1 q 12 code 22 ovf 0\n", 2) == [14, 22]
    with pytest.raises(GarbledInput, match="printed 1 codes"):
        model.read_model_codes("hit 0 q 3.6 code 14 ovf 0\n", 2)


def test_model_converts_with_the_controller(tmp_path):
    print("the model with its typical figures converts 48 fC of each polarity near code 56, and 0 fC near 8")
    electrons = model.run_model(tmp_path, {}, [0, 48], False, 17)
    holes = model.run_model(tmp_path, {}, [48], True, 15)
    assert abs(electrons[0] - 8) <= 3 and abs(electrons[1] - 56) <= 3 and abs(holes[0] - 56) <= 4
    assert model.run_model(tmp_path, {"slope_mv_ns": 0.0642}, [48], False, 17)[0] > 100
