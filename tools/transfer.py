#!/usr/bin/env python3
# Transfer bench: five hits of one polarity

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from inl import GarbledInput, linearity, read_codes  # noqa: E402
from pedestal import read_count_lag  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "rtl" / "channel_ctrl_cosim.vvp"

CHARGES_FC = [3.6, 12, 48, 120, 240]
CLOCK = 10e-9

# The power-up long reset, released at 2 us, ends busy near 9.0 us.
FIRST_HIT = 9.4e-6

# A conversion keeps busy high for about 562 clocks plus its count (hold 98,
# clamp 160, settle 300 and the synchronisers), and the count is the code
# plus the controller's lag. 565 rounds it up.
COUNT_LAG = read_count_lag()
BUSY_CLOCKS = 565 + COUNT_LAG
HOLD_CLOCKS = 104 + COUNT_LAG
MARGIN_CLOCKS = 30


def nominal_code(charge_fc):
    return 8 + charge_fc


def schedule(charges_fc):
    """Hit times, each a margin after the previous busy is expected to fall, and the end of the run."""
    times, time = [], FIRST_HIT
    for charge in charges_fc:
        times.append(time)
        time += (BUSY_CLOCKS + nominal_code(charge) + MARGIN_CLOCKS) * CLOCK
    stop = times[-1] + (HOLD_CLOCKS + nominal_code(charges_fc[-1]) + MARGIN_CLOCKS) * CLOCK
    return times, stop


def _us(seconds):
    return f"{seconds * 1e6:.4f}u"


def stimulus(charges_fc, holes):
    """The deck's own sources: hits, trigger, polarity, test mode and the fixture's trim code."""
    times, stop = schedule(charges_fc)
    hit = " ".join(f"{_us(t)} 0 {_us(t + 1e-9)} {q / 20:.6g}u {_us(t + 20e-9)} {q / 20:.6g}u {_us(t + 21e-9)} 0"
                   for t, q in zip(times, charges_fc))
    trig = " ".join(f"{_us(t)} 0 {_us(t + 0.1e-9)} {{vddd}} {_us(t + 50e-9)} {{vddd}} {_us(t + 50.1e-9)} 0" for t in times)
    source = "0 STRIP" if holes else "STRIP 0"
    level = {0: "0", 1: "{vddd}"}
    trim = "trim_h" if holes else "trim_e"
    trims = "\n".join(f"VTR{bit} TR{bit}S 0 {{vddd*bit({trim}, {bit})}}" for bit in range(4, -1, -1))
    text = f"""
* each charge as a 20 ns pulse
IHIT {source} PWL(0 0 {hit})
VVINJ VINJS 0 0.24
VTRIG TRIGS 0 PWL(0 0 {trig})
VPOL POLS 0 {level[int(holes)]}
VTESTS TESTS 0 0
{trims}
"""
    return text, stop


def control(count, stop):
    """Codes read as each VALID strobe ends, since the code register changes on the edge that raises it."""
    return f""".control
save v(codev) v(valid) v(busy) v(pile)
tran 2n {_us(stop)} 0 2n

* codes as each valid strobe ends, after the code register has moved
let k = 1
repeat {count}
  let code = -1
  meas tran c_$&k find v(codev) when v(valid)=0.6 fall=$&k
  let code = c_$&k
  echo "code_$&k = $&code"
  let k = k + 1
end

* end of each busy period ahead of the next hit
let k = 1
repeat {count}
  let fall = -1
  meas tran busy_$&k when v(busy)=0.6 fall=$&k
  let fall = busy_$&k
  echo "busy_fall_$&k = $&fall"
  let k = k + 1
end
meas tran pile_max max v(pile)
echo "pile_max_v = $&pile_max"
.endc
"""


PROBLEMS = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                      r"no such command|unable to open|too (few|many) parameters")


def problems(log):
    """Lines that void a run. A failed strobe or busy measure is judged on its own below."""
    return [line.strip() for line in log.split("\n")
            if PROBLEMS.search(line) and not re.search(r"\b(c|busy)_\d", line)]


def channel_text(folder):
    """circuits/channel.spice with the controller linked into the run folder, where ngspice finds it."""
    if not COSIM.exists():
        raise SystemExit(f"error: {COSIM} is missing: run make rtl")
    link = folder / "channel_ctrl_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    text = (ROOT / "circuits" / "channel.spice").read_text()
    text, found = re.subn(r'sim_args=\["\$ROOT/build/rtl/channel_ctrl_cosim\.vvp"\]', 'sim_args=["./channel_ctrl_cosim.vvp"]', text)
    if found != 1:
        raise SystemExit("error: circuits/channel.spice has no d_cosim model at $ROOT/build/rtl/channel_ctrl_cosim.vvp")
    return text


def fixture_text(folder):
    """benches/channel_fixture.inc with the channel and trim codes inlined, so the deck needs no $ROOT."""
    text = (ROOT / "benches" / "channel_fixture.inc").read_text()
    text, found = re.subn(r"(?m)^\.include \$ROOT/circuits/channel\.spice$", lambda _: channel_text(folder), text)
    text, trims = re.subn(r"(?m)^\.include \$ROOT/benches/trim\.inc$", lambda _: (ROOT / "benches" / "trim.inc").read_text(), text)
    if found != 1 or trims != 1 or "$ROOT" in text:
        raise SystemExit("error: benches/channel_fixture.inc must include $ROOT/circuits/channel.spice and "
                         "$ROOT/benches/trim.inc once each and name $ROOT nowhere else")
    return text


def judge(text, charges_fc, times, figure):
    """Check the hit sequence in a log, read the codes and print the INL under the name figure."""
    # Check the sequence
    falls = [float(value) for value in re.findall(r"(?m)^busy_fall_\d+ = (\S+)", text)]
    print("busy fell at " + ", ".join(f"{fall * 1e6:.2f}" for fall in falls) + " us", flush=True)
    for index, time in enumerate(times):
        if index >= len(falls) or not 0 < falls[index] < time:
            print(f"error: hit {index + 1} at {time * 1e6:.2f} us arrived while the channel was busy")
            return 1
    pile = re.search(r"(?m)^pile_max_v = (\S+)", text)
    if not pile or float(pile[1]) > 0.6:
        print("error: PILE rose, so a hit was not converted")
        return 1

    # Fit the line
    codes = read_codes(text, len(charges_fc))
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

    # Write the whole-channel deck
    bench, stop = stimulus(CHARGES_FC, holes=holes)
    deck = folder / "transfer.sp"
    deck.write_text("\n".join([
        f"Transfer: five {name} hits in one transient",
        f'.include "{header}"',
        f'.include "{netlist}"',
        fixture_text(folder),
        bench,
        control(len(CHARGES_FC), stop),
        ".end",
    ]) + "\n")
    times, _ = schedule(CHARGES_FC)
    print(f"transfer of {name} at {corner}: hits of {', '.join(f'{q:g}' for q in CHARGES_FC)} fC at "
          f"{', '.join(f'{t * 1e6:.2f}' for t in times)} us, trim from the fixture, run to {stop * 1e6:.2f} us", flush=True)

    # Run ngspice once
    log = folder / "transfer.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    print(f"ngspice exited with {done.returncode}; log in {log}", flush=True)
    if done.returncode != 0 or (found := problems(text)):
        detail = found[0] if done.returncode == 0 else f"exit code {done.returncode}"
        print(f"error: the transfer simulation failed at {corner}: {detail}")
        return 1

    return judge(text, CHARGES_FC, times, figure)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
