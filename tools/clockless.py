#!/usr/bin/env python3
# Codes of the benches that replay the controller with sources

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pedestal import NO_CROSSING_DELAY, UNF_DELAY, GarbledInput, read_count_lag, trial_code  # noqa: E402

RUN_LINE = re.compile(r"^conversion (\w+): t0 = (\S+) polarity = (\S+) threshold = (\S+) file = (\S+)\s*$")


def read_runs(text):
    """Each conversion that the deck announces: tag, RUN's rising time, polarity, threshold and waveform file."""
    runs = {}
    for line in text.splitlines():
        match = RUN_LINE.match(line.strip())
        if not match:
            continue
        tag, t0, polarity, threshold, name = match.groups()
        try:
            t0 = float(t0)
            polarity = int(float(polarity))
            threshold = float(threshold)
        except ValueError:
            raise GarbledInput(f"garbled conversion line '{line.strip()}'") from None
        if polarity not in (0, 1) or t0 <= 0 or not 0.3 < threshold < 0.9:
            raise GarbledInput(f"conversion {tag}: polarity {polarity}, t0 {t0} or threshold {threshold} out of range")
        if tag in runs:
            raise GarbledInput(f"conversion {tag} announced twice")
        runs[tag] = (t0, polarity, threshold, name)
    return runs


def read_waveform(path):
    """Time and comparator output columns of a wrdata file."""
    path = Path(path)
    if not path.exists():
        raise GarbledInput(f"{path} is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != 2:
            raise GarbledInput(f"{path.name} line {number}: expected 2 columns")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise GarbledInput(f"{path.name} line {number}: not a number") from None
        if times and time < times[-1]:
            raise GarbledInput(f"{path.name} line {number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise GarbledInput(f"{path.name} holds fewer than two points")
    return times, values


def trip_delay(times, values, t0, polarity, threshold):
    """Delay in ns from t0 to the comparator's trip, as the pedestal deck prints it.

    The output rises on a trip for electrons (polarity 0) and falls for holes.
    -1 marks an output already tripped at t0 (UNF), -2 no trip after t0.
    """
    if not times[0] <= t0 <= times[-1]:
        raise GarbledInput(f"t0 {t0} lies outside the waveform")
    index = max(k for k, time in enumerate(times) if time <= t0)
    high = values[index] > threshold
    if high != bool(polarity):
        return UNF_DELAY
    for k in range(index + 1, len(times)):
        if (values[k] > threshold) != high:
            t1, t2, v1, v2 = times[k - 1], times[k], values[k - 1], values[k]
            crossing = t1 + (threshold - v1) * (t2 - t1) / (v2 - v1)
            return (max(crossing, t0) - t0) * 1e9
    return NO_CROSSING_DELAY


def codes(text, folder, lag):
    """Code of every announced conversion, counted as the controller does."""
    runs = read_runs(text)
    if not runs:
        raise GarbledInput("the log announces no conversion")
    found = {}
    for tag, (t0, polarity, threshold, name) in runs.items():
        times, values = read_waveform(Path(folder) / name)
        delay = trip_delay(times, values, t0, polarity, threshold)
        found[tag] = trial_code(delay, lag=lag)
        print(f"conversion {tag}: delay {delay:.2f} ns, code {found[tag]}", flush=True)
    return found


def need(found, *tags):
    missing = [tag for tag in tags if tag not in found]
    if missing:
        raise GarbledInput(f"no conversion {', '.join(missing)}")
    return [found[tag] for tag in tags]


def read_charge(text):
    """Charge of the conversion bench's hits in fC."""
    found = re.findall(r"(?m)^charge_fc = (\S+)\s*$", text)
    if len(found) != 1:
        raise GarbledInput(f"expected one charge_fc line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise GarbledInput(f"charge_fc '{found[0]}' is not a number") from None


def convert_figures(found, charge_fc=48):
    """Codes of both polarities against the nominal 8 + 1 code per fC."""
    elec, hole = need(found, "elec", "hole")
    nominal = 8 + charge_fc
    return {"code_elec": elec, "code_hole": hole, "code_error_lsb": max(abs(elec - nominal), abs(hole - nominal))}


def pileup_figures(found):
    figures = {}
    errors = []
    for polarity in ("elec", "hole"):
        alone, big, late = need(found, f"{polarity}_alone", f"{polarity}_big", f"{polarity}_late")
        figures.update({f"code_alone_{polarity}": alone, f"code_big_{polarity}": big, f"code_late_{polarity}": late})
        errors.append(abs(late - alone))
    figures["pileup_error_lsb"] = max(errors)
    return figures


def testmode_figures(found):
    injected, external = need(found, "injected", "external")
    return {"code_injected": injected, "code_external": external, "testmode_error_lsb": abs(injected - external)}


FIGURES = {"convert": convert_figures, "pileup": pileup_figures, "testmode": testmode_figures}


def main(argv):
    if len(argv) != 1 or argv[0] not in FIGURES:
        print(f"usage: clockless.py {{{','.join(FIGURES)}}}")
        return 1
    if "SIGNOFF_DIR" not in os.environ:
        print("error: SIGNOFF_DIR is not set; run this script as a bench's post")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    print(f"{argv[0]} at {os.environ.get('SIGNOFF_CORNER', '?')}: reading {log}", flush=True)
    try:
        if not log.exists():
            raise GarbledInput(f"{log} is missing")
        text = log.read_text(errors="replace")
        found = codes(text, folder, read_count_lag())
        figures = convert_figures(found, read_charge(text)) if argv[0] == "convert" else FIGURES[argv[0]](found)
    except GarbledInput as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
