#!/usr/bin/env python3
# Time of each bench in the last sign-off runs

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_folders(spec):
    """Every folder under spec/ that holds a deck's or a command's log, with the bench it belongs to."""
    logs = sorted(set(spec.rglob("run.log")) | set(spec.rglob("command.log")))
    for folder in sorted({log.parent for log in logs}):
        yield folder.relative_to(spec).parts[0], folder


def run_seconds(folder):
    """Seconds from the first file that signoff wrote into a run folder to the last change in it."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not times:
        raise ValueError(f"{folder} is empty")
    return max(times) - min(times)


def bench_times(spec):
    """Runs and seconds of each bench, summed over its run folders."""
    table = {}
    for bench, folder in run_folders(spec):
        runs, seconds = table.get(bench, (0, 0.0))
        table[bench] = (runs + 1, seconds + run_seconds(folder))
    return table


def report(build):
    """Lines of the table for every configuration signed off under build/signoff."""
    lines = []
    total = 0.0
    for config in sorted(path for path in (build / "signoff").iterdir() if (path / "report.json").exists()):
        specs = [("", config / "spec")]
        specs += [(f"{fault.name}/", fault / "run" / "spec") for fault in sorted((config / "faults").glob("*"))]
        for prefix, spec in specs:
            if not spec.is_dir():
                continue
            for bench, (runs, seconds) in sorted(bench_times(spec).items()):
                lines.append(f"{config.name:10s} {prefix + bench:40s} {runs:4d} runs {seconds / 60:7.1f} min")
                total += seconds
    lines.append(f"{'all':10s} {'':40s} {'':9s} {total / 60:7.1f} min")
    return lines


def main(argv):
    build = Path(argv[0]) if argv else ROOT / "build"
    if not (build / "signoff").is_dir():
        print(f"error: {build / 'signoff'} holds no sign-off run")
        return 1
    print("Bench times from the run folders (one ngspice thread a run, so close to CPU time; "
          "runs that waited for a core read long):")
    for line in report(build):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
