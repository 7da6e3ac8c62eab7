#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ddc_cases.py  bitstreams of the mixer's logic bench
# ------------------------------------------------------------------------------
"""Write the mixer bench's bitstreams and their manifest into tests/cases/ddc.

Tones come from the behavioural loop with ideal coefficients, so they are
the modulator's own kind of stream. The rest are patterns that a stuck or
idle modulator gives, and two streams built to drive one word of I_OUT and
one of Q_OUT to the largest magnitude that the chain allows.
"""

import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from masbpres import ddc_bench  # noqa: E402
from masbpres.model import ddc, loop, parameters  # noqa: E402

FOLDER = ROOT / "tests" / "cases" / "ddc"
LENGTH = 4096
FS = ddc.ddc_response.FS
NOTE = ("Every stream in this folder is written by tools/ddc_cases.py with fixed seeds. "
        "Run it again rather than edit.")

# name: (level in dBFS, offset from fs/4 in Hz, phase in rad)
TONES = {
    "tone_m3dbfs":    (-3.0, 1694.0, 0.3),
    "full_scale":     (0.0, 1694.0, 1.1),
    "edge_low_m6dbfs": (-6.0, -4800.0, 2.0),
    "edge_high_m6dbfs": (-6.0, 4800.0, -0.7),
    "small_m60dbfs":  (-60.0, 2500.0, 0.0),
}
RANDOM_SEED = 7
WORST_WORD = 40


def tone_stream(level_dbfs, offset_hz, phase):
    """Bits of the ideal loop on a sine at fs/4 + offset."""
    params = parameters.ideal()
    clocks = np.arange(1, LENGTH + 1)
    amplitude = 10 ** (level_dbfs / 20) * params.vref
    inputs = amplitude * np.sin(2 * math.pi * (FS / 4 + offset_hz) * clocks / FS + phase)
    return (loop.run(params, inputs)[0] > 0).astype(np.uint8)


def word_weights(word, rail):
    """Weight of each sample's d[n] in word `word` of one rail, before rounding."""
    taps, _ = ddc.committed_taps()
    rotation = np.take(ddc.ROTATE_I if rail == "i" else ddc.ROTATE_Q, np.arange(LENGTH) % 4)
    weights = np.zeros(LENGTH)
    for sample in np.flatnonzero(rotation):
        impulse = np.zeros(LENGTH, dtype=np.int64)
        impulse[sample] = rotation[sample]
        words = ddc.cic(impulse)
        history = np.concatenate((np.zeros(len(taps) - 1, dtype=np.int64), words))
        weights[sample] = sum(value * history[2 * word + len(taps) - index]
                              for index, value in enumerate(taps))
    return weights


def worst_stream(rail, sign):
    """Random bits, except where they push one word of `rail` towards `sign` full scale."""
    bits = np.random.default_rng(RANDOM_SEED + 1).integers(0, 2, LENGTH).astype(np.uint8)
    weights = word_weights(WORST_WORD, rail)
    used = weights != 0
    bits[used] = (sign * weights[used] > 0).astype(np.uint8)
    return bits


def streams():
    cases = {}
    for name, (level, offset, phase) in TONES.items():
        cases[name] = (tone_stream(level, offset, phase),
                       f"ideal loop, {level:g} dBFS at fs/4 {offset:+g} Hz, phase {phase:g} rad")
    cases["stuck_low"] = (np.zeros(LENGTH, np.uint8), "DOUT stuck at 0")
    cases["stuck_high"] = (np.ones(LENGTH, np.uint8), "DOUT stuck at 1")
    cases["alternating"] = (np.tile(np.array([1, 0], np.uint8), LENGTH // 2),
                            "DOUT alternating, the fs/2 limit cycle")
    cases["quadrature"] = (np.tile(np.array([1, 1, 0, 0], np.uint8), LENGTH // 4),
                           "1100 repeated, a full-scale square wave at fs/4")
    cases["random"] = (np.random.default_rng(RANDOM_SEED).integers(0, 2, LENGTH).astype(np.uint8),
                       f"uniform random bits, seed {RANDOM_SEED}")
    cases["worst_i_high"] = (worst_stream("i", +1),
                             f"word {WORST_WORD} of I_OUT driven to its largest positive value")
    cases["worst_q_low"] = (worst_stream("q", -1),
                            f"word {WORST_WORD} of Q_OUT driven to its largest negative value")
    return cases


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    manifest = {"generated": NOTE, "format": ddc_bench.STREAM_FORMAT, "cases": {}}
    for name, (bits, purpose) in streams().items():
        ddc_bench.write_stream(FOLDER / f"{name}.txt", bits)
        _, i_words, q_words = ddc.mix(bits)
        manifest["cases"][name] = {"file": f"{name}.txt", "samples": int(len(bits)),
                                   "purpose": purpose, "words": int(len(i_words)),
                                   "largest_word": int(max(np.abs(i_words).max(),
                                                           np.abs(q_words).max()))}
        print(f"{name}: {len(i_words)} words, largest |word| "
              f"{manifest['cases'][name]['largest_word']}")
    (FOLDER / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")


if __name__ == "__main__":
    main()
