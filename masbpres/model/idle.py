# ------------------------------------------------------------------------------
# idle.py  dithered idle captures of the behavioural model
# ------------------------------------------------------------------------------
"""Idle bitstreams of the model as the production tester captures them.

The input carries a seeded Gaussian dither of 0.2 VREF rms confined to 40 to
100 kHz either side of fs/4. Nothing of it falls within 40 kHz of fs/4, which
covers the notch over the whole trim reach (31 steps of 869 Hz, 26.9 kHz)
and the 2 kHz skirts that the notch fit reads, so the dither never fills
the notch. Its bands sit close to fs/4, where the resonator still has gain,
so it keeps the loop off the constant and alternating limit cycles that a
leaky loop settles into at idle. Spread out to 450 kHz, the same dither
leaves runs of thousands of clocks.
"""

import numpy as np

from masbpres.model import loop

FS = loop.FS
LENGTH = 65536
DISCARD = 4096

# ------------------------------------------------------------------------------
# Dither
# ------------------------------------------------------------------------------

STOP_HZ = 40e3
OUTER_HZ = 100e3

# rms in units of VREF; B stays below about 0.55 V of the 0.6 V swing
DITHER_RMS = 0.2

# second entropy word, so the dither never repeats the noise stream of a seed
DITHER_STREAM = 7919


class IdleError(ValueError):
    pass


def dither(seeds, count, vref=0.5):
    """Band-limited dither U[1..count] of each seed, differential volts."""
    frequencies = np.fft.rfftfreq(count, 1.0 / FS)
    distance = np.abs(frequencies - FS / 4)
    passband = (distance >= STOP_HZ) & (distance <= OUTER_HZ)
    rows = []
    for seed in seeds:
        white = np.random.default_rng((int(seed), DITHER_STREAM)).standard_normal(count)
        shaped = np.fft.irfft(np.fft.rfft(white) * passband, count)
        rows.append(shaped * (DITHER_RMS * vref / shaped.std()))
    return np.stack(rows)


# ------------------------------------------------------------------------------
# Capture
# ------------------------------------------------------------------------------

def capture(params, seeds, length=LENGTH, discard=DISCARD):
    """Bits (0 and 1, uint8) of one dithered idle record a seed, first `discard` clocks dropped."""
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise IdleError("a capture needs at least one seed")
    if length <= 0 or discard < 0:
        raise IdleError(f"length {length} and discard {discard} make no record")

    inputs = dither(seeds, discard + length, params.vref)
    bits = loop.run(params, inputs, seeds=seeds)
    return (bits[:, discard:] > 0).astype(np.uint8)
