"""Leakage noise model of the ENC bench"""

import pathlib
import re
import subprocess
import tempfile

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "enc.sp"
Q = 1.602177e-19
ILEAK = 100e-12


def leakage_lines(text):
    """Return the bench's leakage elements and the control lines that size them."""
    lines = text.splitlines()
    params = [l for l in lines if l.startswith(".param") and "ileak" in l]
    elements = [l for l in lines if re.match(r"(RLEAK|BLEAK|BTEMP)\s", l)]
    charge = [l for l in lines if re.match(r"let q = ", l)]
    try:
        start = lines.index("* size the leakage resistor for this temperature")
    except ValueError:
        raise ValueError("the bench does not size its leakage resistor")
    sizing = []
    for line in lines[start + 1:]:
        if not line.strip():
            break
        sizing.append(line)
    if len(params) != 1 or len(elements) != 3 or len(charge) != 1:
        raise ValueError("the bench's leakage model is incomplete")
    if not any(l.startswith("alter rleak") for l in sizing):
        raise ValueError("the bench does not alter its leakage resistor")
    return params + elements, charge + sizing


def run_leakage(temp, text):
    """Simulate the leakage model alone; return its DC current and noise density."""
    netlist, control = leakage_lines(text)
    deck = "\n".join(
        ["leakage model", f".temp {temp}"] + netlist + [
            "VB B 0 DC 0.5 AC 1",
            "RB B STRIP 1k noisy=0",
            "CS STRIP 0 10p",
            ".control",
        ] + control + [
            "op",
            "let idc = -i(vb)",
            'echo "idc = $&idc"',
            "noise v(strip) vb lin 3 1 100",
            "setplot previous",
            "let inoise = onoise_spectrum[0]/1k",
            'echo "inoise = $&inoise"',
            ".endc",
            ".end",
        ])
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "leak.sp"
        path.write_text(deck + "\n")
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True,
                             text=True, cwd=folder, timeout=60)
    found = dict(re.findall(r"^(idc|inoise) = (\S+)", run.stdout, re.M))
    if run.returncode != 0 or len(found) != 2:
        raise RuntimeError("leakage simulation failed:\n" + run.stdout + run.stderr)
    return float(found["idc"]), float(found["inoise"])


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_leakage_noise_is_shot_noise(temp):
    print(f"simulating the leakage model at {temp} C")
    idc, inoise = run_leakage(temp, DECK.read_text())
    assert idc == pytest.approx(ILEAK, rel=2e-3)
    assert inoise == pytest.approx(np.sqrt(2 * Q * ILEAK), rel=2e-3)


def test_missing_resistor_fails():
    print("checking a bench without its leakage resistor")
    text = "\n".join(l for l in DECK.read_text().splitlines()
                     if not l.startswith("RLEAK"))
    with pytest.raises(ValueError):
        leakage_lines(text)


def test_missing_sizing_fails():
    print("checking a bench that never sizes its leakage resistor")
    text = DECK.read_text().replace("alter rleak", "* alter rleak")
    with pytest.raises(ValueError):
        leakage_lines(text)
