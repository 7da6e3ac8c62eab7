#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# long_compare.py  long transistor records against the model
# ------------------------------------------------------------------------------
"""Compare the in-band noise of the long tone records with the model.

The transistor records come from the tone_long bench, the coefficients from a
model bench run at the same corner (its parameters.json, corner set). Both
sides are noiseless, because transient device noise is absent in ngspice.
"""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from masbpres import measure, sndr  # noqa: E402
from masbpres.model import loop, parameters  # noqa: E402

PHASES = [0, 45, 90, 135]
DISCARD = 32
LENGTH = 2048
TONE_BIN = 514
AMPLITUDE = 2 * 0.176777
HALF_WIDTH = 4
WIDE = (440e3, 470e3)


class CompareError(ValueError):
    pass


def read_bits(path):
    if not path.is_file():
        raise CompareError(f"no record at {path}")
    text = path.read_text().strip()
    if len(text) != LENGTH or set(text) - {"0", "1"}:
        raise CompareError(f"{path} is not {LENGTH} bits")
    return np.array([1.0 if c == "1" else -1.0 for c in text])


def read_parameters(path):
    if not path.is_file():
        raise CompareError(f"no model parameters at {path}")
    try:
        return parameters.Parameters(**json.loads(path.read_text())["corner"])
    except (ValueError, KeyError, TypeError) as error:
        raise CompareError(f"{path} is garbled: {error}") from None


def stimulus(phase_deg):
    """U[1..DISCARD + LENGTH] at the end of phase 1 of each clock, as the deck makes it."""
    clocks = np.arange(1, DISCARD + LENGTH + 1)
    instants = measure.clock_start(clocks) + measure.PERIOD / 2
    frequency = TONE_BIN / LENGTH * measure.FS
    return AMPLITUDE * np.sin(2 * math.pi * frequency * instants + math.radians(phase_deg))


def powers(record, band):
    """Signal and noise power of one record over `band`, Blackman-Harris window."""
    spectrum = np.abs(np.fft.rfft(record * sndr.window(LENGTH))) ** 2
    bins = sndr.band_bins(LENGTH, measure.FS, band)
    near = np.abs(bins - TONE_BIN) <= HALF_WIDTH
    return spectrum[bins[near]].sum(), spectrum[bins[~near]].sum(), int((~near).sum())


def pooled(records, band):
    signal = sum(powers(r, band)[0] for r in records)
    noise = sum(powers(r, band)[1] for r in records)
    return 10 * math.log10(signal / noise)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", help="run folder of the tone_long bench")
    parser.add_argument("model", help="run folder of the model bench at the same corner")
    args = parser.parse_args()
    folder = pathlib.Path(args.records)
    transistors = [read_bits(folder / f"long{phase}_bits.txt") for phase in PHASES]
    params = read_parameters(pathlib.Path(args.model) / "parameters.json")
    params = dataclasses.replace(params, noise=0.0, offset=0.0)
    inputs = np.stack([stimulus(phase) for phase in PHASES])
    model = [row[DISCARD:] for row in loop.run(params, inputs)]
    for name, band in [("inband", sndr.BAND), ("wide", WIDE)]:
        bins = powers(transistors[0], band)[2]
        ours, theirs = pooled(transistors, band), pooled(model, band)
        print(f"{name}_noise_bins = {bins * len(PHASES)}")
        print(f"{name}_sndr_transistors_db = {ours:.2f}")
        print(f"{name}_sndr_model_db = {theirs:.2f}")
        print(f"{name}_delta_db = {theirs - ours:.2f}")


if __name__ == "__main__":
    main()
