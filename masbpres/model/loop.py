# ------------------------------------------------------------------------------
# loop.py  behavioural loop of the bandpass modulator
# ------------------------------------------------------------------------------
"""The phase table of the architecture with measured coefficients.

    B[n] = p2 B[n-1] + b A[n-1]
    A[n] = p1 A[n-1] + a_dac D[n-1] VREF - a_in (U[n] + e[n]) - g1 B[n]
    D[n] = sign(B[n] + offset)

A and B clip at the linear swing, e[n] is the input-referred noise, and D[n]
is decided in phase 2 of cycle n and reaches the DAC in cycle n + 1, the
one-clock latency of the signal transfer. Several records run side by side
as the rows of U.
"""

import numpy as np

FS = 1.82e6


class LoopError(ValueError):
    pass


def run(params, inputs, seeds=None, first_bit=1.0, states=False):
    """Bits D[1..N] (+1/-1) of each row of `inputs` (U[1..N], differential volts).

    `seeds` gives one noise seed a row; without it the loop is noiseless.
    With `states` the A and B records are returned as well.
    """
    inputs = np.atleast_2d(np.asarray(inputs, dtype=float))
    if inputs.ndim != 2 or inputs.shape[1] == 0:
        raise LoopError("the loop needs a non-empty series of input samples")
    if not np.all(np.isfinite(inputs)):
        raise LoopError("input samples hold non-numbers")
    rows, count = inputs.shape

    if params.noise > 0:
        if seeds is None or len(seeds) != rows:
            raise LoopError("a noisy model needs one seed a record")
        noise = np.stack([np.random.default_rng(seed).standard_normal(count) for seed in seeds])
        inputs = inputs + params.noise * noise

    a_in, a_dac, b, p1, p2 = params.a_in, params.a_dac, params.b, params.p1, params.p2
    g1, vref, swing, offset = params.g1, params.vref, params.swing, params.offset
    drive = a_in * inputs.T

    bits = np.empty((count, rows))
    if states:
        a_record = np.empty((count, rows))
        b_record = np.empty((count, rows))
    a_prev = np.zeros(rows)
    b_prev = np.zeros(rows)
    d_prev = np.full(rows, first_bit)

    for n in range(count):
        b_now = np.clip(p2 * b_prev + b * a_prev, -swing, swing)
        a_now = np.clip(p1 * a_prev + a_dac * vref * d_prev - drive[n] - g1 * b_now, -swing, swing)
        d_now = np.where(b_now + offset >= 0.0, 1.0, -1.0)
        bits[n] = d_now
        if states:
            a_record[n], b_record[n] = a_now, b_now
        a_prev, b_prev, d_prev = a_now, b_now, d_now

    if states:
        return bits.T, a_record.T, b_record.T
    return bits.T


def tone(count, bin_index, length, amplitude, phase, vref=0.5, start=1):
    """U[start..start+count-1] of a sine at `bin_index` cycles per `length` clocks.

    `amplitude` is in full scale (VREF is 1).
    """
    clocks = np.arange(start, start + count)
    return amplitude * vref * np.sin(2 * np.pi * bin_index * clocks / length + phase)
