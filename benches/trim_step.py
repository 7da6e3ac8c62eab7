#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_step.py  trim bit weights and span from resonator rings
# ------------------------------------------------------------------------------
"""Trim-step bench: each bit alone on top of mid-code at tt, and the end codes."""

import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import trim_weights  # noqa: E402
from masbpres.resonator import Resonator  # noqa: E402

WEIGHT_CORNER = "tt"


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes = trim_weights.STEP_CODES if corner == WEIGHT_CORNER else trim_weights.SPAN_CODES

    resonator = Resonator.from_environment()
    try:
        table = {code: resonator.ring(code, temp, vdd, f"code{code}").g_error for code in codes}
    finally:
        resonator.close()
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        (folder / "cpu_seconds.txt").write_text(f"{used.ru_utime + used.ru_stime:.2f}\n")

    (folder / "g_table.txt").write_text("".join(f"{code} {g_error:.8f}\n" for code, g_error in table.items()))
    for code, g_error in table.items():
        print(f"code {code:2d}  g error {g_error * 100:+.4f} %", file=sys.stderr)
    if corner == WEIGHT_CORNER:
        for bit, error in enumerate(trim_weights.bit_errors(table)):
            print(f"bit {bit}  weight error {error * 100:+.3f} %", file=sys.stderr)
        print(f"bit_error_pct = {trim_weights.worst_bit_error(table) * 100:.3f}")
    print(f"span_pct = {trim_weights.span(table) * 100:.4f}")


if __name__ == "__main__":
    main()
