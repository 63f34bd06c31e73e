#!/usr/bin/env python3
# Clamp term: seeded transient against .noise

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from enc import GarbledInput, clamp_noise, integrate, read_spectrum  # noqa: E402

FIRST_RELEASE = 1.8e-6
PERIOD = 4.6e-6
RELEASES = 40
STEP_TIME = 1e-6
STEP = 10e-3
DELAY = 1e-6


def read_columns(path, columns):
    """Time and value columns of a wrdata file."""
    path = Path(path)
    if not path.exists():
        raise GarbledInput(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "0123456789-+.":
            if len(fields) != 1 + columns:
                raise GarbledInput(f"{path.name}: expected {1 + columns} columns")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise GarbledInput(f"{path.name} holds fewer than two points")
    return [row[0] for row in rows], [[row[1 + k] for row in rows] for k in range(columns)]


def sample(times, values, when):
    """Linear interpolation of a waveform at one time."""
    if not times[0] <= when <= times[-1]:
        raise GarbledInput(f"{when} lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    t1, t2 = times[low], times[high]
    return values[low] if t2 == t1 else values[low] + (values[high] - values[low]) * (when - t1) / (t2 - t1)


def variance(values):
    mean = sum(values) / len(values)
    return sum((value - mean) ** 2 for value in values) / (len(values) - 1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        frequencies, (shaping,) = read_spectrum(folder / "check_shape.txt")
        _, (clamped,) = read_spectrum(folder / "check_clamp.txt")
        predicted_shape = math.sqrt(integrate(frequencies, [value * value for value in shaping]))
        predicted_clamp = math.sqrt(integrate(frequencies, [value * value for value in clamped]))
        kept = clamp_noise(frequencies, clamped, shaping)

        times, (hold,) = read_columns(folder / "check_step.txt", 1)
        weight = (sample(times, hold, STEP_TIME + DELAY) - sample(times, hold, STEP_TIME - 1e-9)) / STEP

        times, (cd, hold) = read_columns(folder / "check_run.txt", 2)
        releases = [FIRST_RELEASE + k * PERIOD for k in range(1, RELEASES)]
        at_release = [sample(times, cd, when - 5e-9) for when in releases]
        late_shaping = [sample(times, cd, when + 2.75e-6) for when in releases]
        hold_early = [sample(times, hold, when + DELAY) for when in releases]
        hold_late = [sample(times, hold, when + 2.7e-6) for when in releases]
    except (GarbledInput, ValueError) as error:
        print(f"error: {error}")
        return 1

    excess = max(variance(hold_early) - variance(hold_late), 0.0)
    print(f"releases = {len(releases)}")
    print(f"cd_shaping_noise_uv = {predicted_shape * 1e6:.2f}")
    print(f"cd_shaping_transient_uv = {math.sqrt(variance(late_shaping)) * 1e6:.2f}")
    print(f"cd_clamped_noise_uv = {predicted_clamp * 1e6:.2f}")
    print(f"cd_clamped_transient_uv = {math.sqrt(variance(at_release)) * 1e6:.2f}")
    print(f"cd_kept_noise_uv = {kept * 1e6:.2f}")
    print(f"hold_weight_1us = {weight:.4f}")
    print(f"hold_excess_noise_uv = {kept * abs(weight) * 1e6:.2f}")
    print(f"hold_excess_transient_uv = {math.sqrt(excess) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
