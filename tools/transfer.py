#!/usr/bin/env python3
# Transfer bench: five hits of one polarity

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model  # noqa: E402
from clockless import codes as clockless_codes  # noqa: E402
from inl import GarbledInput, linearity  # noqa: E402
from pedestal import read_count_lag  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CHARGES_FC = [3.6, 12, 48, 120, 240]
CLOCK = 10e-9
COUNT_LAG = read_count_lag()

# Power-up as the controller runs it: RST until 5.6 us, CLAMP and PRECH until
# 6.1 us. The shaper's baseline settles within 0.6 mV of its final level 3 us
# after the clamp opens and within 0.1 mV after 4 us, so the first hit waits
# 4 us and meets the baseline that the later hits meet.
RESET_END = 5.6e-6
CLAMP_END = 6.1e-6
FIRST_HIT = CLAMP_END + 4e-6

# Controller timing with the fixture's settings: TRACK falls and RUN rises
# 100.5 clocks after the hit (synchroniser and nhold = 98), RUN stops 3
# clocks past the nominal count, and RST (rwid 3) and CLAMP (cwid 160) start
# 2 clocks later. The next hit waits for BUSY (300 clocks after CLAMP) and a
# margin.
HOLD_TIME = 100.5 * CLOCK
RUN_MARGIN = 3 * CLOCK
CLEAR_DELAY = 2 * CLOCK
RESET_TIME = 3 * CLOCK
CLAMP_TIME = 160 * CLOCK
NEXT_HIT = 320 * CLOCK
EDGE = 80e-12


def nominal_code(charge_fc):
    return 8 + charge_fc


def schedule(charges_fc):
    """Hit, RUN and clear times of each conversion, and the end of the run."""
    events, time = [], FIRST_HIT
    for charge in charges_fc:
        run = time + HOLD_TIME
        stop = run + (nominal_code(charge) + COUNT_LAG) * CLOCK + RUN_MARGIN
        clear = stop + CLEAR_DELAY
        events.append({"hit": time, "run": run, "stop": stop, "clear": clear})
        time = clear + CLAMP_TIME + NEXT_HIT
    return events, events[-1]["stop"] + 50e-9


def _us(seconds):
    return f"{seconds * 1e6:.5f}u"


def _levels(changes, start):
    """PWL points of a logic level that starts at start (0 or 1) and flips at each time."""
    level, points = start, [f"0 {{{start}*vdd}}"]
    for time in changes:
        points.append(f"{_us(time)} {{{level}*vdd}} {_us(time + EDGE)} {{{1 - level}*vdd}}")
        level = 1 - level
    return " ".join(points)


def stimulus(charges_fc, holes, rundown=True):
    """The controller's outputs replayed with sources, the hits and the trim code.

    Without the rundown, TRACK stays high too, so the hold follows the whole pulse.
    """
    events, stop = schedule(charges_fc)
    sign = -1 if holes else 1
    hits = " ".join(f"{_us(e['hit'])} 0 {_us(e['hit'] + 1e-9)} {sign * q / 20:.6g}u "
                    f"{_us(e['hit'] + 20e-9)} {sign * q / 20:.6g}u {_us(e['hit'] + 21e-9)} 0"
                    for e, q in zip(events, charges_fc))
    track = [time for e in events for time in (e["run"], e["clear"])] if rundown else []
    run = [time for e in events for time in (e["run"], e["stop"])] if rundown else []
    reset = [RESET_END] + [time for e in events for time in (e["clear"], e["clear"] + RESET_TIME)]
    clamp = [CLAMP_END] + [time for e in events for time in (e["clear"], e["clear"] + CLAMP_TIME)]
    trim = "trim_h" if holes else "trim_e"
    trims = "\n".join(f"VTQ{bit} TQA{bit} 0 {{vdd*bit({trim}, {bit})}}" for bit in range(4, -1, -1))
    text = f"""
* each charge as a 20 ns pulse
IHIT STRIP 0 PWL(0 0 {hits})

* controller outputs
VTRK TRACKA 0 PWL({_levels(track, 1)})
VRUN RUNA 0 PWL({_levels(run, 0)})
VRST RSTA 0 PWL({_levels(reset, 1)})
VCLP CLAMPA 0 PWL({_levels(clamp, 1)})
VPRE PRECHA 0 PWL({_levels([CLAMP_END], 1)})
VINJA INJA 0 0
VPLQ POLQA 0 {{{int(holes)}*vdd}}
{trims}
"""
    return text, stop


def control(events, stop, holes):
    """Comparator waveform and the hold's swing at each RUN edge."""
    lines = [".control", "save v(cmpb) v(hold) v(vbl)", "set wr_singlescale",
             f"tran 2n {_us(stop)} 0 5n", "wrdata cmp.txt v(cmpb)"]
    for index, event in enumerate(events, 1):
        lines += [f"meas tran hold_{index} find v(hold) at={_us(event['run'])}",
                  f"meas tran vbl_{index} find v(vbl) at={_us(event['run'])}",
                  f"let swing = abs(hold_{index} - vbl_{index})*1000",
                  f'echo "hold_swing_{index}_mv = $&swing"',
                  f'echo "conversion q{index}: t0 = {event["run"]:.6e} polarity = {int(holes)} '
                  f'threshold = $&vdd_half file = cmp.txt"']
    lines.insert(2, "let vdd_half = vdd_level/2")
    return "\n".join(lines + [".endc"]) + "\n"


PROBLEMS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                      r"no such command|unable to open|too (few|many) parameters|failed")


def problems(log):
    """Lines that void a run."""
    return [line.strip() for line in log.split("\n") if PROBLEMS.search(line)]


def fixture_text(name="analog_fixture.inc"):
    """A fixture of benches/ without its copies of the cells, which the netlist supplies, and with the trim codes."""
    text = (ROOT / "benches" / name).read_text()
    text, cells = re.subn(r"(?m)^\.include \$ROOT/circuits/\w+\.spice\n", "", text)
    text = re.sub(r"(?m)^\.include \$ROOT/benches/trim\.inc$", lambda _: (ROOT / "benches" / "trim.inc").read_text(), text)
    if cells == 0 or "$ROOT" in text:
        raise SystemExit(f"error: benches/{name} must include the cells and name $ROOT nowhere else but for trim.inc")
    return text


def trim_code(holes):
    """The fixture's trim code for the polarity, from benches/trim.inc."""
    text = (ROOT / "benches" / "trim.inc").read_text()
    found = re.search(rf"\b{'trim_h' if holes else 'trim_e'}\s*=\s*(\d+)", text)
    if not found:
        raise SystemExit("error: benches/trim.inc gives no trim code for the polarity")
    return int(found[1])


# Front end with the hold tracking, a zero-charge slot after a normal reset
FRONT_SLOTS = (("q0", model.FRONT_CHARGES_FC[0]), ("zero", 0.0)) + tuple(
    (f"q{index}", charge) for index, charge in enumerate(model.FRONT_CHARGES_FC) if index > 0)


def front_deck(header, netlist, holes):
    charges = [charge for _, charge in FRONT_SLOTS]
    events, _ = schedule(charges)
    stop = events[-1]["hit"] + model.REFERENCE_SPAN + 0.5e-6
    bench, _ = stimulus(charges, holes=holes, rundown=False)
    text = "\n".join([
        "Front end: hits with the hold tracking",
        f'.include "{header}"',
        f'.include "{netlist}"',
        fixture_text(),
        bench,
        ".control",
        "save v(csaout) v(shout) v(hold) v(vbl)",
        "set wr_singlescale",
        f"tran 2n {_us(stop)} 0 5n",
        "wrdata front.txt v(csaout) v(shout) v(hold) v(vbl)",
        ".endc",
        ".end",
    ]) + "\n"
    hits = {name: (charge, event["hit"]) for (name, charge), event in zip(FRONT_SLOTS, events)}
    return text, hits


# Hold, rundown and comparator with the hold set from a source
BACK_T0 = 0.3e-6


def back_deck(header, netlist, holes, code):
    sign = -1 if holes else 1
    lines = [
        "Back end: comparator threshold, rundown and decision",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".option klu xtrtol=7 noinit",
        fixture_text("backend_fixture.inc"),
        f"VTRK TRACKA 0 PWL(0 {{vdd}} {_us(BACK_T0)} {{vdd}} {_us(BACK_T0 + EDGE)} 0)",
        f"VRUN RUNA 0 PWL(0 0 {_us(BACK_T0)} 0 {_us(BACK_T0 + EDGE)} {{vdd}})",
        "VPRE PRECHA 0 DC 0",
        f"VPLQ POLQA 0 DC {{{int(holes)}*vdd}}",
    ]
    lines += [f"VTQ{bit} TQA{bit} 0 DC 0" for bit in range(4, -1, -1)]
    lines += [".csparam vdd_level={vdd}", ".control", "save v(cmp) v(hold) v(vbl)", "set wr_singlescale",
              "let vd = vdd_level"]

    # Sweep the hold across the threshold at three trim codes
    for tag, value in (("low", code - model.TRIM_SPAN), ("high", code + model.TRIM_SPAN), ("mid", code)):
        for bit in range(5):
            lines += [f"let level = {(value >> bit) & 1}*vd", f"alter vtq{bit} dc = $&level"]
        lines += ["dc voff -0.08 0.08 0.0005", f"wrdata threshold_{tag}.txt v(cmp)", "destroy all"]

    # Run the hold down from near the baseline and from near full scale
    for tag, start_mv, stop in (("near", model.BACK_NEAR_MV, "1.6u"), ("far", model.BACK_FAR_MV, "4u")):
        lines += [f"alter voff dc = {-sign * start_mv * 1e-3}", f"tran 1n {stop} 0 2n",
                  f"wrdata back_{tag}.txt v(hold) v(vbl) v(cmp)", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def judge(found, charges_fc, figure):
    """Print the codes and the INL under the name figure."""
    codes = [found.get(f"q{index}") for index in range(1, len(charges_fc) + 1)]
    for index, (charge, code) in enumerate(zip(charges_fc, codes), 1):
        print(f"code_{index} = {code if code is not None else 'missing'}  ({charge:g} fC, nominal {nominal_code(charge):g})")
    try:
        result = linearity(charges_fc, codes)
    except GarbledInput as error:
        print(f"error: {error}")
        return 1
    print("residuals: " + " ".join(f"{value:+.2f}" for value in result.residuals) + " codes")
    print(f"gain_codes_per_fc = {result.gain:.5f}")
    print(f"offset_codes = {result.offset:.3f}")
    print(f"{figure} = {result.inl_pct:.4f}")
    return 0


def simulate(folder, name, text):
    """Run one deck in the run folder; the log's text, or None when the run failed."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    print(f"ngspice exited with {done.returncode}; log in {log}", flush=True)
    if done.returncode != 0 or (found := problems(output)):
        print(f"error: {name} failed: {found[0] if done.returncode == 0 else f'exit code {done.returncode}'}")
        return None
    return output


def main(argv):
    if argv not in ([], ["--holes"]):
        raise SystemExit("usage: transfer.py [--holes]")
    holes = argv == ["--holes"]
    name, figure = ("holes", "inl_pct") if holes else ("electrons", "inl_electrons_pct")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "?")
    except KeyError as missing:
        raise SystemExit(f"error: {missing} is not set; run this bench through signoff") from None

    # Write the channel deck with the controller replayed
    events, stop = schedule(CHARGES_FC)
    bench, _ = stimulus(CHARGES_FC, holes=holes)
    text = "\n".join([
        f"Transfer: five {name} hits with the controller replayed",
        f'.include "{header}"',
        f'.include "{netlist}"',
        fixture_text(),
        bench,
        ".csparam vdd_level={vdd}",
        control(events, stop, holes),
        ".end",
    ]) + "\n"
    hit_times = [event["hit"] for event in events]
    print(f"transfer of {name} at {corner}: hits of {', '.join(f'{q:g}' for q in CHARGES_FC)} fC at "
          f"{', '.join(f'{event_time * 1e6:.2f}' for event_time in hit_times)} us, run to {stop * 1e6:.2f} us", flush=True)

    # Run the channel and count each conversion as the controller does
    log = simulate(folder, "transfer", text)
    if log is None:
        return 1
    try:
        found = clockless_codes(log, folder, COUNT_LAG)
    except GarbledInput as error:
        print(f"error: {error}")
        return 1
    status = judge(found, CHARGES_FC, figure)

    # Take the model's figures from the blocks
    sign = -1 if holes else 1
    code = trim_code(holes)
    front_text, hits = front_deck(header, netlist, holes)
    print(f"front end: {', '.join(f'{charge:g} fC' for charge, _ in hits.values())} with the hold tracking", flush=True)
    if simulate(folder, "front", front_text) is None:
        return 1
    print(f"back end: threshold at trim codes {code - model.TRIM_SPAN}, {code} and {code + model.TRIM_SPAN}, "
          f"then rundowns from {model.BACK_NEAR_MV:g} and {model.BACK_FAR_MV:g} mV", flush=True)
    if simulate(folder, "back", back_deck(header, netlist, holes, code)) is None:
        return 1
    try:
        level = float(os.environ.get("SIGNOFF_VDD", "nan")) / 2
        if not 0.3 < level < 0.9:
            raise GarbledInput("SIGNOFF_VDD is not set to a supply")
        front = model.front_end(model.read_columns(folder / "front.txt", 5), hits, HOLD_TIME, sign)
        thresholds = [model.threshold(model.read_columns(folder / f"threshold_{tag}.txt", 2), sign, level)
                      for tag in ("mid", "low", "high")]
        back = [model.back_end(model.read_columns(folder / f"back_{tag}.txt", 4), BACK_T0, sign, level, int(holes),
                               thresholds[0]) for tag in ("near", "far")]
        plusargs = model.parameters(front, thresholds, back, HOLD_TIME * 1e9, code, holes)
        reference = model.reference_fit(model.read_columns(folder / "front.txt", 5), hits[f"q{len(model.FRONT_CHARGES_FC) - 1}"][1], sign)
        print(f"VBL's movement fitted within {reference.pop('ref_rms_mv'):.3f} mV rms")
        plusargs.update(reference)
        for name, value in plusargs.items():
            print(f"model_{name} = {value:.5g}")

        # Convert the same charges with the model and the controller
        model_codes = model.run_model(folder, plusargs, CHARGES_FC, holes, code)
    except GarbledInput as error:
        print(f"error: {error}")
        return 1
    errors = []
    for index, (charge, value) in enumerate(zip(CHARGES_FC, model_codes), 1):
        transistors = found.get(f"q{index}")
        print(f"model code_{index} = {value}  ({charge:g} fC, transistors {transistors})")
        if transistors is None:
            print(f"error: no transistor code at {charge:g} fC to compare")
            return 1
        errors.append(abs(value - transistors))
    print(f"model_error_lsb = {max(errors)}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
