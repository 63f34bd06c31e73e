#!/usr/bin/env python3
# Logic bench and reset test of the controller

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "channel_ctrl.sv"
MODEL = ROOT / "rtl" / "channel_model.sv"
LOGIC_TB = ROOT / "tb" / "logic_tb.sv"
RESET_TB = ROOT / "tb" / "reset_tb.sv"

CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
TOOLS = ("iverilog", "vvp", "yosys")

FAILURES = re.compile(r"^failures = (\S*)\s*$", re.M)
CHECKS = re.compile(r"^checks = (\S*)\s*$", re.M)
UNKNOWN = re.compile(r"^unknown_outputs = (\S*)\s*$", re.M)
FAILED_CHECK = re.compile(r"^FAIL (.+)$", re.M)
TIME_OUT = re.compile(r"^error: simulated time limit", re.M)
FLIP_FLOP = re.compile(r"^\s*sg13g2_(?:s?df|dl)\w*\s", re.M)


class BenchError(RuntimeError):
    pass


def _count(pattern, text, what):
    """The one whole number that pattern finds in text."""
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} '{what} = ' lines in the log, expected one")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"unreadable figure '{what} = {found[0]}'")
    return int(found[0])


def read_logic(text):
    """Failure count, check count and failed checks of the logic bench's log."""
    if TIME_OUT.search(text):
        raise BenchError("the logic bench reached its simulated time limit")
    failures = _count(FAILURES, text, "failures")
    checks = _count(CHECKS, text, "checks")
    failed = FAILED_CHECK.findall(text)
    if checks == 0:
        raise BenchError("the logic bench ran no checks")
    if len(failed) != failures:
        raise BenchError(f"the log lists {len(failed)} failed checks against failures = {failures}")
    return failures, checks, failed


def read_reset(text):
    """Unknown output bits that the reset test counted."""
    return _count(UNKNOWN, text, "unknown_outputs")


def require_tools(names=TOOLS):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        raise BenchError(f"missing tools: {', '.join(missing)}")


def kit_files(pdk_root):
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    files = [Path(pdk_root) / LIBERTY] + [Path(pdk_root) / model for model in CELL_MODELS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise BenchError(f"missing kit files: {', '.join(missing)}")
    return files[0], files[1:]


def run(command, folder, log_name):
    """Run a tool in the run folder, keep its output in log_name and return it."""
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log_name})\n{tail}")
    return result.stdout


def simulate(folder, name, sources):
    """Compile with Icarus and run; return the simulation's output."""
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image] + sources, folder, f"{name}_compile.log")
    return run(["vvp", "-n", image], folder, f"{name}.log")


def synthesise(folder, liberty):
    """Map the controller onto the kit's cells and return the netlist's path."""
    netlist = folder / "channel_ctrl_netlist.v"
    script = folder / "synth.ys"
    script.write_text(
        f"read_liberty -lib {liberty}\n"
        f"read_slang {RTL}\n"
        "synth -top channel_ctrl\n"
        f"dfflibmap -liberty {liberty}\n"
        f"abc -liberty {liberty}\n"
        "opt_clean\n"
        f"stat -liberty {liberty}\n"
        f"write_verilog -noattr {netlist.name}\n")
    run(["yosys", "-s", script.name], folder, "synth.log")
    flops = len(FLIP_FLOP.findall(netlist.read_text()))
    if flops == 0:
        raise BenchError("the netlist holds no flip-flops")
    print(f"logic: netlist with {flops} flip-flops")
    return netlist


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or str(folder) == ".":
        raise BenchError("give a run folder or set SIGNOFF_DIR")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    require_tools()
    liberty, cell_models = kit_files(os.environ.get("PDK_ROOT"))

    print("logic: logic bench on the RTL")
    failures, checks, failed = read_logic(simulate(folder, "logic", [LOGIC_TB, RTL, MODEL]))
    print(f"logic: {checks} checks, {failures} failed")
    for line in failed:
        print(f"  failed: {line}")

    print("logic: reset test on the RTL")
    unknown_rtl = read_reset(simulate(folder, "reset_rtl", [RESET_TB, RTL]))
    print(f"logic: {unknown_rtl} output bits unknown after reset in the RTL")

    print("logic: synthesising the controller with Yosys")
    netlist = synthesise(folder, liberty)
    print("logic: reset test on the netlist")
    unknown_gates = read_reset(simulate(folder, "reset_gates", [RESET_TB, netlist] + cell_models))
    print(f"logic: {unknown_gates} output bits unknown after reset in the netlist")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {max(unknown_rtl, unknown_gates)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except BenchError as error:
        print(f"logic: error: {error}", file=sys.stderr)
        sys.exit(1)
