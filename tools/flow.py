#!/usr/bin/env python3
# Controller through the stock flow

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "channel_ctrl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def route_violations(log_text, drc_report_text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts or "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("no final violation count in the detailed router's log")
    violations = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_report_text, re.MULTILINE))
    if listed != violations:
        raise FlowError(f"router log gives {violations} violations, its report lists {listed}")
    return violations


def worst_slack(sta_text):
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)\s*$", sta_text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} not found exactly once in the timing report")
        slacks[name] = float(found[0])

    # OpenSTA gives a huge slack when no path is constrained
    if max(abs(value) for value in slacks.values()) > 1000:
        raise FlowError(f"slack out of range, no constrained path: {slacks}")
    return min(slacks.values()), slacks


def design_size(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        cells = int(metrics["finish__design__instance__count__stdcell"])
        area = float(metrics["finish__design__die__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics unreadable: {error}") from error
    return cells, area


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run(step, command, log, cwd, env=None):
    print(f"{step}, log in {log}", flush=True)
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise FlowError(f"{command[0]} did not start: {error}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description="Take the controller through the stock flow and time it.")
    default = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "flow")
    parser.add_argument("out", nargs="?", default=default)
    out = Path(parser.parse_args().out).resolve()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    flow_home = Path(flow_home)

    # Start from an empty work folder
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cores = min(2, len(os.sched_getaffinity(0)))

    # Run the flow to the final netlist
    make = ["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    run(f"running the flow on {cores} cores", make, out / "flow.log", work)
    tail = Path(PLATFORM, DESIGN, "base")
    results = work / "results" / tail
    logs = work / "logs" / tail
    reports = work / "reports" / tail

    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    cells, area = design_size(read(logs / "6_report.json"))
    netlist = out / "6_final.v"
    shutil.copyfile(results / "6_final.v", netlist)

    # Time each corner alone on the routed design
    slack = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ,
                   STA_LIBERTY=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                   STA_ODB=str(results / "6_final.odb"),
                   STA_SDC=str(FLOW / "channel_ctrl.sdc"),
                   STA_SPEF=str(results / "6_final.spef"),
                   STA_SETRC=str(flow_home / "platforms" / PLATFORM / "setRC.tcl"))
        log = out / f"sta_{corner}.log"
        sta = ["openroad", "-exit", "-no_init", "-threads", "1", FLOW / "sta.tcl"]
        run(f"timing the {corner} corner", sta, log, out, env)
        text = read(log)
        slack[corner], both = worst_slack(text)
        source = re.search(r"^Parasitics: (.*)$", text, re.MULTILINE)
        if not source:
            raise FlowError(f"{log} does not say which parasitics were read")
        print(f"{corner}: setup {both['setup_slack_ns']} ns, hold {both['hold_slack_ns']} ns,"
              f" parasitics from {source.group(1)}")

    children = os.times()
    minutes = (children.children_user + children.children_system) / 60

    print(f"final netlist: {netlist}")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"cell_count = {cells}")
    print(f"die_area_um2 = {area:.1f}")
    print(f"cpu_minutes = {minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
