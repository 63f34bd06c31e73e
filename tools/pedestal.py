#!/usr/bin/env python3
# Pedestal after trim

import math
import os
import re
import sys
from pathlib import Path

PERIOD_NS = 10.0
TARGET = 8
OVERFLOW = 255
UNF_DELAY = -1
NO_CROSSING_DELAY = -2
POLARITIES = ("e", "h")

TRIAL_LINE = re.compile(r"^trial_([eh])_(\d+)_(trim|delay_ns) = (\S+)\s*$")
RTL = Path(__file__).resolve().parents[1] / "rtl" / "channel_ctrl.sv"


def read_count_lag(path=RTL):
    """The controller's count lag in cycles, from its localparam."""
    match = re.search(r"localparam\s+int\s+COUNT_LAG\s*=\s*(\d+)\s*;", Path(path).read_text())
    if not match:
        raise GarbledInput(f"{path} has no COUNT_LAG localparam")
    return int(match[1])


class GarbledInput(ValueError):
    pass


def count_code(delay_ns, period_ns=PERIOD_NS, lag=0):
    """Code that the controller counts for a comparator change delay_ns after RUN rose.

    The count reaches ceil(delay/T) + 1 cycles; the code is that less the lag,
    and 0 (UNF) where the change came within the lag.
    """
    if not (math.isfinite(delay_ns) and math.isfinite(period_ns)) or period_ns <= 0:
        raise GarbledInput(f"cannot count a delay of {delay_ns} ns with a period of {period_ns} ns")
    if delay_ns < 0:
        raise GarbledInput(f"negative delay {delay_ns} ns")
    if lag < 0 or lag != int(lag):
        raise GarbledInput(f"count lag {lag} is not a whole number of cycles")
    count = math.ceil(delay_ns / period_ns) + 1
    if count < lag:
        return 0
    return min(count - lag, OVERFLOW)


def trial_code(delay_ns, period_ns=PERIOD_NS, lag=0):
    """Code for a delay as the deck prints it, where -1 is UNF and -2 no crossing."""
    if delay_ns == UNF_DELAY:
        return 0
    # Read a trial without a crossing as an overflow, because the counter
    # runs on past the end of the trial.
    if delay_ns == NO_CROSSING_DELAY:
        return OVERFLOW
    return count_code(delay_ns, period_ns, lag)


def read_trials(text):
    """Trials per polarity, each a list of (trim, delay_ns) in the order tried."""
    found = {side: {} for side in POLARITIES}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("trial_"):
            continue
        match = TRIAL_LINE.match(line)
        if not match:
            raise GarbledInput(f"line {number}: garbled trial line '{line}'")
        side, trial, kind, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise GarbledInput(f"line {number}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise GarbledInput(f"line {number}: '{value}' is not finite")
        entry = found[side].setdefault(int(trial), {})
        if kind in entry:
            raise GarbledInput(f"line {number}: second {kind} for trial {side} {trial}")
        entry[kind] = number_value

    trials = {}
    for side in POLARITIES:
        numbers = sorted(found[side])
        if not numbers:
            raise GarbledInput(f"no trial for polarity {side}")
        if numbers != list(range(1, len(numbers) + 1)):
            raise GarbledInput(f"trials {numbers} of polarity {side} are not numbered 1 to {len(numbers)}")
        rows = []
        for trial in numbers:
            entry = found[side][trial]
            for kind in ("trim", "delay_ns"):
                if kind not in entry:
                    raise GarbledInput(f"trial {side} {trial} has no {kind} line")
            trim = entry["trim"]
            if trim != int(trim) or not 0 <= trim <= 31:
                raise GarbledInput(f"trial {side} {trial}: trim {trim} is not a code from 0 to 31")
            if any(trim == previous for previous, _ in rows):
                raise GarbledInput(f"trial {side} {trial}: trim {int(trim)} was already tried")
            rows.append((int(trim), entry["delay_ns"]))
        trials[side] = rows
    return trials


def pick(candidates, target=TARGET):
    """Trim and code closest to target from (trim, code) pairs in the order tried.

    A tie between codes on both sides of target goes to the higher code,
    which keeps more margin against underflow. Equal codes go to the one
    tried first.
    """
    if not candidates:
        raise GarbledInput("no candidate to pick from")
    order = sorted(range(len(candidates)), key=lambda i: (abs(candidates[i][1] - target), -candidates[i][1], i))
    return candidates[order[0]]


def judge(text, period_ns=PERIOD_NS, lag=0):
    """Figures from the deck's log; raises GarbledInput where they cannot be formed."""
    trials = read_trials(text)
    figures = {}
    errors = {}
    for side in POLARITIES:
        codes = []
        for number, (trim, delay_ns) in enumerate(trials[side], 1):
            code = trial_code(delay_ns, period_ns, lag)
            print(f"trial {side} {number}: trim {trim}, delay {delay_ns:g} ns, code {code}", flush=True)
            if code == OVERFLOW:
                raise GarbledInput(f"trial {side} {number} at trim {trim} reads code 255 "
                                   "(no comparator change within the trial, or an overflow)")
            codes.append((trim, code))
        trim, code = pick(codes)
        errors[side] = abs(code - TARGET)
        figures[f"trim_{side}"] = trim
        figures[f"pedestal_{side}"] = code
        figures[f"pedestal_untrimmed_{side}"] = codes[0][1]
    # Steps left to the nearer end of the trim range, for the worse polarity
    margin = min(min(figures[f"trim_{side}"], 31 - figures[f"trim_{side}"]) for side in POLARITIES)
    figures = {"pedestal_error_lsb": max(errors.values()), "trim_margin_steps": margin, **figures}
    return figures


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("error: SIGNOFF_DIR is not set; run this script as the post of bench pedestal")
        return 1
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.exists():
        print(f"error: {log} is missing")
        return 1
    print(f"pedestal at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}: "
          f"reading {log}", flush=True)
    try:
        figures = judge(log.read_text(errors="replace"), lag=read_count_lag())
    except GarbledInput as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
