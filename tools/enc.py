#!/usr/bin/env python3
# ENC from the noise runs of benches/enc.sp

import math
import os
import re
import sys
from pathlib import Path

POLARITIES = ("elec", "hole")

# Budget terms of the track-mode breakdown, first match wins. Keys are the
# instance paths that ngspice gives each noise source, lower case.
TERMS = [
    ("bench references", r"^rni"),
    ("leakage and strip", r"^r(leak|strip)$"),
    ("input array", r"^xcsa\.xmi\d+$"),
    ("csa core", r"^xcsa\."),
    ("csa bias lines", r"^x(csb|bia)\."),
    ("shaper r1", r"^xshp\.xr_1$"),
    ("shaper r2", r"^xshp\.xr_2$"),
    ("shaper buffer", r"^xshp\.xm[np]_b"),
    ("shaper ota", r"^xshp\.xm[np]_o"),
    ("shaper other", r"^xshp\."),
    ("hold", r"^xhld\."),
    ("vbl reference", r"^xref\."),
    ("converter in track", r"^x(cmp|run|dac)\."),
    ("bench servo", r"^r(srv|ofs)$"),
    ("other", r""),
]

SOURCE_LINE = re.compile(r"^onoise_total_(\S+?)\s*=\s*(\S+)\s*$")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class GarbledInput(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise GarbledInput(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise GarbledInput(f"{what}: '{text}' is not finite")
    return value


def source_path(name):
    """Instance path and source kind of one onoise_total_ entry.

    'n.xcsa.xmi1.nsg13_lv_nmos_flicker' gives ('xcsa.xmi1', 'flicker'),
    'n.xcsa.xrps1.nr1' gives ('xcsa.xrps1', ''), 'rleak' gives ('rleak', '') and
    'rleak_thermal' gives ('rleak', 'thermal').
    """
    if name.startswith("n."):
        match = re.match(r"^n\.(.+)\.n[a-z0-9_]+?(?:_(flicker|idid|igig|igs|igd|ibd|ibs|rgate|ididedge|rbulk|rdrain|"
                         r"rsource|rjund|rjuns|rwell|body|end))?$", name)
        if not match:
            raise GarbledInput(f"cannot read the noise source '{name}'")
        return match[1], match[2] or ""
    match = re.match(r"^(.+?)_(thermal|1overf|flicker)$", name)
    if match:
        return match[1], match[2]
    return name, ""


def term_of(path):
    for term, pattern in TERMS:
        if re.search(pattern, path):
            return term
    raise GarbledInput(f"no term for {path}")


def input_devices(netlist):
    """Instance paths of the CSA's input array: the NMOS of subcircuit csa whose gate is IN.

    The extracted core renames and splits its devices, so they are told by
    their gate net rather than by name.
    """
    found, inside = set(), False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "csa"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "xXmM" and len(fields) > 5 and "nmos" in fields[5].lower() \
                and fields[2].lower() == "in":
            found.add("xcsa." + fields[0].lower())
    if not found:
        raise GarbledInput("the netlist has no CSA input device (an NMOS of csa with its gate on IN)")
    return found


def breakdown(lines, array=frozenset()):
    """Track-mode terms in V rms at the hold, from the 'print all' lines of the summary plot.

    The input array (the paths in array, or names matching its term) is split
    into its 1/f part and the rest (channel thermal and gate shot noise), from
    the per-source entries.
    """
    total = None
    devices, flicker = {}, {}
    for line in lines:
        line = line.strip()
        if line.startswith("onoise_total ="):
            total = _number(line.split("=", 1)[1].strip(), "onoise_total")
            continue
        if not line.startswith("onoise_total_"):
            continue
        # ngspice writes some source names with spaces ('_body 1/f noise'); they repeat a device's parts
        match = SOURCE_LINE.match(line)
        if not match:
            continue
        path, kind = source_path(match[1])
        value = _number(match[2], match[1])
        if kind == "":
            devices[path] = devices.get(path, 0.0) + value * value
        elif kind == "flicker":
            flicker[path] = flicker.get(path, 0.0) + value * value
    if total is None:
        raise GarbledInput("the breakdown has no onoise_total")
    if not devices:
        raise GarbledInput("the breakdown lists no device")
    terms = {term: 0.0 for term, _ in TERMS}
    terms["input array 1/f"] = 0.0
    for path, power in devices.items():
        term = "input array" if path in array else term_of(path)
        if term == "input array":
            part = min(flicker.get(path, 0.0), power)
            terms["input array 1/f"] += part
            power -= part
        terms[term] += power
    return total, {term: math.sqrt(power) for term, power in terms.items()}


def read_spectrum(path, columns=1):
    """Frequencies and value columns of a wrdata file with one frequency column."""
    path = Path(path)
    if not path.exists():
        raise GarbledInput(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not re.match(r"^[-+0-9.]", fields[0]):
            continue
        if len(fields) != 1 + columns:
            raise GarbledInput(f"{path.name} line {number}: expected {1 + columns} columns")
        rows.append([_number(field, f"{path.name} line {number}") for field in fields])
    if len(rows) < 2:
        raise GarbledInput(f"{path.name} holds fewer than two points")
    frequencies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise GarbledInput(f"{path.name}: frequencies do not rise")
    return frequencies, [[row[1 + column] for row in rows] for column in range(columns)]


def integrate(frequencies, density):
    """Integral of a power density over frequency, trapezoidal on the given points."""
    return sum(0.5 * (a + b) * (f2 - f1) for f1, f2, a, b in zip(frequencies, frequencies[1:], density, density[1:]))


def comparator_noise(frequencies, output, inputs):
    """Input-referred rms noise over the comparator's whole response.

    The output noise is integrated and divided by the gain at the lowest
    frequency, which is output over input-referred density there.
    """
    if inputs[0] <= 0:
        raise GarbledInput("comparator input-referred density is not positive")
    gain = output[0] / inputs[0]
    return math.sqrt(integrate(frequencies, [value * value for value in output])) / gain, gain


def rundown_noise(frequencies, current, window, capacitance):
    """Voltage noise that the rundown current leaves on the hold over a window of time.

    The charge is the current integrated over the window, whose power response
    is (sin(pi f T) / (pi f))^2.
    """
    if window <= 0 or capacitance <= 0:
        raise GarbledInput("rundown window and hold capacitance must be positive")
    weight = [(math.sin(math.pi * f * window) / (math.pi * f)) ** 2 for f in frequencies]
    return math.sqrt(integrate(frequencies, [w * i * i for w, i in zip(weight, current)])) / capacitance


def clamp_noise(frequencies, clamped, shaping):
    """Rms voltage that Cd keeps at the clamp's release beyond its shaping-state noise."""
    excess = [max(c * c - s * s, 0.0) for c, s in zip(clamped, shaping)]
    return math.sqrt(integrate(frequencies, excess))


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def need(figures, name):
    if name not in figures:
        raise GarbledInput(f"the log has no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise GarbledInput(f"{name} is not finite")
    return value


def section(text, polarity):
    match = re.search(rf"^breakdown {polarity} begin$(.*?)^breakdown {polarity} end$", text, re.S | re.M)
    if not match:
        raise GarbledInput(f"the log has no breakdown for {polarity}")
    return match[1].splitlines()


def rundown_window(offset, current, capacitance):
    """Time the rundown takes from the held baseline to the comparator's threshold."""
    if current <= 0 or capacitance <= 0:
        raise GarbledInput("rundown current and hold capacitance must be positive")
    return abs(offset) * capacitance / current


def polarity_terms(text, folder, polarity):
    """Every term of one polarity, in e- rms, and the V rms figures behind them."""
    figures = read_figures(text)
    gain = need(figures, f"gain_{polarity}_uv_per_e") * 1e-6
    tail = need(figures, f"tail_{polarity}")
    shaper_gain = need(figures, f"shaper_gain_{polarity}")
    hold = need(figures, "hold_pf") * 1e-12
    if gain <= 0:
        raise GarbledInput(f"hold gain of {polarity} is not positive")

    netlist = folder / "cells.spice"
    if not netlist.exists():
        raise GarbledInput(f"{netlist} is missing")
    total, terms = breakdown(section(text, polarity), input_devices(netlist.read_text(errors="replace")))
    result = {f"track {term}": volts / gain for term, volts in terms.items()}
    result["track"] = total / gain
    quadrature = math.sqrt(sum(volts * volts for volts in terms.values()))
    result["track check"] = quadrature / total

    frequencies, (output, inputs) = read_spectrum(folder / f"comparator_{polarity}.txt", 2)
    volts, _ = comparator_noise(frequencies, output, inputs)
    result["comparator"] = volts / gain

    # The charge that the rundown's noise leaves before the hold reaches the
    # comparator's threshold moves the trip; zero charge is the shortest case.
    window = rundown_window(need(figures, f"threshold_offset_{polarity}_mv") * 1e-3,
                            abs(need(figures, f"rundown_{polarity}_ua")) * 1e-6, hold)
    result["rundown window ns"] = window * 1e9
    frequencies, (current,) = read_spectrum(folder / f"rundown_{polarity}.txt")
    result["rundown"] = rundown_noise(frequencies, current, window, hold) / gain

    frequencies, (clamped,) = read_spectrum(folder / f"cd_clamp_{polarity}.txt")
    shaping_frequencies, (shaping,) = read_spectrum(folder / f"cd_shape_{polarity}.txt")
    if shaping_frequencies != frequencies:
        raise GarbledInput(f"the two Cd spectra of {polarity} have different frequencies")
    # A charge error on Cd acts as a step at the buffer's output, so it reaches
    # the hold with the shaper's gain and the pulse's tail at the first sample.
    result["clamp"] = clamp_noise(frequencies, clamped, shaping) * shaper_gain * tail / gain

    result["total"] = math.sqrt(sum(result[name] ** 2 for name in ("track", "comparator", "rundown", "clamp")))
    return result


def worst(totals):
    """Polarity and value of the larger total."""
    if not totals:
        raise GarbledInput("no polarity to compare")
    return max(totals.items(), key=lambda item: item[1])


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("error: SIGNOFF_DIR is not set; run this script as the post of bench enc")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    print(f"enc at {os.environ.get('SIGNOFF_CORNER', '?')}: reading {log}", flush=True)
    try:
        if not log.exists():
            raise GarbledInput(f"{log} is missing")
        text = log.read_text(errors="replace")
        totals = {}
        for polarity in POLARITIES:
            result = polarity_terms(text, folder, polarity)
            for name, value in result.items():
                key = re.sub(r"[^a-z0-9]+", "_", name).strip("_")
                suffix = "" if name in ("track check", "rundown window ns") else "_e"
                print(f"enc_{key}_{polarity}{suffix} = {value:.4g}")
            if not 0.95 <= result["track check"] <= 1.05:
                raise GarbledInput(f"the {polarity} terms add to {result['track check']:.3f} of the track total")
            totals[polarity] = result["total"]
    except GarbledInput as error:
        print(f"error: {error}")
        return 1
    polarity, value = worst(totals)
    print(f"worse polarity: {polarity}")
    print(f"enc_e = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
