# ------------------------------------------------------------------------------
# ddc.py  integer model of the decimating mixer
# ------------------------------------------------------------------------------
"""The mixer's stages as the RTL computes them, clock by clock.

Sample n is DIN taken at the n-th rising edge of CLK after the mixer leaves
reset (the third rising edge after RST_N rises is sample 0). With
d[n] = +1 for a 1 and -1 for a 0:

    I[n] = d[n] ( 1, 0, -1, 0)[n mod 4]
    Q[n] = d[n] ( 0, -1, 0, 1)[n mod 4]

Each rail then passes a third-order CIC of 17-bit registers with wrap-around
arithmetic. A register holds before edge n what it was given at edge n - 1:

    i1[n + 1] = i1[n] + x[n]
    i2[n + 1] = i2[n] + i1[n]
    i3[n + 1] = i3[n] + i2[n]
    s[j]      = i3[32 j + 31]
    y[j]      = s[j] - 3 s[j-1] + 3 s[j-2] - s[j-3]    (three combs)

and the FIR decimates by 2 with its integer taps h (sum 2^SHIFT):

    out[k] = (sum_i h[i] y[2k + 1 - i] + 2^(SHIFT-1)) >> SHIFT

One multiplier sums I and then Q, a tap a clock, so word k is on I_OUT and
Q_OUT, with VALID high, from edge 64 k + 64 + 2 TAP_COUNT to the next.
"""

import functools
import pathlib

import numpy as np

from masbpres import ddc_response

CIC_DECIMATION = 32
FIR_DECIMATION = 2
DECIMATION = CIC_DECIMATION * FIR_DECIMATION
CIC_BITS = 17
OUTPUT_BITS = 16
FIRST_SAMPLE_EDGE = 3
ROTATE_I = (1, 0, -1, 0)
ROTATE_Q = (0, -1, 0, 1)
TAPS_FILE = pathlib.Path(__file__).with_name("ddc_taps.json")


class StreamError(ValueError):
    pass


@functools.lru_cache(maxsize=1)
def committed_taps():
    return ddc_response.load(TAPS_FILE)


def wrap(values, bits):
    """Two's-complement wrap-around of `bits`-bit registers."""
    half = 1 << (bits - 1)
    return ((np.asarray(values, dtype=np.int64) + half) % (1 << bits)) - half


def signs(stream):
    """d[n] from a stream of 0 and 1; anything else is refused."""
    values = np.asarray(stream)
    if values.ndim != 1 or len(values) == 0:
        raise StreamError("the mixer takes a non-empty one-dimensional stream of bits")
    if values.dtype.kind not in "biuf" or not np.all(np.isin(values, (0, 1))):
        bad = values[~np.isin(values, (0, 1))] if values.dtype.kind in "biuf" else values[:1]
        raise StreamError(f"the stream holds {bad[0]!r}, and a bit is 0 or 1")
    return 2 * values.astype(np.int64) - 1


def rotate(d):
    """I and Q rails of d[n] at fs, the phase counter starting at 0."""
    phase = np.arange(len(d)) % 4
    return d * np.take(ROTATE_I, phase), d * np.take(ROTATE_Q, phase)


def registered(values):
    """A register's content before each edge: zero, then what the last edge stored."""
    return np.concatenate(([0], values[:-1]))


def cic(x):
    """CIC words y[j] of one rail, one for each complete group of 32 samples."""
    i1 = wrap(registered(np.cumsum(x)), CIC_BITS)
    i2 = wrap(registered(np.cumsum(i1)), CIC_BITS)
    i3 = wrap(registered(np.cumsum(i2)), CIC_BITS)
    words = i3[CIC_DECIMATION - 1::CIC_DECIMATION]
    for _ in range(3):
        words = wrap(words - registered(words), CIC_BITS)
    return words


def fir(words, taps=None, shift=None):
    """Every second FIR output on the CIC words, rounded to OUTPUT_BITS."""
    if taps is None:
        taps, shift = committed_taps()
    words = np.asarray(words, dtype=np.int64)
    count = len(words) // FIR_DECIMATION
    history = np.concatenate((np.zeros(len(taps) - 1, dtype=np.int64), words))
    sums = np.zeros(count, dtype=np.int64)
    for index, value in enumerate(taps):
        # y[2k + 1 - index] sits at 2k + len(taps) - index in the history
        sums += value * history[FIR_DECIMATION * np.arange(count) + len(taps) - index]
    return wrap((sums + (1 << (shift - 1))) >> shift, OUTPUT_BITS)


def valid_edges(count, tap_count=None):
    """Edges (sample numbering) after which word 0 to count - 1 is on the outputs."""
    if tap_count is None:
        tap_count = len(committed_taps()[0])
    return DECIMATION * np.arange(count) + DECIMATION + 2 * tap_count


def newest_sample(word):
    """Newest sample that reaches word k: i3 at edge 64 k + 63 holds x up to 64 k + 60."""
    return DECIMATION * np.asarray(word) + DECIMATION - 4


def mix(stream):
    """I_OUT and Q_OUT words of a stream, with the edge of each word's VALID."""
    i_rail, q_rail = rotate(signs(stream))
    i_words, q_words = fir(cic(i_rail)), fir(cic(q_rail))
    edges = valid_edges(len(i_words))
    delivered = edges < len(i_rail)
    return edges[delivered], i_words[delivered], q_words[delivered]
