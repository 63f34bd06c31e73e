# Tests of the idle chain's high-frequency content

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from idle import GarbledInput, band_rms, figures, read_runs  # noqa: E402


def idle_chain(tone_v=1e-3, tone_hz=44e6, start=6.1e-6, stop=9.1e-6):
    """A drifting baseline with a slow wave and a tone, on an uneven time grid."""
    rng = np.random.default_rng(7)
    times = np.sort(np.concatenate([np.linspace(0, stop, 20001), rng.uniform(start, stop, 3000)]))
    baseline = 0.4 + 125.0 * times + 5e-3 * np.sin(2 * math.pi * 1e6 * times)
    return times, baseline + tone_v * np.sin(2 * math.pi * tone_hz * times)


def test_tone_above_the_band_edge():
    print("a 44 MHz tone of 1 mV over a drifting 1 MHz baseline")
    times, values = idle_chain()
    assert band_rms(times, values, 7.1e-6) == pytest.approx(1e-3 / math.sqrt(2), rel=0.03)
    assert band_rms(times, values - 0.5e-3 * np.sin(2 * math.pi * 44e6 * times), 7.1e-6) == pytest.approx(
        0.5e-3 / math.sqrt(2), rel=0.03)


def test_slow_content_is_left_out():
    print("a 5 MHz tone and a ramp stay below the band edge")
    times, values = idle_chain(tone_v=1e-3, tone_hz=5e6)
    assert band_rms(times, values, 7.1e-6) < 2e-5
    times, values = idle_chain(tone_v=0)
    assert band_rms(times, values, 7.1e-6) < 1e-6


def test_figures_take_the_larger_side(tmp_path):
    print("the larger of two sides and two nodes, in both orders")
    times, quiet = idle_chain(tone_v=0)
    _, loud = idle_chain(tone_v=2e-3)
    for first, second in (("elec", "hole"), ("hole", "elec")):
        text = ""
        for side, (csaout, shout) in ((first, (loud, quiet)), (second, (quiet, 0.5 * loud))):
            name = f"idle_{side}.txt"
            (tmp_path / name).write_text("".join(f" {t:.12e} {a:.12e} {b:.12e}\n" for t, a, b in zip(times, csaout, shout)))
            text += f"idle {side}: from = 7.1e-06 file = {name}\n"
        found = figures(text, tmp_path)
        assert found["ringing_uv"] == pytest.approx(found[f"csaout_above_20mhz_{first}_uv"])
        assert found["ringing_uv"] == pytest.approx(2e3 / math.sqrt(2), rel=0.03)
        assert found[f"shout_above_20mhz_{second}_uv"] == pytest.approx(1e3 / math.sqrt(2), rel=0.03)


def test_garbled_and_missing_input(tmp_path):
    print("missing, repeated and garbled idle runs")
    with pytest.raises(GarbledInput):
        figures("nothing announced\n", tmp_path)
    with pytest.raises(GarbledInput):
        figures("idle elec: from = 7.1e-06 file = gone.txt\n", tmp_path)
    with pytest.raises(GarbledInput):
        read_runs("idle a: from = 1e-6 file = a.txt\nidle a: from = 1e-6 file = a.txt\n")
    with pytest.raises(GarbledInput):
        read_runs("idle a: from = x file = a.txt\n")
    (tmp_path / "two.txt").write_text("".join(f" {k}e-9 0.4\n" for k in range(100)))
    with pytest.raises(GarbledInput):
        figures("idle elec: from = 1e-08 file = two.txt\n", tmp_path)
    times, values = idle_chain()
    with pytest.raises(GarbledInput):
        band_rms(times, values, 9.2e-6)
    with pytest.raises(GarbledInput):
        band_rms(times, values, 9.05e-6)
    values[-100] = np.nan
    with pytest.raises(GarbledInput):
        band_rms(times, values, 7.1e-6)
