#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  trim search and resonator free ring
# ------------------------------------------------------------------------------
"""Trim bench: find the code at 27 C and 1.2 V, hold it, ring at the corner."""

import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import trim_search  # noqa: E402
from masbpres.resonator import Resonator  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.2


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    same = abs(temp - TRIM_TEMP) < 1e-9 and abs(vdd - TRIM_VDD) < 1e-9
    at_trim, at_corner = {}, {}
    resonator = Resonator.from_environment()

    def trim_ring(code):
        if code not in at_trim:
            at_trim[code] = resonator.ring(code, TRIM_TEMP, TRIM_VDD, f"trim{code}").g_error
        return at_trim[code]

    def corner_ring(code):
        if same:
            return trim_ring(code)
        if code not in at_corner:
            at_corner[code] = resonator.ring(code, temp, vdd, f"corner{code}").g_error
        return at_corner[code]

    try:
        # search at 27 C and 1.2 V
        code = trim_search.predict(trim_search.MID, trim_ring(trim_search.MID))
        code = trim_search.refine(code, trim_ring(code))
        trim_ring(code)

        # hold every code a production estimate could return, ring at the corner
        errors = [corner_ring(c) for c in trim_search.candidates(code, at_trim[code])]
        untrimmed = corner_ring(trim_search.MID)
    finally:
        resonator.close()
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        (folder / "cpu_seconds.txt").write_text(f"{used.ru_utime + used.ru_stime:.2f}\n")

    print(f"trim_code = {code}")
    print(f"g_error_pct = {trim_search.worst(errors) * 100:.4f}")
    print(f"g_error_untrimmed_pct = {untrimmed * 100:.4f}")


if __name__ == "__main__":
    main()
