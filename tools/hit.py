#!/usr/bin/env python3
# One 48 fC electron hit at tt, plotted

import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "build" / "hit" / "hit.toml"
RUN = ROOT / "build" / "signoff" / "hit.sim.hit" / "spec" / "hit" / "tt"
PLOT = ROOT / "doc" / "hit_tt.png"
NOMINAL_CODE = 56


def _toml(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(map(_toml, value)) + "]"
    raise ValueError(f"can't write {value!r} to TOML")


def write_config():
    """The project's library and spice settings with the hit bench alone."""
    project = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())
    lines = [f"include = {_toml(project['include'])}"]
    for table in ("library", "spice"):
        lines += ["", f"[{table}]"] + [f"{key} = {_toml(value)}" for key, value in project.get(table, {}).items()]
    lines += ["", "[[bench]]", 'name = "hit"', 'deck = "benches/hit.sp"', "minutes = 20"]
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("\n".join(lines) + "\n")


def read_waves(path):
    """Columns of a wrdata file with one time column and a header line of names."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != len(names):
        raise SystemExit(f"error: {path} holds {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def plot(waves, code):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"] * 1e6
    shown = time >= 9.2
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("v(xch.csaout)", "CSA output"), ("v(xch.shout)", "shaper output"), ("v(xch.hold)", "hold")):
        axes.plot(time[shown], waves[name][shown], label=label, linewidth=1.2)
    axes.plot(time[shown], waves["v(xch.vbl)"][shown], label="VBL", linewidth=0.8, linestyle="--", color="gray")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"48 fC electrons at tt, schematic: code {code} (nominal {NOMINAL_CODE})")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(PLOT)
    plt.close(figure)


def main():
    # Run the hit bench
    write_config()
    print(f"hit: simulating 48 fC electrons at tt through signoff ({CONFIG.relative_to(ROOT)})", flush=True)
    done = subprocess.run(["signoff", "sim", str(CONFIG), "hit", "--corner", "tt"], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout.rstrip())
    log = RUN / "run.log"
    if done.returncode != 0 or not log.exists():
        print(f"error: signoff sim exited with {done.returncode}")
        return 1

    # Read the code and the waveforms
    found = re.findall(r"(?m)^code = (\S+)\s*$", log.read_text(errors="replace"))
    if len(found) != 1 or re.search(r"(?m)^\s*meas.*failed", log.read_text(errors="replace")):
        print(f"error: no code in {log}")
        return 1
    code = int(round(float(found[0])))
    waves = read_waves(RUN / "hit_waves.txt")

    # Plot the hit
    plot(waves, code)
    print(f"wrote {PLOT.relative_to(ROOT)}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
