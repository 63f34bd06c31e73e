#!/usr/bin/env python3
# Phase margin of loop gains at every unity crossing

import math
import os
import re
import sys
from pathlib import Path

LOOP_LINE = re.compile(r"^loop (\w+) group (\w+): file = (\S+)\s*$")


class GarbledInput(ValueError):
    pass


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
    path = Path(path)
    if not path.exists():
        raise GarbledInput(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != 3:
            raise GarbledInput(f"{path.name} line {number}: expected 3 columns")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise GarbledInput(f"{path.name} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row) or row[0] <= 0 or row[1] <= 0:
            raise GarbledInput(f"{path.name} line {number}: frequency and magnitude must be positive")
        if rows and row[0] <= rows[-1][0]:
            raise GarbledInput(f"{path.name} line {number}: frequency does not rise")
        rows.append(row)
    if len(rows) < 2:
        raise GarbledInput(f"{path.name} holds fewer than two points")
    return tuple(list(column) for column in zip(*rows))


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
    if "SIGNOFF_DIR" not in os.environ:
        print("error: SIGNOFF_DIR is not set; run this script as a bench's post")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    print(f"loop margins at {os.environ.get('SIGNOFF_CORNER', '?')}: reading {log}", flush=True)
    try:
        if not log.exists():
            raise GarbledInput(f"{log} is missing")
        found = figures(log.read_text(errors="replace"), folder)
    except GarbledInput as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
