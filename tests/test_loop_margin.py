# Tests of the loop-gain margins

import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from loop_margin import GarbledInput, crossings, figures, read_loop_gain, read_loops  # noqa: E402


def sweep(gain, start=1.0, stop=1e9, per_decade=20):
    """Frequency, magnitude and principal phase in degrees of a loop gain function of s."""
    count = int(round(math.log10(stop / start) * per_decade))
    frequency = [start * 10 ** (k / per_decade) for k in range(count + 1)]
    values = [gain(2j * math.pi * f) for f in frequency]
    phase = [math.degrees(cmath.phase(value)) for value in values]
    return frequency, [abs(value) for value in values], phase


def two_pole(a0=1e4, p1=1e3, p2=50e6):
    return lambda s: a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def write(path, frequency, magnitude, phase):
    path.write_text("".join(f" {f:.10e} {m:.10e} {p:.10e}\n" for f, m, p in zip(frequency, magnitude, phase)))


def test_two_pole_margin():
    # crossover near 10 MHz, margin 180 - 90 - atan(10/50)
    print("one crossing of a two-pole loop")
    found = crossings(*sweep(two_pole()))
    assert len(found) == 1
    f, margin = found[0]
    expected = 180 - math.degrees(math.atan(f / 1e3)) - math.degrees(math.atan(f / 50e6))
    assert f == pytest.approx(9.8e6, rel=0.03)
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin == pytest.approx(78.9, abs=1)


def test_resonance_crosses_back():
    # a lightly damped pair near 50 MHz lifts the gain back above unity past -180 degrees
    print("a second and third crossing past a resonance")
    wn, zeta = 2 * math.pi * 50e6, 0.05
    gain = lambda s: two_pole(a0=1e4, p1=1e3, p2=1e9)(s) / (1 + 2 * zeta * s / wn + (s / wn) ** 2)  # noqa: E731
    found = crossings(*sweep(gain, per_decade=40))
    assert len(found) == 3
    assert found[0][1] > 45
    assert min(margin for _, margin in found) < 0


def test_phase_wraps_are_unwrapped():
    # three poles at 1 kHz: the margin is 180 - 3 atan(f/1 kHz), far below -180 + 180
    print("a principal-value phase that wraps past -180 degrees")
    frequency, magnitude, phase = sweep(lambda s: 1e4 / (1 + s / (2 * math.pi * 1e3)) ** 3)
    assert min(phase) > -180
    (f, margin), = crossings(frequency, magnitude, phase)
    assert f == pytest.approx(1e3 * math.sqrt(1e4 ** (2 / 3) - 1), rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(f / 1e3)), abs=0.5)


def test_gain_must_start_above_and_end_below_unity():
    print("loops that never cross, or cross past the sweep")
    frequency, magnitude, phase = sweep(two_pole(a0=0.5))
    with pytest.raises(GarbledInput):
        crossings(frequency, magnitude, phase)
    frequency, magnitude, phase = sweep(two_pole(), stop=1e6)
    with pytest.raises(GarbledInput):
        crossings(frequency, magnitude, phase)


def test_groups_take_the_worse_loop(tmp_path):
    print("the worst margin of a group, with unequal loops in both orders")
    write(tmp_path / "slow.txt", *sweep(two_pole(p2=10e6)))
    write(tmp_path / "fast.txt", *sweep(two_pole(p2=200e6)))
    for order in (("slow", "fast"), ("fast", "slow")):
        text = "".join(f"loop {tag} group shaper_pm_deg: file = {tag}.txt\n" for tag in order)
        found = figures(text, tmp_path)
        assert found["shaper_pm_deg"] == pytest.approx(found["slow_pm_deg"])
        assert found["slow_pm_deg"] < found["fast_pm_deg"] - 20
        assert found["slow_crossings"] == 1


def test_garbled_and_missing_input(tmp_path):
    print("missing, repeated and garbled loop files")
    with pytest.raises(GarbledInput):
        figures("no loop here\n", tmp_path)
    with pytest.raises(GarbledInput):
        figures("loop a group g: file = gone.txt\n", tmp_path)
    with pytest.raises(GarbledInput):
        read_loops("loop a group g: file = a.txt\nloop a group g: file = b.txt\n")
    rows = [(10.0 ** (k / 4), 1e3 / (1 + k), -k) for k in range(40)]
    faults = {"nan.txt": (12, 1, float("nan")), "zero.txt": (12, 1, 0.0), "back.txt": (12, 0, rows[10][0])}
    for name, (row, column, value) in faults.items():
        changed = [list(point) for point in rows]
        changed[row][column] = value
        write(tmp_path / name, *zip(*changed))
        with pytest.raises(GarbledInput):
            read_loop_gain(tmp_path / name)
    (tmp_path / "short.txt").write_text("".join(f" {f:.6e} {m:.6e}\n" for f, m, _ in rows))
    with pytest.raises(GarbledInput):
        read_loop_gain(tmp_path / "short.txt")
    write(tmp_path / "good.txt", *zip(*rows))
    assert len(read_loop_gain(tmp_path / "good.txt")[0]) == 40
