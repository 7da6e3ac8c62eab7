# ------------------------------------------------------------------------------
# sndr.py  in-band SNDR estimator of the model bench
# ------------------------------------------------------------------------------
"""The fixed in-band SNDR estimator.

A record is 65,536 clocks taken after 4,096 discarded ones, with a coherent
tone at bin 16445 (456.69 kHz). The record is windowed with a 4-term
Blackman-Harris window, the bins within 4 of the tone are the signal, and
every other bin from 450 to 460 kHz is noise and distortion. The figure of a
set of records is the worst of them.
"""

import math

import numpy as np

FS = 1.82e6
LENGTH = 65536
DISCARD = 4096
TONE_BIN = 16445
SIGNAL_HALF_WIDTH = 4
BAND = (450e3, 460e3)
LEVEL_DBFS = -3.0
RECORDS = 8

# in-band power, against a full-scale tone, below which a record is empty
EMPTY = 1e-15

# 4-term Blackman-Harris (92 dB) coefficients
HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class SndrError(ValueError):
    pass


def window(length=LENGTH):
    phase = 2 * math.pi * np.arange(length) / length
    return (HARRIS[0] - HARRIS[1] * np.cos(phase) + HARRIS[2] * np.cos(2 * phase)
            - HARRIS[3] * np.cos(3 * phase))


def band_bins(length=LENGTH, fs=FS, band=BAND):
    """Bins whose centres lie within the band."""
    step = fs / length
    return np.arange(math.ceil(band[0] / step), math.floor(band[1] / step) + 1)


def sndr_db(record, tone_bin=TONE_BIN):
    """In-band SNDR of one record of exactly LENGTH samples."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) != LENGTH:
        raise SndrError(f"a record holds exactly {LENGTH} samples, not {record.shape}")
    if not np.all(np.isfinite(record)):
        raise SndrError("record holds non-numbers")
    power = np.abs(np.fft.rfft(record * window())) ** 2
    bins = band_bins()
    if not bins[0] + SIGNAL_HALF_WIDTH < tone_bin < bins[-1] - SIGNAL_HALF_WIDTH:
        raise SndrError(f"tone bin {tone_bin} is not inside the band")
    near = np.abs(bins - tone_bin) <= SIGNAL_HALF_WIDTH
    signal = power[bins[near]].sum()
    noise = power[bins[~near]].sum()

    # A loop locked into a pattern with no in-band content (the fs/2 limit
    # cycle of a leaky loop at small inputs) leaves only rounding in the band,
    # whose ratio means nothing.
    full_scale = (window().sum() / 2) ** 2
    if signal + noise < EMPTY * full_scale:
        raise SndrError("the record carries nothing in band; the loop sits on a limit cycle")
    if noise <= 0.0:
        raise SndrError("no noise in band; the record is not a modulator output")
    return 10 * math.log10(signal / noise)


def worst(figures):
    """The lowest figure of a set of records."""
    figures = list(figures)
    if not figures:
        raise SndrError("no record to pick from")
    low = figures[0]
    for value in figures[1:]:
        if value < low:
            low = value
    return low


def tone_inputs(vref=0.5, level_dbfs=LEVEL_DBFS, records=RECORDS):
    """U[1..DISCARD + LENGTH] of each record, tone phases k pi/4."""
    amplitude = 10 ** (level_dbfs / 20) * vref
    clocks = np.arange(1, DISCARD + LENGTH + 1)
    return np.stack([amplitude * np.sin(2 * math.pi * TONE_BIN * clocks / LENGTH + k * math.pi / 4)
                     for k in range(records)])


def record_of(bits):
    """The estimator's record of one run of DISCARD + LENGTH bits."""
    bits = np.asarray(bits, dtype=float)
    if len(bits) != DISCARD + LENGTH:
        raise SndrError(f"a run holds {DISCARD + LENGTH} bits, not {len(bits)}")
    return bits[DISCARD:]
