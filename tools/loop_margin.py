#!/usr/bin/env python3
# Phase margin of loop gains at every unity crossing

import math
import re
import sys
from pathlib import Path

import numpy as np

from inl import GarbledInput
from model import read_columns
from post import run_post

LOOP_LINE = re.compile(r"^loop (\w+) group (\w+): file = (\S+)\s*$")


def read_loops(text):
    """Each loop gain that the deck announces: tag, the figure that takes its worst margin, and its file."""
    loops = {}
    for line in text.splitlines():
        match = LOOP_LINE.match(line.strip())
        if not match:
            continue
        tag, group, name = match.groups()
        if tag in loops:
            raise GarbledInput(f"loop {tag} announced twice")
        loops[tag] = (group, name)
    return loops


def read_loop_gain(path):
    """Frequency, magnitude and phase in degrees of a wrdata file."""
    data = read_columns(path, 3)
    if not np.all(np.isfinite(data)) or np.any(data[:, :2] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise GarbledInput(f"{Path(path).name}: frequency and magnitude must be positive and frequency must rise")
    return tuple(list(column) for column in data.T)


def unwrap(phase):
    """Phase in degrees made continuous from its first point."""
    out = [phase[0]]
    for value in phase[1:]:
        step = value - out[-1]
        out.append(out[-1] + step - 360 * round(step / 360))
    return out


def crossings(frequency, magnitude, phase):
    """Frequency and phase margin at every unity crossing, in either direction.

    Each crossing is interpolated in log magnitude against log frequency, and
    the margin is 180 degrees plus the continuous phase there.
    """
    if magnitude[0] <= 1:
        raise GarbledInput("the loop gain starts at or below unity")
    if magnitude[-1] >= 1:
        raise GarbledInput("the loop gain is still at or above unity at the end of the sweep")
    phase = unwrap(phase)
    found = []
    for k in range(1, len(frequency)):
        a, b = math.log(magnitude[k - 1]), math.log(magnitude[k])
        if (a >= 0) == (b >= 0):
            continue
        x = a / (a - b)
        f = math.exp(math.log(frequency[k - 1]) + x * (math.log(frequency[k]) - math.log(frequency[k - 1])))
        found.append((f, 180 + phase[k - 1] + x * (phase[k] - phase[k - 1])))
    return found


def figures(text, folder):
    """First crossover, count of crossings and worst margin of each loop, and the worst of each group."""
    loops = read_loops(text)
    if not loops:
        raise GarbledInput("the log announces no loop gain")
    found, groups = {}, {}
    for tag, (group, name) in loops.items():
        points = crossings(*read_loop_gain(Path(folder) / name))
        worst = min(margin for _, margin in points)
        found[f"{tag}_fc_hz"] = points[0][0]
        found[f"{tag}_crossings"] = len(points)
        found[f"{tag}_pm_deg"] = worst
        groups[group] = min(worst, groups.get(group, worst))
        print(f"loop {tag}: " + ", ".join(f"{f:.4g} Hz {margin:.1f} deg" for f, margin in points), flush=True)
    found.update(groups)
    return found


def main():
    return run_post("loop margins", figures, digits=6)


if __name__ == "__main__":
    sys.exit(main())
