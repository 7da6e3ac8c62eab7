#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tone_long.py  four long tone records on transistors
# ------------------------------------------------------------------------------
"""Run benches/tone_long.sp at four tone phases in parallel and keep the bits."""

import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import batch, measure  # noqa: E402

PHASES = [0, 45, 90, 135]
DISCARD = 32
LENGTH = 2048
CLOCKS = DISCARD + LENGTH + 2


def run_one(text, folder, phase):
    name = f"long{phase}"
    deck = text.replace("$PHASE", str(phase)).replace("$CLOCKS", str(CLOCKS))
    deck = deck.replace("$NAME", name)
    batch.run(deck, folder, name)
    time, columns = measure.read_wrdata(folder / f"{name}_wave.txt", ["v(dout)"])
    bits = measure.sample_bits(time, columns["v(dout)"], DISCARD + 1, DISCARD + LENGTH,
                               float(os.environ["SIGNOFF_VDD"]))
    (folder / f"{name}_bits.txt").write_text("".join("1" if b > 0 else "0" for b in bits) + "\n")
    (folder / f"{name}_wave.txt").unlink()
    return bits


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = batch.compose((ROOT / "benches" / "tone_long.sp").read_text(),
                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT)
    try:
        with concurrent.futures.ThreadPoolExecutor(len(PHASES)) as pool:
            runs = [pool.submit(run_one, text, folder, phase) for phase in PHASES]
            records = [run.result() for run in runs]
    finally:
        (folder / "cpu_seconds.txt").write_text(f"{batch.cpu_seconds():.2f}\n")
    for phase, bits in zip(PHASES, records):
        print(f"ones_{phase} = {int((bits > 0).sum())}")
    print(f"records = {len(records)}")


if __name__ == "__main__":
    main()
