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

import numba
import numpy as np

FS = 1.82e6


class LoopError(ValueError):
    pass


@numba.njit(cache=False)
def _phase_table(drive, a_dac_vref, b, p1, p2, g1, swing, offset, first_bit, states):
    """The three equations, one clock at a time, for each column of `drive` (a_in U).

    Compiled, so a 65,536-clock capture takes milliseconds; it runs the same
    floating-point operations in the same order as the equations read, so
    its bits are those of plain Python.
    """
    count, rows = drive.shape
    bits = np.empty((count, rows))
    kept = count if states else 0
    a_record = np.empty((kept, rows))
    b_record = np.empty((kept, rows))
    for row in range(rows):
        a_prev = 0.0
        b_prev = 0.0
        d_prev = first_bit
        for n in range(count):
            b_now = min(max(p2 * b_prev + b * a_prev, -swing), swing)
            a_now = min(max(p1 * a_prev + a_dac_vref * d_prev - drive[n, row] - g1 * b_now,
                            -swing), swing)
            d_now = 1.0 if b_now + offset >= 0.0 else -1.0
            bits[n, row] = d_now
            if states:
                a_record[n, row] = a_now
                b_record[n, row] = b_now
            a_prev, b_prev, d_prev = a_now, b_now, d_now
    return bits, a_record, b_record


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

    drive = np.ascontiguousarray(params.a_in * inputs.T)
    bits, a_record, b_record = _phase_table(
        drive, float(params.a_dac * params.vref), float(params.b), float(params.p1),
        float(params.p2), float(params.g1), float(params.swing), float(params.offset),
        float(first_bit), bool(states))

    if states:
        return bits.T, a_record.T, b_record.T
    return bits.T


def tone(count, bin_index, length, amplitude, phase, vref=0.5, start=1):
    """U[start..start+count-1] of a sine at `bin_index` cycles per `length` clocks.

    `amplitude` is in full scale (VREF is 1).
    """
    clocks = np.arange(start, start + count)
    return amplitude * vref * np.sin(2 * np.pi * bin_index * clocks / length + phase)
