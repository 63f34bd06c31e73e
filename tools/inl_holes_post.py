#!/usr/bin/env python3
# INL with holes from the deck's log

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from transfer import CHARGES_FC, judge, schedule  # noqa: E402


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("error: SIGNOFF_DIR is not set; run this script as the post of bench inl_holes")
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.exists():
        raise SystemExit(f"error: {log} is missing")
    print(f"inl_holes at {os.environ.get('SIGNOFF_CORNER', '?')}: reading {log}", flush=True)
    times, _ = schedule(CHARGES_FC)
    return judge(log.read_text(errors="replace"), CHARGES_FC, times, "inl_pct")


if __name__ == "__main__":
    sys.exit(main())
