# ------------------------------------------------------------------------------
# ideal_loop.py  ideal LDI resonator loop of the architecture
# ------------------------------------------------------------------------------
"""The loop equations of the phase table, clock by clock.

    A[n] = A[n-1] + a (D[n-1] VREF - U[n]) - g1 B[n]
    B[n] = B[n-1] + b A[n-1]
    D[n] = sign(B[n])
"""

from dataclasses import dataclass

import numpy as np

A_COEF = 0.25
G1     = 1.0
B_COEF = 2.0
VREF   = 0.5


class LoopError(ValueError):
    pass


@dataclass
class Trace:
    a: np.ndarray
    b: np.ndarray
    d: np.ndarray


def run(inputs, a=A_COEF, g1=G1, b=B_COEF, vref=VREF, start=(0.0, 0.0), first_bit=1.0,
        held=None):
    """States and bits of cycles 1 to len(inputs), with U[n] = inputs[n - 1].

    `held` opens the quantizer and holds D at that value in every cycle.
    A zero B decides D = +1.
    """
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) == 0:
        raise LoopError("the loop needs a non-empty series of input samples")
    if not np.all(np.isfinite(inputs)):
        raise LoopError("input samples hold non-numbers")

    count = len(inputs)
    states_a = np.empty(count)
    states_b = np.empty(count)
    bits = np.empty(count)
    a_prev, b_prev = start
    d_prev = first_bit if held is None else held

    for index, u in enumerate(inputs):
        b_now = b_prev + b * a_prev
        a_now = a_prev + a * (d_prev * vref - u) - g1 * b_now
        if held is None:
            d_now = 1.0 if b_now >= 0 else -1.0
        else:
            d_now = held
        states_a[index], states_b[index], bits[index] = a_now, b_now, d_now
        a_prev, b_prev, d_prev = a_now, b_now, d_now

    return Trace(states_a, states_b, bits)


def bits(inputs, **options):
    """D[1] to D[len(inputs)] as +1/-1."""
    return run(inputs, **options).d
