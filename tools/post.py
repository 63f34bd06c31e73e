#!/usr/bin/env python3
# Running a bench's post script

import os
from pathlib import Path

from inl import GarbledInput


def run_post(label, figures, digits=4):
    """Read run.log in SIGNOFF_DIR, hand it and the folder to figures(), and print what it returns.

    A missing folder or log, or a GarbledInput raised on the way, prints the
    error and returns 1, so that signoff voids the run.
    """
    if "SIGNOFF_DIR" not in os.environ:
        print("error: SIGNOFF_DIR is not set; run this script as a bench's post")
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = folder / "run.log"
    print(f"{label} at {os.environ.get('SIGNOFF_CORNER', '?')}: reading {log}", flush=True)
    try:
        if not log.exists():
            raise GarbledInput(f"{log} is missing")
        found = figures(log.read_text(errors="replace"), folder)
    except GarbledInput as error:
        print(f"error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.{digits}g}")
    return 0
