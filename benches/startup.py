#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup.py  CMFB start-up run on transistors
# ------------------------------------------------------------------------------
"""Run benches/startup.sp at the corner and print its cm_error_mv lines."""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import batch  # noqa: E402

FIGURE = re.compile(r"^cm_error_mv = ([-+0-9.eE]+)\s*$")
CASES = 3


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = batch.compose((ROOT / "benches" / "startup.sp").read_text(),
                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT)
    try:
        log = batch.run(text, folder, "startup")
    finally:
        (folder / "cpu_seconds.txt").write_text(f"{batch.cpu_seconds():.2f}\n")
    values = [m.group(1) for m in map(FIGURE.match, log.splitlines()) if m]
    if len(values) != 2 * CASES:
        sys.exit(f"startup: {len(values)} figures for {CASES} cases of two OTAs")
    for value in values:
        print(f"cm_error_mv = {float(value):.4f}")


if __name__ == "__main__":
    main()
