#!/usr/bin/env python3
# High-frequency content of the idling chain

import re
import sys
from pathlib import Path

import numpy as np

from inl import GarbledInput
from model import read_columns
from post import run_post

BAND_HZ = 20e6
STEP_S = 0.25e-9
NODES = ("csaout", "shout")

RUN_LINE = re.compile(r"^idle (\w+): from = (\S+) file = (\S+)\s*$")


def read_runs(text):
    """Each idle run that the deck announces: side, start of the analysed window and waveform file."""
    runs = {}
    for line in text.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match:
            continue
        side, start, name = match.groups()
        try:
            start = float(start)
        except ValueError:
            raise GarbledInput(f"garbled idle line '{line.strip()}'") from None
        if not start > 0:
            raise GarbledInput(f"idle {side}: window start {start} out of range")
        if side in runs:
            raise GarbledInput(f"idle {side} announced twice")
        runs[side] = (start, name)
    return runs


def band_rms(times, values, start, band_hz=BAND_HZ, step=STEP_S):
    """RMS of what lies above band_hz in values from start to the end.

    The window is resampled on a uniform grid, its straight-line trend is
    removed and a Hann window applied, and the power of the bins above
    band_hz is summed with the window's own power correction.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not times[0] <= start < times[-1]:
        raise GarbledInput(f"window start {start} lies outside the waveform")
    if not np.all(np.isfinite(values)):
        raise GarbledInput("the waveform holds a value that is not a number")
    grid = np.arange(start, times[-1], step)
    if len(grid) < 256 or 2 * band_hz >= 1 / step:
        raise GarbledInput(f"window of {len(grid)} points at {step} s is too short for {band_hz} Hz")

    # detrend and window
    samples = np.interp(grid, times, values)
    samples = samples - np.polyval(np.polyfit(grid - grid[0], samples, 1), grid - grid[0])
    window = np.hanning(len(samples))
    spectrum = np.fft.rfft(samples * window)
    frequencies = np.fft.rfftfreq(len(samples), step)

    # sum one-sided power above the band edge
    power = 2 * np.abs(spectrum) ** 2 / (len(samples) ** 2 * np.mean(window ** 2))
    if len(samples) % 2 == 0:
        power[-1] /= 2
    return float(np.sqrt(np.sum(power[frequencies > band_hz])))


def figures(text, folder):
    """Content above the band edge of each node and side in uV rms, and the largest of them."""
    runs = read_runs(text)
    if not runs:
        raise GarbledInput("the log announces no idle run")
    found = {}
    for side, (start, name) in runs.items():
        data = read_columns(Path(folder) / name, 1 + len(NODES))
        for index, node in enumerate(NODES, 1):
            found[f"{node}_above_20mhz_{side}_uv"] = band_rms(data[:, 0], data[:, index], start) * 1e6
        print(f"idle {side}: {len(data)} points from {start:.3g} s", flush=True)
    found["ringing_uv"] = max(found.values())
    return found


def main():
    return run_post("idle", figures)


if __name__ == "__main__":
    sys.exit(main())
