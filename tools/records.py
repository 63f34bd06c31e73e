#!/usr/bin/env python3
# Records of the model's transfer, the noise and the pulse

import collections
import dataclasses
import math
import os
import re
import statistics
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import transfer  # noqa: E402
from hit import _toml  # noqa: E402
from inl import FULL_SCALE_CODES, OVERFLOW_CODE, GarbledInput, linearity  # noqa: E402

FOLDER = ROOT / "build" / "records"
MODEL_FOLDER = FOLDER / "model"
SCRATCH = FOLDER / "records.toml"
CONFIG = ROOT / "signoff" / "channel.toml"
LIMITS = ROOT / "signoff" / "channel.limits.toml"
DOC = ROOT / "doc"
REPORT = DOC / "records.md"
MODEL = ROOT / "rtl" / "channel_model.sv"
MODEL_SOURCES = [ROOT / "tb" / "records_tb.sv", MODEL, ROOT / "rtl" / "channel_ctrl.sv"]

# Two simulations at most at any time, SPICE or Icarus
SIMULATIONS = threading.Semaphore(2)

CORNERS = ("tt", "ss_cold", "ff_hot")
CDET_PF = (2, 5, 10, 15, 20)
ELECTRONS_PER_FC = 1e-15 / 1.602177e-19

# Ramp from below code 9 to past the overflow
# The ramp ends 8 fC beyond the overflow of the transistor points' straight
# line, and never below 250 fC, because the holes' gain is some 4 % lower.
RAMP_START_FC = -4.0
RAMP_STOP_FC = 250.0
RAMP_BEYOND_FC = 8.0
RAMP_STEP_FC = 0.02
RAMP_PARTS = 2
FIRST_CODE = 9

# Noise runs: a long series at 48 fC, and one that sits one ENC above the
# code edge nearest 48 fC, where the share of the lower code gives the noise
HISTOGRAM_FC = 48.0
HISTOGRAM_RUNS = ((1, 10000), (2, 10000))
EDGE_RUN = (3, 5000)
FINE_STEP_FC = 0.001
FINE_SPAN_FC = 0.03

# The last code, 255, also reads out when the comparator trips on the
# count's last cycle, so OVF is taken as one code above it.
OVERFLOW = OVERFLOW_CODE + 1

# Figures of the model that no block of the transfer bench gives
NOT_FROM_BLOCKS = ("cinj_ff", "vinj_v", "enc_e", "step_ns")

PULSE_CHARGES_FC = (48.0, 240.0)
PULSE_SPAN = 4.5e-6
PLOT_SIZE = (8.0, 5.0)
PLOT_DPI = 100
PLOT_LIMIT_BYTES = 100_000

OUTPUT_LOCK = threading.Lock()
STARTED = time.monotonic()


def say(text):
    with OUTPUT_LOCK:
        print(f"[{(time.monotonic() - STARTED) / 60:5.1f} min] {text}", flush=True)


class RunFailed(RuntimeError):
    pass


# Staircase and histogram figures

@dataclasses.dataclass
class Staircase:
    edges: dict
    lsb_fc: float
    offset_fc: float
    dnl: dict
    inl: dict
    missing: list
    reversals: list

    @property
    def gain(self):
        return 1.0 / self.lsb_fc

    @property
    def max_dnl(self):
        return max(self.dnl.items(), key=lambda item: abs(item[1]))

    @property
    def max_inl(self):
        return max(self.inl.items(), key=lambda item: abs(item[1]))

    @property
    def inl_pct(self):
        return abs(self.max_inl[1]) / FULL_SCALE_CODES * 100


def _charge(value, what):
    if isinstance(value, bool):
        raise GarbledInput(f"{what} is {value!r}, not a charge")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise GarbledInput(f"{what} is {value!r}, not a charge") from None
    if not math.isfinite(number):
        raise GarbledInput(f"{what} is {value!r}, not a charge")
    return number


def _code(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= OVERFLOW:
        raise GarbledInput(f"{what} is {value!r}, not a code from 0 to {OVERFLOW_CODE} or the overflow ({OVERFLOW})")
    return int(value)


def staircase(charges_fc, codes, first=FIRST_CODE):
    """Code edges, DNL and INL from a rising charge ramp that runs from code first or below into the overflow.

    The edge of code k is taken halfway between the last charge below it and
    the first that reads k or more. DNL and INL are in LSB of the best
    straight line through the edges of codes first + 1 to the overflow; INL
    is positive where the codes sit above that line.
    """
    charges_fc, codes = list(charges_fc), list(codes)
    if len(charges_fc) != len(codes):
        raise GarbledInput(f"{len(charges_fc)} charges but {len(codes)} codes")
    if len(charges_fc) < 3:
        raise GarbledInput(f"the ramp holds {len(charges_fc)} points")

    # Check every point
    q = [_charge(value, f"charge {index}") for index, value in enumerate(charges_fc, 1)]
    c = [_code(value, f"the code at {q[index]:g} fC") for index, value in enumerate(codes)]
    for index in range(1, len(q)):
        if q[index] <= q[index - 1]:
            raise GarbledInput(f"the charges do not rise at point {index + 1} ({q[index - 1]:g} then {q[index]:g} fC)")
    if c[0] > first:
        raise GarbledInput(f"the ramp starts at code {c[0]}, above code {first}")
    if c[-1] != OVERFLOW:
        raise GarbledInput(f"the ramp ends at code {c[-1]}, short of the overflow")

    # Find each code's lower edge
    edges = {}
    for code in range(first + 1, OVERFLOW + 1):
        index = next(k for k, value in enumerate(c) if value >= code)
        edges[code] = (q[index - 1] + q[index]) / 2
    seen = set(c)
    missing = [code for code in range(first + 1, OVERFLOW) if code not in seen]
    reversals = [q[k] for k in range(1, len(c)) if c[k] < c[k - 1]]

    # Fit the line through the edges
    numbers = np.array(sorted(edges))
    places = np.array([edges[code] for code in numbers])
    lsb, offset = np.polyfit(numbers, places, 1)
    if lsb <= 0:
        raise GarbledInput(f"the code edges fall as the code rises ({lsb:.3g} fC per code)")
    inl = {int(code): float((offset + lsb * code - place) / lsb) for code, place in zip(numbers, places)}
    dnl = {code: (edges[code + 1] - edges[code]) / lsb - 1 for code in range(first + 1, OVERFLOW)}
    return Staircase(edges, float(lsb), float(offset), dnl, inl, missing, reversals)


@dataclasses.dataclass
class Histogram:
    counts: dict
    hits: int
    mean: float
    rms: float


def histogram(codes):
    """Counts of each code, and the mean and rms (about the mean) in LSB."""
    codes = [_code(value, f"entry {index}") for index, value in enumerate(codes, 1)]
    if not codes:
        raise GarbledInput("no codes to count")
    counts = dict(sorted(collections.Counter(codes).items()))
    mean = sum(codes) / len(codes)
    rms = math.sqrt(sum((code - mean) ** 2 for code in codes) / len(codes))
    return Histogram(counts, len(codes), mean, rms)


def expected_codes(charge_fc, sigma_fc, edges):
    """Share of each code for a charge with Gaussian noise of sigma_fc, from the code edges; and its mean and rms."""
    numbers = sorted(edges)
    if not numbers or sigma_fc < 0:
        raise GarbledInput("no code edges, or a negative noise")

    def above(code):
        if sigma_fc == 0:
            return float(charge_fc >= edges[code])
        return statistics.NormalDist().cdf((charge_fc - edges[code]) / sigma_fc)

    shares = {numbers[0] - 1: 1.0 - above(numbers[0])}
    for code, upper in zip(numbers, numbers[1:] + [None]):
        shares[code] = above(code) - (above(upper) if upper is not None else 0.0)
    shares = {code: share for code, share in shares.items() if share > 1e-12}
    mean = sum(code * share for code, share in shares.items())
    rms = math.sqrt(max(sum((code - mean) ** 2 * share for code, share in shares.items()), 0.0))
    return shares, mean, rms


def noise_from_edge(charge_fc, edge_fc, share_above):
    """Input noise in fC that puts share_above of the hits at charge_fc on or above a code edge."""
    if not 0 < share_above < 1:
        raise GarbledInput(f"a share of {share_above:g} above the edge gives no noise figure")
    z = statistics.NormalDist().inv_cdf(share_above)
    if abs(z) < 0.05:
        raise GarbledInput("the charge sits on the edge, where the share does not depend on the noise")
    return (charge_fc - edge_fc) / z


# Logs of the benches

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                value = float(match[2])
            except ValueError:
                continue
            if math.isfinite(value):
                found[match[1]] = value
    return found


def model_figure_names(source=MODEL):
    """The model's block figures, as its real declarations name them, less those that no block gives."""
    text = Path(source).read_text()
    scalars = re.findall(r"(?m)^\s*real\s+(\w+)\s*=", text)
    table = re.search(r"localparam\s+int\s+TABLE\s*=\s*(\d+)\s*;", text)
    arrays = re.findall(r"(?m)^\s*real\s+(\w+)\[TABLE\]", text)
    if not scalars or not table or not arrays:
        raise GarbledInput(f"{source} does not declare its figures and tables as expected")
    names = [name for name in scalars if name not in NOT_FROM_BLOCKS]
    names += [f"{name}_{index}" for name in arrays for index in range(1, int(table[1]) + 1)]
    return names


def model_figures(text):
    """The model's figures that the transfer bench printed; every one must be there, and no other."""
    printed = {name[len("model_"):]: value for name, value in figures_of(text).items()
               if name.startswith("model_") and name != "model_error_lsb"}
    names = model_figure_names()
    if missing := [name for name in names if name not in printed]:
        raise GarbledInput(f"the bench printed no model_{', model_'.join(missing)}")
    if unknown := [name for name in printed if name not in names]:
        raise GarbledInput(f"the model has no figure {', '.join(unknown)}")
    if re.search(r"(?m)^model_\w+ = (?!-?[0-9])", text):
        raise GarbledInput("a model figure is not a number")
    return {name: printed[name] for name in names}


def bench_codes(text):
    """Transistor and model codes at the five charges, from the transfer bench's log."""
    transistors, model = [], []
    for index in range(1, len(transfer.CHARGES_FC) + 1):
        found = re.search(rf"(?m)^code_{index} = (\d+) ", text)
        again = re.search(rf"(?m)^model code_{index} = (\d+) ", text)
        if not found or not again:
            raise GarbledInput(f"the bench printed no transistor or model code_{index}")
        transistors.append(int(found[1]))
        model.append(int(again[1]))
    return transistors, model


# Runs

RUNS = []
FAILURES = []


def record_run(what, command, folder, seconds, status):
    with OUTPUT_LOCK:
        RUNS.append({"what": what, "command": command, "folder": folder, "seconds": seconds, "status": status})


def fail(step, error):
    with OUTPUT_LOCK:
        FAILURES.append((step, str(error)))
    say(f"FAILED {step}: {error}")


def relative(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and ROOT in path.parents else str(path)


ROW_LINE = re.compile(r"(?m)^row (\S+), ([^:]+): (.*)$")


def signoff_sim(config, bench, corner, out):
    """Run one bench at one corner; its run folder and the rows that signoff judged.

    signoff exits with 1 when a row misses its limit too, so such a run
    counts as done when every row was measured and some row was missed.
    """
    command = ["signoff", "sim", relative(config), bench, "--corner", corner, "-j", "1", "--out", relative(out)]
    text = " ".join(command)
    with SIMULATIONS:
        say(f"start: {text}")
        start = time.monotonic()
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              stdin=subprocess.DEVNULL)
        seconds = time.monotonic() - start
    out.parent.mkdir(parents=True, exist_ok=True)
    (out.parent / f"{out.name}.out").write_text(done.stdout)
    rows = [(name, status, about) for name, status, about in ROW_LINE.findall(done.stdout)]
    measured = rows and all(status.startswith(("met", "missed", "measured")) for _, status, _ in rows)
    folder = out / "spec" / bench / corner
    if done.returncode != 0 and not (measured and any(status.startswith("missed") for _, status, _ in rows)):
        last = done.stdout.strip().splitlines()[-3:]
        record_run(f"{bench} at {corner}", text, relative(out), seconds, f"failed (exit {done.returncode})")
        raise RunFailed(f"{text} exited with {done.returncode}: {' / '.join(last)}")
    if not folder.is_dir():
        record_run(f"{bench} at {corner}", text, relative(out), seconds, "failed (no run folder)")
        raise RunFailed(f"{text} left no folder {relative(folder)}")
    missed = [f"{name} {status}" for name, status, _ in rows if status.startswith("missed")]
    record_run(f"{bench} at {corner}", text, relative(out), seconds, "done" + (f"; row {', '.join(missed)}" if missed else ""))
    say(f"done: {bench} at {corner} in {seconds / 60:.1f} min" + (f" (row {', '.join(missed)})" if missed else ""))
    return folder, rows


def compile_model():
    MODEL_FOLDER.mkdir(parents=True, exist_ok=True)
    image = MODEL_FOLDER / "records_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in MODEL_SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RunFailed(f"iverilog failed: {(done.stderr or done.stdout).strip()[-400:]}")
    return image


HIT_LINE = re.compile(r"^hit (\d+) q (\S+) code (\d+) ovf ([01]) unf ([01]) pile ([01])$")


def read_conversions(text, charges_fc):
    """Codes of a model run, one for each charge in order; pile-up or a missing line voids the run."""
    conversions = []
    for line in text.splitlines():
        if line.startswith("error") or "ERROR" in line:
            raise GarbledInput(f"the model run printed: {line.strip()}")
        if not line.startswith("hit "):
            continue
        match = HIT_LINE.match(line.strip())
        if not match:
            raise GarbledInput(f"cannot read the line {line.strip()!r}")
        index, code, ovf, unf, pile = int(match[1]), int(match[3]), match[4] == "1", match[5] == "1", match[6] == "1"
        if index != len(conversions) or index >= len(charges_fc):
            raise GarbledInput(f"hit {index} is out of order")
        if abs(float(match[2]) - charges_fc[index]) > 1e-5:
            raise GarbledInput(f"hit {index} converted {match[2]} fC, not {charges_fc[index]:g} fC")
        if pile:
            raise GarbledInput(f"hit {index} was flagged as piled up")
        if ovf and code != OVERFLOW_CODE or unf and code != 0:
            raise GarbledInput(f"hit {index}: code {code} with ovf {int(ovf)} and unf {int(unf)}")
        conversions.append(OVERFLOW if ovf else code)
    if len(conversions) != len(charges_fc) or not re.search(rf"(?m)^done {len(charges_fc)}$", text):
        raise GarbledInput(f"the model converted {len(conversions)} of {len(charges_fc)} charges")
    return conversions


def run_model(image, name, figures, holes, trim_code, charges_fc=None, series=None, enc_e=0.0, seed=1):
    """Convert a list of charges, or one charge many times (series = (charge, hits)); the codes."""
    arguments = [f"+{key}={value:.6g}" for key, value in figures.items()]
    arguments += [f"+holes={int(holes)}", f"+trim={trim_code}", f"+enc_e={enc_e:.6g}", f"+seed={seed}"]
    if series is None:
        path = MODEL_FOLDER / f"{name}.txt"
        path.write_text("".join(f"{value:.4f}\n" for value in charges_fc))
        arguments.append(f"+charges={path.name}")
    else:
        charge, hits = series
        charges_fc = [charge] * hits
        arguments += [f"+charge={charge:.6f}", f"+hits={hits}"]
    log = MODEL_FOLDER / f"{name}.log"
    command = " ".join(["vvp", "-n", relative(image)] + arguments)
    (MODEL_FOLDER / f"{name}.cmd").write_text(command + "\n")
    step = max(len(charges_fc) // 4, 1)
    with SIMULATIONS:
        say(f"start: model {name}, {len(charges_fc)} hits")
        start = time.monotonic()
        lines, hits = [], 0
        with open(log, "w") as stream:
            process = subprocess.Popen(["vvp", "-n", str(image)] + arguments, cwd=MODEL_FOLDER, stdout=subprocess.PIPE,
                                       stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
            for line in process.stdout:
                stream.write(line)
                lines.append(line)
                if line.startswith("hit "):
                    hits += 1
                    if hits % step == 0 and hits < len(charges_fc):
                        say(f"model {name}: {hits} of {len(charges_fc)} hits")
            process.wait()
        seconds = time.monotonic() - start
    text = "".join(lines)
    try:
        if process.returncode != 0:
            raise RunFailed(f"vvp exited with {process.returncode}")
        codes = read_conversions(text, charges_fc)
    except (RunFailed, GarbledInput) as error:
        record_run(f"model {name}", f"(in {relative(MODEL_FOLDER)}) {command[:120]} ...", relative(log), seconds, "failed")
        raise RunFailed(f"model {name}: {error}") from None
    record_run(f"model {name}", f"(in {relative(MODEL_FOLDER)}) vvp -n records_tb.vvp ... {' '.join(arguments[-3:])}",
               relative(log), seconds, "done")
    say(f"done: model {name} in {seconds / 60:.1f} min")
    return codes


def in_parallel(*jobs):
    """Run the callables in threads and return their results; the first error is raised after all have ended."""
    results, errors = [None] * len(jobs), []

    def one(index, job):
        try:
            results[index] = job()
        except Exception as error:  # noqa: BLE001
            errors.append(error)

    threads = [threading.Thread(target=one, args=(index, job)) for index, job in enumerate(jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results


# Steps of the records

STATE = {"transfer": {}, "ramp": {}, "enc": {}, "cdet": {}}
ENC_TT = threading.Event()


def ramp_stop(fit):
    """End of the ramp: past the overflow of a straight-line fit of the transistor points."""
    overflow = (OVERFLOW - fit.offset) / fit.gain
    return max(RAMP_STOP_FC, math.ceil(overflow + RAMP_BEYOND_FC))


def ramp_charges(stop):
    count = int(round((stop - RAMP_START_FC) / RAMP_STEP_FC))
    return [round(RAMP_START_FC + index * RAMP_STEP_FC, 4) for index in range(count + 1)]


def model_ramp(image, polarity, figures, trim_code, stop):
    """The ramp in interleaved parts run side by side, so each hit follows one about a step below it."""
    charges = ramp_charges(stop)
    parts = [charges[part::RAMP_PARTS] for part in range(RAMP_PARTS)]
    holes = polarity == "holes"
    results = in_parallel(*[lambda part=part: run_model(image, f"ramp_{polarity}_{part}", figures, holes, trim_code,
                                                        charges_fc=parts[part]) for part in range(RAMP_PARTS)])
    merged = sorted((charge, code) for part, codes in zip(parts, results) for charge, code in zip(part, codes))
    return [charge for charge, _ in merged], [code for _, code in merged]


def polarity_records(image, polarity):
    bench, out = ("transfer", FOLDER / "signoff") if polarity == "electrons" else ("inl_holes", FOLDER / "holes")
    holes = polarity == "holes"
    folder, rows = signoff_sim(CONFIG, bench, "tt", out)
    text = (folder / "command.log").read_text(errors="replace")
    figures = model_figures(text)
    transistors, bench_model = bench_codes(text)
    trim_code = transfer.trim_code(holes)
    if int(figures["trim_code"]) != trim_code:
        raise GarbledInput(f"the bench's model_trim_code {figures['trim_code']:g} is not the trim code {trim_code}")
    found = STATE["transfer"][polarity] = {"folder": folder, "figures": figures, "transistors": transistors,
                                           "bench_model": bench_model, "trim_code": trim_code, "rows": rows,
                                           "fit": linearity(transfer.CHARGES_FC, transistors)}
    say(f"{bench}: {len(figures)} model figures read, transistor codes {transistors}, model codes {bench_model}")

    # Ramp the model over the whole range
    stop = ramp_stop(found["fit"])
    charges, codes = model_ramp(image, polarity, figures, trim_code, stop)
    steps = staircase(charges, codes)
    STATE["ramp"][polarity] = {"charges": charges, "codes": codes, "staircase": steps, "stop": stop}
    found["ramp_codes"] = [codes[charges.index(round(charge, 4))] for charge in transfer.CHARGES_FC]
    dnl_code, dnl = steps.max_dnl
    inl_code, inl = steps.max_inl
    say(f"{polarity}: DNL {dnl:+.3f} LSB at code {dnl_code}, INL {inl:+.3f} LSB at code {inl_code} "
        f"({steps.inl_pct:.3f} %), {len(steps.missing)} missing codes, {len(steps.reversals)} reversals")
    return figures, trim_code, steps


def electron_noise_records(image, figures, trim_code, steps):
    """Fine ramp at the code edge nearest 48 fC, then the long series with the model's noise."""
    nearest = min(steps.edges, key=lambda code: abs(steps.edges[code] - HISTOGRAM_FC))
    centre = steps.edges[nearest]
    count = int(round(2 * FINE_SPAN_FC / FINE_STEP_FC))
    charges = [round(centre - FINE_SPAN_FC + index * FINE_STEP_FC, 4) for index in range(count + 1)]
    codes = run_model(image, "fine_48fc", figures, False, trim_code, charges_fc=charges)
    above = [charge for charge, code in zip(charges, codes) if code >= nearest]
    below = [charge for charge, code in zip(charges, codes) if code < nearest]
    if not above or not below or max(below) > min(above):
        raise GarbledInput(f"the fine ramp does not cross the edge of code {nearest} once")
    edge = (max(below) + min(above)) / 2
    edges = dict(steps.edges)
    edges[nearest] = edge
    noise = {"code": nearest, "edge": edge, "coarse_edge": centre, "edges": edges}
    STATE["noise"] = noise
    say(f"edge of code {nearest} at {edge:.4f} fC (ramp: {centre:.3f} fC)")

    # Wait for the ENC at tt
    ENC_TT.wait()
    if "tt" not in STATE["enc"]:
        raise RunFailed("not run, because the enc bench at tt failed")
    enc_e = STATE["enc"]["tt"]["enc_e"]
    sigma = enc_e / ELECTRONS_PER_FC
    edge_charge = round(edge + sigma, 6)
    runs = [lambda seed=seed, hits=hits: run_model(image, f"series_48fc_seed{seed}", figures, False, trim_code,
                                                   series=(HISTOGRAM_FC, hits), enc_e=enc_e, seed=seed)
            for seed, hits in HISTOGRAM_RUNS]
    seed, hits = EDGE_RUN
    runs.append(lambda: run_model(image, f"series_edge_seed{seed}", figures, False, trim_code,
                                  series=(edge_charge, hits), enc_e=enc_e, seed=seed))
    results = in_parallel(*runs)
    series = [code for codes in results[:-1] for code in codes]
    counted = histogram(series)
    shares, mean, rms = expected_codes(HISTOGRAM_FC, sigma, edges)
    share_above = sum(1 for code in results[-1] if code >= nearest) / len(results[-1])
    noise.update({"enc_e": enc_e, "sigma_fc": sigma, "histogram": counted, "expected": (shares, mean, rms),
                  "edge_charge": edge_charge, "edge_hits": len(results[-1]), "share_above": share_above,
                  "edge_expected": statistics.NormalDist().cdf(1.0)})
    try:
        noise["inferred_e"] = noise_from_edge(edge_charge, edge, share_above) * ELECTRONS_PER_FC
    except GarbledInput as error:
        raise GarbledInput(f"edge series: {error}") from None
    say(f"series at 48 fC: mean {counted.mean:.3f}, rms {counted.rms:.4f} LSB (expected {mean:.3f}, {rms:.4f}); "
        f"edge series gives {noise['inferred_e']:.0f} e- for enc_e {enc_e:.0f} e-")


def electron_step(image):
    try:
        figures, trim_code, steps = polarity_records(image, "electrons")
    except Exception as error:  # noqa: BLE001
        fail("transfer and ramp of electrons", error)
        return
    try:
        electron_noise_records(image, figures, trim_code, steps)
    except Exception as error:  # noqa: BLE001
        fail("noise series of the model at 48 fC", error)


def hole_step(image):
    try:
        polarity_records(image, "holes")
    except Exception as error:  # noqa: BLE001
        fail("transfer and ramp of holes", error)


ENC_TERMS = ("track", "comparator", "rundown", "clamp", "total")


def enc_figures(folder, what):
    post = folder / "post.log"
    if not post.exists():
        raise GarbledInput(f"{what}: {relative(post)} is missing")
    text = post.read_text(errors="replace")
    figures = figures_of(text)
    names = ["enc_e"] + [f"enc_{term}_{polarity}_e" for term in ENC_TERMS for polarity in ("elec", "hole")]
    if missing := [name for name in names if name not in figures]:
        raise GarbledInput(f"{what}: post.log has no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def enc_step():
    for corner in CORNERS:
        try:
            folder, rows = signoff_sim(CONFIG, "enc", corner, FOLDER / f"enc_{corner}")
            STATE["enc"][corner] = enc_figures(folder, f"enc at {corner}") | {"rows": rows}
            say(f"enc at {corner}: enc_e = {STATE['enc'][corner]['enc_e']:.1f} e-")
        except Exception as error:  # noqa: BLE001
            fail(f"enc bench at {corner}", error)
        finally:
            if corner == "tt":
                ENC_TT.set()


def cdet_deck(capacitance):
    """A copy of benches/enc.sp with the strip capacitance replaced."""
    text = (ROOT / "benches" / "enc.sp").read_text()
    lines = text.split("\n")
    lines[0] = f"ENC with a {capacitance} pF strip, written by tools/records.py from benches/enc.sp"
    text, count = re.subn(r"(?m)^CSTRIP STRIP 0 10p$", f"CSTRIP STRIP 0 {capacitance}p", "\n".join(lines))
    if count != 1:
        raise GarbledInput(f"benches/enc.sp holds {count} lines 'CSTRIP STRIP 0 10p', not one")
    path = FOLDER / f"enc_cdet_{capacitance}p.sp"
    path.write_text(text)
    return path


def write_scratch_config():
    """The project's library, layout cells and spice settings with the records' own benches."""
    project = tomllib.loads(CONFIG.read_text())
    lines = ["# Scratch configuration written by tools/records.py", f"include = {_toml(relative(LIMITS))}"]
    for table in ("library", "spice"):
        lines += ["", f"[{table}]"] + [f"{key} = {_toml(value)}" for key, value in project.get(table, {}).items()]
    for cell in project.get("cell", []):
        lines += ["", "[[cell]]"] + [f"{key} = {_toml(value)}" for key, value in cell.items()]
    for capacitance in CDET_PF:
        deck = cdet_deck(capacitance)
        lines += ["", "[[bench]]", f'name = "enc_cdet_{capacitance}p"', f"deck = {_toml(relative(deck))}",
                  'post = "python3 tools/enc.py"', "minutes = 8"]
    cells = next((bench["cell"] for bench in project.get("bench", []) if bench.get("name") == "transfer"), None)
    if not cells:
        raise GarbledInput("signoff/channel.toml has no transfer bench with its cells")
    lines += ["", "[[bench]]", 'name = "front"', 'command = "python3 tools/records.py --front"',
              f"cell = {_toml(cells)}", "minutes = 10"]
    SCRATCH.write_text("\n".join(lines) + "\n")


def scratch_step():
    try:
        write_scratch_config()
    except Exception as error:  # noqa: BLE001
        fail("scratch configuration", error)
        return
    try:
        folder, _ = signoff_sim(SCRATCH, "front", "tt", FOLDER / "front")
        STATE["front"] = folder
    except Exception as error:  # noqa: BLE001
        fail("front-end run at 48 and 240 fC", error)
    for capacitance in CDET_PF:
        name = f"enc_cdet_{capacitance}p"
        try:
            folder, _ = signoff_sim(SCRATCH, name, "tt", FOLDER / name)
            STATE["cdet"][capacitance] = enc_figures(folder, name)
            say(f"{name}: enc_e = {STATE['cdet'][capacitance]['enc_e']:.1f} e-")
        except Exception as error:  # noqa: BLE001
            fail(f"enc bench with {capacitance} pF", error)


# Front-end bench, run by signoff from the scratch configuration

def pulse_schedule():
    events, _ = transfer.schedule(list(PULSE_CHARGES_FC))
    return events


def front_bench():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run this bench through signoff")
        return 1
    events = pulse_schedule()
    stop = events[-1]["hit"] + PULSE_SPAN
    bench, _ = transfer.stimulus(list(PULSE_CHARGES_FC), holes=False, rundown=False)
    text = "\n".join([
        "Front end: 48 and 240 fC electrons with the hold tracking",
        f'.include "{header}"',
        f'.include "{netlist}"',
        transfer.fixture_text(),
        bench,
        ".control",
        "save v(csaout) v(shout) v(hold) v(vbl)",
        "set wr_singlescale",
        f"tran 2n {stop * 1e6:.5f}u 0 5n",
        "wrdata front.txt v(csaout) v(shout) v(hold) v(vbl)",
        ".endc",
        ".end",
    ]) + "\n"
    print(f"front end at {os.environ.get('SIGNOFF_CORNER', '?')}: "
          + ", ".join(f"{charge:g} fC at {event['hit'] * 1e6:.2f} us" for charge, event in zip(PULSE_CHARGES_FC, events)),
          flush=True)
    return 0 if transfer.simulate(folder, "front", text) is not None else 1


def pulses(folder):
    """Shaper and hold signals around each hit, in mV towards the signal, from front.txt."""
    rows = []
    path = folder / "front.txt"
    if not path.exists():
        raise GarbledInput(f"{relative(path)} is missing")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != 5:
            raise GarbledInput(f"front.txt line {number}: expected 5 columns, found {len(fields)}")
        rows.append([_charge(field, f"front.txt line {number}") for field in fields])
    data = np.array(rows)
    if len(rows) < 100:
        raise GarbledInput(f"front.txt holds {len(rows)} points")
    time_s, shaper, hold = data[:, 0], data[:, 2], data[:, 3]
    found = []
    for charge, event in zip(PULSE_CHARGES_FC, pulse_schedule()):
        start = event["hit"]
        if not (time_s[0] < start - 0.5e-6 and time_s[-1] > start + PULSE_SPAN - 0.1e-6):
            raise GarbledInput(f"front.txt does not cover the hit at {start * 1e6:.2f} us")
        window = (time_s > start - 0.3e-6) & (time_s < start + PULSE_SPAN - 0.1e-6)
        since = time_s[window] - start
        base_shaper = np.interp(start - 10e-9, time_s, shaper)
        base_hold = np.interp(start - 10e-9, time_s, hold)
        shaper_mv = -1e3 * (shaper[window] - base_shaper)
        hold_mv = -1e3 * (hold[window] - base_hold)
        after = since > 0
        sample = float(np.interp(transfer.HOLD_TIME, since, hold_mv))
        found.append({"charge": charge, "time_us": since * 1e6, "shaper_mv": shaper_mv, "hold_mv": hold_mv,
                      "shaper_peak_mv": float(shaper_mv[after].max()),
                      "shaper_peak_ns": float(since[after][np.argmax(shaper_mv[after])] * 1e9),
                      "hold_peak_mv": float(hold_mv[after].max()),
                      "hold_peak_ns": float(since[after][np.argmax(hold_mv[after])] * 1e9),
                      "sample_mv": sample, "clamp_us": (event["clear"] - start) * 1e6})
    return found


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise GarbledInput(f"{relative(path)} is {size} bytes, over {PLOT_LIMIT_BYTES}")
    say(f"wrote {relative(path)} ({size // 1000} kB)")


def plot_transfer():
    plt = pyplot()
    ramp, bench = STATE["ramp"]["electrons"], STATE["transfer"]["electrons"]
    steps = ramp["staircase"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    top.plot(ramp["charges"], ramp["codes"], drawstyle="steps-post", linewidth=0.8, label="model, 0.02 fC ramp (OVF drawn as 256)")
    top.plot(transfer.CHARGES_FC, bench["transistors"], "o", color="C3", markersize=5,
             label="transistors (extracted CSA, other blocks schematic)")
    top.set_ylabel("code")
    top.set_title("Electrons at tt: model transfer and transistor points")
    top.grid(alpha=0.3)
    top.legend(fontsize=8, loc="upper left")
    codes = sorted(steps.inl)
    bottom.plot([steps.edges[code] for code in codes], [steps.inl[code] for code in codes], linewidth=0.8,
                label="model INL of each code (best line through the edges)")
    bottom.plot(transfer.CHARGES_FC, bench["fit"].residuals, "o", color="C3", markersize=5,
                label="transistor residuals (line through the five points)")
    bottom.axhline(0, color="gray", linewidth=0.6)
    bottom.set_xlabel("charge (fC)")
    bottom.set_ylabel("INL (LSB)")
    bottom.grid(alpha=0.3)
    bottom.legend(fontsize=8, loc="lower right")
    save(figure, DOC / "transfer_inl.png")


def enc_limit():
    limits = tomllib.loads(LIMITS.read_text())
    row = next((row for row in limits.get("spec", []) if row.get("name") == "enc"), None)
    if row is None or "max" not in row:
        raise GarbledInput("signoff/channel.limits.toml has no enc row with a max")
    return float(row["max"])


def plot_enc_corners():
    plt = pyplot()
    limit = enc_limit()
    missing = [corner for corner in CORNERS if corner not in STATE["enc"]]
    if missing:
        raise GarbledInput(f"no ENC at {', '.join(missing)}")
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    places = np.arange(len(CORNERS))
    for offset, (polarity, label) in zip((-0.18, 0.18), (("elec", "electrons"), ("hole", "holes"))):
        values = [STATE["enc"][corner][f"enc_total_{polarity}_e"] for corner in CORNERS]
        bars = axes.bar(places + offset, values, width=0.34, label=label)
        axes.bar_label(bars, fmt="%.0f", fontsize=8)
    axes.axhline(limit, color="C3", linestyle="--", label=f"limit {limit:g} e-")
    axes.set_xticks(places, CORNERS)
    axes.set_ylabel("ENC (e- rms)")
    axes.set_title("ENC at the locked corners, 10 pF, from .noise (extracted CSA, other blocks schematic)")
    axes.title.set_fontsize(10)
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=8)
    save(figure, DOC / "enc_corners.png")


def plot_enc_cdet():
    plt = pyplot()
    limit = enc_limit()
    missing = [capacitance for capacitance in CDET_PF if capacitance not in STATE["cdet"]]
    if missing:
        raise GarbledInput(f"no ENC at {', '.join(f'{value} pF' for value in missing)}")
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for polarity, label in (("elec", "electrons"), ("hole", "holes")):
        axes.plot(CDET_PF, [STATE["cdet"][value][f"enc_total_{polarity}_e"] for value in CDET_PF], "o-", label=label)
    axes.axhline(limit, color="C3", linestyle="--", label=f"limit {limit:g} e- (at 10 pF)")
    axes.axvline(10, color="gray", linewidth=0.6)
    axes.set_xlabel("strip capacitance (pF)")
    axes.set_ylabel("ENC (e- rms)")
    axes.set_title("ENC against detector capacitance at tt, from .noise (extracted CSA, other blocks schematic)")
    axes.title.set_fontsize(10)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, DOC / "enc_cdet.png")


def plot_pulses(found):
    plt = pyplot()
    figure, panels = plt.subplots(1, len(found), figsize=PLOT_SIZE, sharex=True)
    for axes, pulse in zip(panels, found):
        axes.plot(pulse["time_us"], pulse["shaper_mv"], linewidth=0.9, label="shaper output")
        axes.plot(pulse["time_us"], pulse["hold_mv"], linewidth=1.4, label="hold (tracking)")
        axes.axvline(transfer.HOLD_TIME * 1e6, color="C3", linestyle="--", linewidth=0.9,
                     label=f"sample, {transfer.HOLD_TIME * 1e6:.3f} us")
        axes.plot([transfer.HOLD_TIME * 1e6], [pulse["sample_mv"]], "o", color="C3", markersize=4)
        axes.axvline(pulse["clamp_us"], color="gray", linestyle=":", linewidth=0.9, label="clamp starts")
        axes.set_title(f"{pulse['charge']:g} fC electrons", fontsize=10)
        axes.set_xlabel("time after the hit (us)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("signal (mV)")
    panels[0].legend(fontsize=8, loc="upper right")
    figure.suptitle("Pulse at the hold at tt (extracted CSA, other blocks schematic)", fontsize=10)
    save(figure, DOC / "hold_pulse.png")


# Report

def off_width(steps):
    count = sum(abs(width) > 0.5 for width in steps.dnl.values())
    if count == 0:
        return "no code is more than 0.5 LSB off its width"
    return f"{count} code{'s are' if count > 1 else ' is'} more than 0.5 LSB off {'their' if count > 1 else 'its'} width"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def transfer_section():
    lines = ["## Transfer and linearity", ""]
    lines += [
        "The model (rtl/channel_model.sv with the controller) takes its block figures from the transfer bench's own "
        "front-end and back-end runs at tt, which `signoff sim` printed as `model_NAME` lines. It converted a charge ramp "
        f"from {RAMP_START_FC:g} fC in steps of {RAMP_STEP_FC:g} fC, with its noise off, so every code "
        f"edge from code {FIRST_CODE} into the overflow is found to within {RAMP_STEP_FC / 2:g} fC. The ramp starts below "
        f"zero charge, so that it begins at code {FIRST_CODE} or lower even where the pedestal is higher. The model "
        "converts a charge of the other sign as a signal below the pedestal. The ramp ends "
        f"{RAMP_BEYOND_FC:g} fC beyond the charge at which a straight line through the five transistor points "
        f"overflows, and at {RAMP_STOP_FC:g} fC at least.",
        "",
        "The edge of each code is halfway between the last charge below it and the first that reads it. DNL is the "
        "width of a code against the slope of the best straight line through the edges (least squares over every edge "
        f"from code {FIRST_CODE + 1} to the overflow), less one. INL is the distance of each edge from that line, in LSB, "
        f"positive where the codes sit above the line, and in % of {FULL_SCALE_CODES} codes. All figures in this table "
        "come from the model.",
        "",
    ]
    rows = []
    for polarity in ("electrons", "holes"):
        ramp = STATE["ramp"].get(polarity)
        if ramp is None:
            rows.append([polarity] + ["failed"] * 9)
            continue
        steps = ramp["staircase"]
        zero = ramp["codes"][ramp["charges"].index(0.0)]
        dnl_code, dnl = steps.max_dnl
        inl_code, inl = steps.max_inl
        rows.append([polarity, f"{ramp['stop']:g}", f"{steps.gain:.4f}", zero, f"{steps.edges[OVERFLOW]:.2f}",
                     f"{dnl:+.3f} (code {dnl_code})", f"{inl:+.3f} (code {inl_code})", f"{steps.inl_pct:.3f}",
                     ", ".join(map(str, steps.missing)) or "none", len(steps.reversals)])
    lines += table(["Polarity", "Ramp end (fC)", "Gain (codes/fC)", f"Code at 0 fC (nominal {transfer.nominal_code(0):g})", "Overflow edge (fC)", "Max DNL (LSB)",
                    "Max INL (LSB)", "INL (% of 240)", "Missing codes", "Code reversals"], rows)
    lines.append("")

    # Worst codes
    for polarity in ("electrons", "holes"):
        ramp = STATE["ramp"].get(polarity)
        if ramp is None:
            continue
        steps = ramp["staircase"]
        widest = sorted(steps.dnl.items(), key=lambda item: -abs(item[1]))[:5]
        positive = {code: value for code, value in steps.inl.items() if steps.edges[code] > 0}
        code, value = max(positive.items(), key=lambda item: abs(item[1]))
        lines += [f"For {polarity}, the largest DNL is at codes "
                  + ", ".join(f"{number} ({width:+.2f})" for number, width in widest)
                  + f", and {off_width(steps)}. Over the codes whose edges lie above 0 fC, the largest INL is {value:+.3f} LSB "
                  f"(code {code}, {abs(value) / FULL_SCALE_CODES * 100:.3f} %).", ""]
    lines += ["OVF is taken as one code above 255, because code 255 also reads out when the comparator trips on the "
              "count's last cycle. The bench's log gives the model's figures to five significant digits, so the "
              "ramp's model can differ in the last digit from the one that the bench itself ran with six.", ""]

    # Five transistor points
    lines += [
        "The five transistor points come from the same bench runs (`code_1` to `code_5`, extracted CSA, other blocks "
        "schematic). The bench's own model run converts the five charges in one series, and the ramp converts each "
        "after a hit about 0.02 fC smaller, so the two model columns can differ by the model's small memory of the "
        "previous hit. The residual is against the straight line through the five transistor points, as the inl rows "
        "of the specification judge it.",
        "",
    ]
    for polarity in ("electrons", "holes"):
        bench = STATE["transfer"].get(polarity)
        if bench is None:
            continue
        rows = []
        ramp_codes = bench.get("ramp_codes") or ["not run"] * len(transfer.CHARGES_FC)
        for index, charge in enumerate(transfer.CHARGES_FC):
            rows.append([f"{charge:g}", bench["transistors"][index], bench["bench_model"][index], ramp_codes[index],
                         f"{bench['fit'].residuals[index]:+.2f}"])
        lines += [f"{polarity.capitalize()} (trim code {bench['trim_code']}, transistor INL "
                  f"{bench['fit'].inl_pct:.3f} % of 240 codes, gain {bench['fit'].gain:.4f} codes/fC):", ""]
        lines += table(["Charge (fC)", "Transistors", "Model, bench run", "Model, ramp", "Transistor residual (LSB)"], rows)
        lines.append("")
    lines += ["![Model transfer of electrons with the transistor points, and the INL of each code](transfer_inl.png)", ""]
    return lines


def noise_section():
    lines = ["## Noise", ""]
    limit = enc_limit()
    lines += [
        "The ENC is the enc bench's estimate from .noise (benches/enc.sp with tools/enc.py), with a 10 pF strip and "
        f"100 pA of leakage, on the extracted CSA and the other blocks' schematics. The limit is {limit:g} e- rms. "
        "The bench prints both polarities, and enc_e is the worse one.",
        "",
    ]
    rows = []
    for corner in CORNERS:
        enc = STATE["enc"].get(corner)
        if enc is None:
            rows.append([corner] + ["failed"] * 4)
            continue
        rows.append([corner, f"{enc['enc_total_elec_e']:.0f}", f"{enc['enc_total_hole_e']:.0f}", f"{enc['enc_e']:.0f}",
                     "met" if enc["enc_e"] <= limit else "missed"])
    lines += table(["Corner", "Electrons (e-)", "Holes (e-)", "enc_e (e-)", f"Limit {limit:g} e-"], rows)
    lines += ["", "The enc bench adds four terms in quadrature: the track-mode noise at the hold, the comparator's "
              "input noise, the rundown current's noise up to the threshold, and the charge that the clamp leaves on "
              "the shaper's coupling capacitor.", ""]
    corners = [corner for corner in CORNERS if corner in STATE["enc"]]
    header = ["Term (e- rms)"] + [f"{corner} {polarity}" for corner in corners for polarity in ("elec", "hole")]
    lines += table(header, [[term] + [f"{STATE['enc'][corner][f'enc_{term}_{polarity}_e']:.1f}" for corner in corners
                                      for polarity in ("elec", "hole")] for term in ENC_TERMS])
    lines += ["", "![ENC at the three locked corners](enc_corners.png)", ""]

    # Detector capacitance
    lines += [
        "For the capacitance sweep, copies of benches/enc.sp with the strip capacitor (CSTRIP) at each value were run "
        "at tt from a scratch configuration with the project's library, layout cell and spice settings.",
        "",
    ]
    rows = []
    for capacitance in CDET_PF:
        enc = STATE["cdet"].get(capacitance)
        rows.append([capacitance] + ([f"{enc['enc_total_elec_e']:.0f}", f"{enc['enc_total_hole_e']:.0f}", f"{enc['enc_e']:.0f}"]
                                     if enc else ["failed"] * 3))
    lines += table(["Strip (pF)", "Electrons (e-)", "Holes (e-)", "enc_e (e-)"], rows)
    if all(capacitance in STATE["cdet"] for capacitance in CDET_PF):
        slope, offset = np.polyfit(CDET_PF, [STATE["cdet"][value]["enc_e"] for value in CDET_PF], 1)
        lines += ["", f"A straight line through the five points gives about {offset:.0f} e- "
                  f"{'+' if slope >= 0 else '-'} {abs(slope):.1f} e-/pF. The limit applies at 10 pF."]
        if "tt" in STATE["enc"]:
            lines.append(f"At 10 pF the copy gives {STATE['cdet'][10]['enc_e']:.1f} e-, and the enc bench itself "
                         f"{STATE['enc']['tt']['enc_e']:.1f} e-.")
    lines += ["", "![ENC against strip capacitance at tt](enc_cdet.png)", ""]

    # Model series
    lines += ["### Code spread of the model", ""]
    noise = STATE.get("noise")
    if noise is None or "histogram" not in noise:
        lines += ["The model's noise series did not run (see Failures).", ""]
        return lines
    counted = noise["histogram"]
    shares, mean, rms = noise["expected"]
    enc_lsb = noise["sigma_fc"] * STATE["ramp"]["electrons"]["staircase"].gain
    quadrature = math.sqrt(enc_lsb ** 2 + 1 / 12)
    lines += [
        f"The model converted {counted.hits} electron hits of {HISTOGRAM_FC:g} fC with enc_e set to the enc bench's "
        f"{noise['enc_e']:.1f} e- at tt, in runs with the fixed seeds "
        f"{' and '.join(str(seed) for seed, _ in HISTOGRAM_RUNS)}. The model adds the noise to the charge of each hit, "
        f"so it is {noise['sigma_fc']:.4f} fC rms at the input, or {enc_lsb:.4f} LSB with the ramp's gain "
        f"(1 LSB = 1 fC = {ELECTRONS_PER_FC:.0f} e-).",
        "",
    ]
    lines += table(["Code", "Hits", "Share", "Expected share"],
                   [[code, count, f"{count / counted.hits:.4f}", f"{shares.get(code, 0.0):.4f}"]
                    for code, count in counted.counts.items()]
                   + [[code, 0, "0", f"{share:.4f}"] for code, share in shares.items()
                      if code not in counted.counts and share >= 1e-4])
    lines += [""]
    lines += table(["Figure", "Mean (code)", "Rms (LSB)"], [
        ["model series", f"{counted.mean:.4f}", f"{counted.rms:.4f}"],
        ["expected from the code edges and enc_e", f"{mean:.4f}", f"{rms:.4f}"],
        ["enc_e alone", "", f"{enc_lsb:.4f}"],
        ["enc_e with 1/sqrt(12) in quadrature", "", f"{quadrature:.4f}"],
    ])
    distance = HISTOGRAM_FC - noise["edges"][noise["code"]]
    lines += [
        "",
        "Code rounding adds 1/sqrt(12) LSB in quadrature only when the charge is spread evenly over a code. Here the "
        f"noise is far below one LSB, so the spread depends on where {HISTOGRAM_FC:g} fC sits in its code: the nearest "
        f"edge (code {noise['code']}, found with a {FINE_STEP_FC:g} fC ramp) is {distance:+.3f} fC away, "
        f"{abs(distance) / noise['sigma_fc']:.1f} times the noise. The expected row integrates a Gaussian of enc_e over "
        "the model's own code edges, and it is the one to compare with.",
        "",
        f"Because the series at {HISTOGRAM_FC:g} fC says little about the noise itself, a second series of "
        f"{noise['edge_hits']} hits (seed {EDGE_RUN[0]}) was run at {noise['edge_charge']:.4f} fC, one enc_e above "
        f"that edge. {noise['share_above']:.4f} of its hits read code {noise['code']} or more "
        f"(expected {noise['edge_expected']:.4f}), which puts the model's noise at {noise['inferred_e']:.0f} e- rms "
        f"against the {noise['enc_e']:.0f} e- that it was given.",
        "",
    ]
    return lines


def pulse_section(found):
    lines = ["## Pulse at the hold", ""]
    lines += [
        "The front-end run repeats the transfer bench's front-end deck (the channel with the controller's outputs "
        "replayed and TRACK held high) with 48 and 240 fC electron hits, on the extracted CSA and the other blocks' "
        "schematics at tt. The transfer bench's own front-end run holds other charges (6 to 250 fC), so this run was "
        "added. Signals are in mV towards the signal from their level 10 ns before the hit. The controller samples "
        f"the hold {transfer.HOLD_TIME * 1e6:.3f} us after the hit, when TRACK falls. The clamp that follows the "
        "conversion pulls the shaper back to its baseline.",
        "",
    ]
    if found is None:
        return lines + ["The front-end run failed (see Failures).", ""]
    lines += table(["Charge (fC)", "Shaper peak (mV)", "Shaper peak (ns)", "Hold peak (mV)", "Hold peak (ns)",
                    "Hold at the sample (mV)", "Sample / hold peak"],
                   [[f"{pulse['charge']:g}", f"{pulse['shaper_peak_mv']:.1f}", f"{pulse['shaper_peak_ns']:.0f}",
                     f"{pulse['hold_peak_mv']:.1f}", f"{pulse['hold_peak_ns']:.0f}", f"{pulse['sample_mv']:.1f}",
                     f"{pulse['sample_mv'] / pulse['hold_peak_mv']:.4f}"] for pulse in found])
    lines += ["", "![Shaper and hold for 48 and 240 fC at tt](hold_pulse.png)", ""]
    return lines


def runs_section(total):
    lines = ["## Runs", ""]
    lines += [f"This invocation ran for {total / 60:.0f} minutes with at most two simulations at once. "
              "Every run folder is under build/records.", ""]
    lines += table(["Run", "Command", "Folder or log", "Minutes", "Status"],
                   [[run["what"], f"`{run['command']}`", run["folder"], f"{run['seconds'] / 60:.1f}", run["status"]]
                    for run in RUNS])
    lines += ["", "## Failures", ""]
    if FAILURES:
        lines += [f"- {step}: {message}" for step, message in FAILURES]
    else:
        lines.append("None.")
    return lines + [""]


def write_report(found, total):
    runs = ["transfer and inl_holes at tt", "enc at " + ", ".join(CORNERS),
            "enc_cdet_" + "/".join(f"{value}p" for value in CDET_PF) + " and front at tt (build/records/records.toml)",
            "the model runs in build/records/model"]
    lines = [f"<!-- Generated by tools/records.py from the signoff sim runs {'; '.join(runs)}. Do not edit. -->", "",
             "# Transfer, noise and pulse records", ""]
    lines += [
        "This page gives the channel's full transfer and linearity from the real-number model, its ENC from the "
        "transistor benches, and the pulse at the hold. The model's block figures are measured on transistors by the "
        "transfer bench, so every model figure here rests on the transfer bench run of the same invocation. "
        "Transistor figures come from the CSA's extracted layout (parasitic capacitance) and the schematics of the "
        "other blocks, as signoff/channel.toml sets them. Each table and plot says which of the two it shows.",
        "",
        "You regenerate the page and its plots with `make records`, which CI does not run. It takes about 45 minutes on "
        "two cores, and it exits non-zero when a run fails or a figure is missing. Failures are listed at the end.",
        "",
    ]
    sections = [transfer_section, noise_section, lambda: pulse_section(found), lambda: runs_section(total)]
    for section in sections:
        try:
            lines += section()
        except Exception as error:  # noqa: BLE001
            fail(f"report section {getattr(section, '__name__', 'pulse')}", error)
            lines += [f"This section could not be written: {error}", ""]
    REPORT.write_text("\n".join(lines).rstrip("\n") + "\n")
    say(f"wrote {relative(REPORT)}")


def main(argv):
    if argv == ["--front"]:
        return front_bench()
    if argv:
        raise SystemExit("usage: records.py [--front]")

    # Build the model's testbench
    FOLDER.mkdir(parents=True, exist_ok=True)
    say(f"records: runs in {relative(FOLDER)}, at most two simulations at once")
    try:
        image = compile_model()
    except RunFailed as error:
        fail("model build", error)
        image = None

    # Run the benches and the model
    steps = [enc_step, scratch_step]
    if image is not None:
        steps = [lambda: electron_step(image), lambda: hole_step(image)] + steps
    in_parallel(*steps)

    # Plot and report
    found = None
    for name, plot in (("transfer_inl.png", plot_transfer), ("enc_corners.png", plot_enc_corners),
                       ("enc_cdet.png", plot_enc_cdet)):
        try:
            plot()
        except Exception as error:  # noqa: BLE001
            fail(f"plot {name}", error)
    try:
        if "front" not in STATE:
            raise GarbledInput("the front-end run failed")
        found = pulses(STATE["front"])
        plot_pulses(found)
    except Exception as error:  # noqa: BLE001
        fail("plot hold_pulse.png", error)
    total = time.monotonic() - STARTED
    write_report(found, total)
    if FAILURES:
        say(f"records: {len(FAILURES)} failures, listed in {relative(REPORT)}")
        return 1
    say(f"records: done in {total / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
