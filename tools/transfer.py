#!/usr/bin/env python3
# Transfer bench: five hits of one polarity

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from clockless import codes as clockless_codes  # noqa: E402
from inl import GarbledInput, linearity  # noqa: E402
from pedestal import read_count_lag  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CHARGES_FC = [3.6, 12, 48, 120, 240]
CLOCK = 10e-9
COUNT_LAG = read_count_lag()

# Power-up as the controller runs it: RST until 5.6 us, CLAMP and PRECH until
# 6.1 us, and the first hit 3 us after the clamp opens.
RESET_END = 5.6e-6
CLAMP_END = 6.1e-6
FIRST_HIT = CLAMP_END + 3e-6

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


def stimulus(charges_fc, holes):
    """The controller's outputs replayed with sources, the hits and the trim code."""
    events, stop = schedule(charges_fc)
    sign = -1 if holes else 1
    hits = " ".join(f"{_us(e['hit'])} 0 {_us(e['hit'] + 1e-9)} {sign * q / 20:.6g}u "
                    f"{_us(e['hit'] + 20e-9)} {sign * q / 20:.6g}u {_us(e['hit'] + 21e-9)} 0"
                    for e, q in zip(events, charges_fc))
    track = [time for e in events for time in (e["run"], e["clear"])]
    run = [time for e in events for time in (e["run"], e["stop"])]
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


def fixture_text():
    """benches/analog_fixture.inc without its copies of the cells, which the netlist supplies, and with the trim codes."""
    text = (ROOT / "benches" / "analog_fixture.inc").read_text()
    text, cells = re.subn(r"(?m)^\.include \$ROOT/circuits/\w+\.spice\n", "", text)
    text, trims = re.subn(r"(?m)^\.include \$ROOT/benches/trim\.inc$", lambda _: (ROOT / "benches" / "trim.inc").read_text(), text)
    if cells == 0 or trims != 1 or "$ROOT" in text:
        raise SystemExit("error: benches/analog_fixture.inc must include the cells and $ROOT/benches/trim.inc, "
                         "and name $ROOT nowhere else")
    return text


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
    return judge(found, CHARGES_FC, figure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
