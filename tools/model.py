#!/usr/bin/env python3
# Block figures for the real-number model, and the model's codes

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from inl import GarbledInput

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "tb" / "records_tb.sv", ROOT / "rtl" / "channel_model.sv", ROOT / "rtl" / "channel_ctrl.sv"]

# The front end's gain is tabled at these charges, none of them one of the
# transfer's five, and the CSA and shaper timing are read at the middle one.
FRONT_CHARGES_FC = (6.0, 30.0, 90.0, 160.0, 250.0)
FRONT_REFERENCE = 2

# Hold and rundown bench: the hold starts near the baseline and near full
# scale on the signal side, the slope is read near both ends of the long run,
# and the trim is stepped this far each way for its step.
BACK_NEAR_MV = 60.0
BACK_FAR_MV = 320.0
SLOPE_LOW_MV = (80.0, 30.0)
TRIM_SPAN = 4


def read_columns(path, columns):
    """Time and value columns of a wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise GarbledInput(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != columns:
            raise GarbledInput(f"{path.name} line {number}: expected {columns} columns, found {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise GarbledInput(f"{path.name} line {number}: not a number") from None
    if len(rows) < 10:
        raise GarbledInput(f"{path.name} holds {len(rows)} points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise GarbledInput(f"{path.name}: the first column runs backwards")
    return data


def hold_shape(time_ns, peak_ns, track_ns):
    """Hold response to a unit CSA step through a CR-RC shaper of unit peak and the track pole."""
    a, b = 1.0 / peak_ns, 1.0 / track_ns
    c = a - b
    time_ns = np.asarray(time_ns, dtype=float)
    if abs(c) < 1e-9 * a:
        return math.e * a * b * np.exp(-b * time_ns) * time_ns ** 2 / 2
    return math.e * a * b * (np.exp(-b * time_ns) - np.exp(-a * time_ns) * (1 + c * time_ns)) / c ** 2


def hold_peak_time(peak_ns, track_ns):
    grid = np.linspace(1.0, 6.0 * (peak_ns + track_ns), 60001)
    return float(grid[np.argmax(hold_shape(grid, peak_ns, track_ns))])


def fit_track(peak_ns, hold_peak_ns):
    """Track pole that puts the model's hold peak where the front end's is."""
    low, high = 1.0, 20.0 * hold_peak_ns
    if not hold_peak_time(peak_ns, low) < hold_peak_ns < hold_peak_time(peak_ns, high):
        raise GarbledInput(f"no track pole puts the hold's peak at {hold_peak_ns:.0f} ns behind a {peak_ns:.0f} ns shaper")
    for _ in range(60):
        middle = (low + high) / 2
        if hold_peak_time(peak_ns, middle) < hold_peak_ns:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def front_end(data, hits, sample_delay, sign):
    """CSA step, shaper peak and hold figures of each hit, from columns time, csaout, shout, hold, vbl.

    hits maps a name to the hit's charge in fC and start time; sign is +1 where the CSA
    output rises with the signal (electrons) and -1 for holes. The shaper
    inverts, so the shaper and hold move by -sign.
    """
    time, csa, shaper, hold, vbl = (data[:, k] for k in range(5))
    figures = {}
    for name, (charge, start) in hits.items():
        if not (time[0] < start - 20e-9 and start + 3e-6 < time[-1]):
            raise GarbledInput(f"the waveform does not cover the hit at {start * 1e6:.2f} us")
        before = start - 10e-9
        window = (time > start) & (time < start + 2.5e-6)
        csa_step = sign * (np.interp(start + 300e-9, time, csa) - np.interp(before, time, csa))
        shaper_signal = -sign * (shaper[window] - np.interp(before, time, shaper))
        hold_signal = -sign * (hold[window] - np.interp(before, time, hold))
        sample = -sign * (np.interp(start + sample_delay, time, hold) - np.interp(before, time, hold))
        baseline = -sign * (np.interp(start + sample_delay, time, hold) - np.interp(start + sample_delay, time, vbl))
        figures[name] = {
            "csa_mv": 1e3 * csa_step,
            "shaper_peak_mv": 1e3 * float(shaper_signal.max()),
            "shaper_peak_ns": 1e9 * (float(time[window][np.argmax(shaper_signal)]) - start),
            "hold_peak_ns": 1e9 * (float(time[window][np.argmax(hold_signal)]) - start),
            "sample_mv": 1e3 * sample,
            "baseline_mv": 1e3 * baseline,
        }
    return figures


# Time constants tried for VBL's recovery
REFERENCE_TAUS_NS = (200.0, 300.0, 500.0, 800.0, 1200.0, 1600.0, 2000.0, 2500.0, 3000.0, 4000.0, 5000.0)
REFERENCE_SPAN = 5.5e-6
REFERENCE_STEP = 5e-9


def low_pass(values, tau_ns, step_ns):
    factor = 1.0 - math.exp(-step_ns / tau_ns)
    out, state = np.zeros_like(values), 0.0
    for k, value in enumerate(values):
        state += (value - state) * factor
        out[k] = state
    return out


def reference_fit(data, start, sign):
    """How VBL follows the hold: a direct gain and a low-passed one, both towards the signal.

    data holds columns time, csaout, shout, hold, vbl around a hit at start.
    The comparator's input pair pulls VBL with the hold, and the reference's
    filter lets it recover.
    """
    time, hold, vbl = data[:, 0], data[:, 3], data[:, 4]
    grid = np.arange(start - 50e-9, start + REFERENCE_SPAN, REFERENCE_STEP)
    if grid[-1] > time[-1]:
        raise GarbledInput("the waveform ends before the reference has recovered")
    held = -1e3 * sign * (np.interp(grid, time, hold) - np.interp(start - 10e-9, time, hold))
    moved = 1e3 * sign * (np.interp(grid, time, vbl) - np.interp(start - 10e-9, time, vbl))
    best = None
    for tau in REFERENCE_TAUS_NS:
        basis = np.column_stack([held, low_pass(held, tau, REFERENCE_STEP * 1e9)])
        gains, *_ = np.linalg.lstsq(basis, moved, rcond=None)
        rms = float(np.sqrt(np.mean((moved - basis @ gains) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, tau, gains)
    rms, tau, gains = best
    return {"ref_direct_gain": float(gains[0]), "ref_slow_gain": float(gains[1]), "ref_slow_ns": tau, "ref_rms_mv": rms}


def threshold(data, sign, level):
    """Offset from the baseline, towards the signal, where the comparator's output crosses level.

    Columns are voff and v(cmp). The hold sits voff above VBL, so the signal
    side is sign * -voff for electrons' sign +1.
    """
    offset, output = data[:, 0], data[:, 1]
    above = output > level
    flips = np.nonzero(above[1:] != above[:-1])[0]
    if len(flips) != 1:
        raise GarbledInput(f"the comparator crossed {len(flips)} times in the sweep, not once")
    k = flips[0]
    crossing = offset[k] + (level - output[k]) * (offset[k + 1] - offset[k]) / (output[k + 1] - output[k])
    return -sign * 1e3 * crossing


def back_end(data, t0, sign, level, polarity, threshold_mv):
    """Track step, rundown slope near both ends of the run, and the comparator's decision time.

    Columns are time, hold, vbl and cmp. Slopes are taken against VBL as it
    was before t0, because VBL itself moves with the hold; the decision time
    runs from the moment the hold passes the threshold against the moving VBL.
    """
    time, hold, vbl, output = (data[:, k] for k in range(4))
    reference = np.interp(t0 - 5e-9, time, vbl)
    signal = -sign * (hold - reference)
    relative = -sign * (hold - vbl)

    # Slope after the start, extrapolated back to t0 for the step
    early, late = t0 + 100e-9, t0 + 300e-9
    s_early, s_late = np.interp(early, time, signal), np.interp(late, time, signal)
    slope_high = (s_early - s_late) / (late - early)
    if slope_high <= 0:
        raise GarbledInput(f"the rundown does not move the hold back towards the baseline (slope {slope_high:.3g} V/s)")
    at_t0 = s_early + slope_high * (early - t0)
    step = at_t0 - np.interp(t0 - 5e-9, time, signal)

    # Slope near the baseline, where the run starts far enough
    running = time > t0
    top, bottom = (1e-3 * value for value in SLOPE_LOW_MV)
    slope_low = None
    if at_t0 > 2 * top:
        if not signal[running].min() < bottom:
            raise GarbledInput(f"the hold did not run from {at_t0 * 1e3:.0f} mV through {top * 1e3:.0f} and {bottom * 1e3:.0f} mV")
        falling_time, falling_signal = time[running][::-1], signal[running][::-1]
        t_top, t_bottom = np.interp(top, falling_signal, falling_time), np.interp(bottom, falling_signal, falling_time)
        slope_low = (top - bottom) / (t_bottom - t_top) * 1e-6

    # Hold passing the threshold
    passed = np.nonzero(running & (relative < 1e-3 * threshold_mv))[0]
    if len(passed) == 0 or passed[0] == 0:
        raise GarbledInput(f"the hold did not pass the threshold at {threshold_mv:.2f} mV")
    k = passed[0]
    crossing = time[k - 1] + (1e-3 * threshold_mv - relative[k - 1]) * (time[k] - time[k - 1]) / (relative[k] - relative[k - 1])

    # Trip of the comparator
    index = max(k for k, value in enumerate(time) if value <= t0)
    if (output[index] > level) != bool(polarity):
        raise GarbledInput("the comparator had already tripped when the rundown started")
    trip = None
    for k in range(index + 1, len(time)):
        if (output[k] > level) != bool(polarity):
            trip = time[k - 1] + (level - output[k - 1]) * (time[k] - time[k - 1]) / (output[k] - output[k - 1])
            break
    if trip is None:
        raise GarbledInput("the comparator did not trip in the rundown")
    return {"step_mv": 1e3 * step, "start_mv": 1e3 * at_t0, "trip_ns": 1e9 * (trip - t0), "delay_ns": 1e9 * (trip - crossing),
            "slope_high_mv_ns": slope_high * 1e-6, "high_mv": 1e3 * (at_t0 + s_late) / 2,
            "slope_low_mv_ns": slope_low, "low_mv": 1e3 * (top + bottom) / 2}


def parameters(front, thresholds, back, sample_ns, trim_code, holes):
    """The model's plusargs from the block figures."""
    middle = front[f"q{FRONT_REFERENCE}"]
    cf_pf = FRONT_CHARGES_FC[FRONT_REFERENCE] / middle["csa_mv"]
    peak_ns = middle["shaper_peak_ns"]
    track_ns = fit_track(peak_ns, middle["hold_peak_ns"])

    # Gain at the sample against the CSA step, relative to the middle charge's
    shape = float(hold_shape(sample_ns, peak_ns, track_ns))
    gains = [front[f"q{index}"]["sample_mv"] / (charge / cf_pf * shape) for index, charge in enumerate(FRONT_CHARGES_FC)]
    table = {}
    for index, (charge, value) in enumerate(zip(FRONT_CHARGES_FC, gains), 1):
        table[f"front_mv_{index}"] = charge / cf_pf
        table[f"front_gain_{index}"] = value / gains[FRONT_REFERENCE]

    # Comparator and rundown
    # A larger trim code moves the threshold away from the signal for
    # electrons and towards it for holes, as the model assumes.
    level, low, high = thresholds
    if not (low < level < high if holes else high < level < low):
        raise GarbledInput(f"the threshold moves the wrong way with the trim code: {low:.2f}, {level:.2f} and {high:.2f} mV "
                           f"at codes {trim_code - TRIM_SPAN}, {trim_code} and {trim_code + TRIM_SPAN}")
    near, far = back
    if far["slope_low_mv_ns"] is None:
        raise GarbledInput("the long rundown gives no slope near the baseline")
    per_mv = (far["slope_high_mv_ns"] - far["slope_low_mv_ns"]) / (far["high_mv"] - far["low_mv"])
    slope = far["slope_low_mv_ns"] - per_mv * far["low_mv"]
    slope_per_v = 1e3 * per_mv / slope

    # Track switch's step, against the held level
    levels = [run["start_mv"] - run["step_mv"] for run in back]
    step_per_mv = (far["step_mv"] - near["step_mv"]) / (levels[1] - levels[0])
    return {
        "cf_pf": cf_pf,
        "shaper_gain": gains[FRONT_REFERENCE],
        "peak_ns": peak_ns,
        "track_ns": track_ns,
        "baseline_mv": front["zero"]["baseline_mv"],
        "track_step_mv": near["step_mv"] - step_per_mv * levels[0],
        "track_step_per_v": step_per_mv,
        "slope_mv_ns": slope,
        "slope_per_v": slope_per_v,
        "threshold_mv": level,
        "delay_ns": near["delay_ns"],
        "trim_step_mv": abs(high - low) / (2 * TRIM_SPAN),
        "trim_code": trim_code,
        **table,
    }


def run_model(folder, plusargs, charges_fc, holes, trim_code):
    """Compile the model with the controller in folder, convert each charge, and return the codes."""
    folder = Path(folder)
    image = folder / "transfer_model.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in MODEL_SOURCES],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise GarbledInput(f"iverilog failed: {compile_run.stderr.strip() or compile_run.stdout.strip()}")
    charges = folder / "transfer_charges.txt"
    charges.write_text("".join(f"{charge:g}\n" for charge in charges_fc))
    arguments = [f"+{name}={value:.6g}" for name, value in plusargs.items()]
    arguments += [f"+holes={int(holes)}", f"+trim={trim_code}", f"+charges={charges.name}"]
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, cwd=folder)
    (folder / "transfer_model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout:
        raise GarbledInput(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return read_model_codes(done.stdout, len(charges_fc))


def read_model_codes(text, count):
    found = [int(value) for value in re.findall(r"(?m)^hit \d+ q \S+ code (\d+) ", text)]
    if len(found) != count:
        raise GarbledInput(f"the model printed {len(found)} codes, not {count}")
    return found
