#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tone.py  tone run on transistors, bin and power
# ------------------------------------------------------------------------------
"""Run benches/tone.sp at the corner and print tone_error_db and power_mw."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import batch, measure  # noqa: E402

FIRST, LAST = 33, 256
IDEAL = 0.5


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = batch.compose((ROOT / "benches" / "tone.sp").read_text(),
                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT)
    try:
        batch.run(text, folder, "tone", batch.TIGHT)
    finally:
        (folder / "cpu_seconds.txt").write_text(f"{batch.cpu_seconds():.2f}\n")

    time, columns = measure.read_wrdata(folder / "tone_wave.txt", ["v(dout)", "i(vvdd)"])
    bits = measure.sample_bits(time, columns["v(dout)"], FIRST, LAST, vdd)
    error = measure.tone_error_db(bits, IDEAL)
    power = measure.average_power(time, -columns["i(vvdd)"], vdd,
                                  measure.clock_start(FIRST), measure.clock_start(LAST + 1))
    (folder / "tone_bits.txt").write_text("".join("1" if b > 0 else "0" for b in bits) + "\n")
    print(f"tone_error_db = {error:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()
