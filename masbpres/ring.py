# ------------------------------------------------------------------------------
# ring.py  resonator free-ring fit
# ------------------------------------------------------------------------------
"""Fit a free ring B[n] = c0 + c1 B[n-1] + c2 B[n-2] and read g from it.

With poles r exp(+-jw), c1 = 2 r cos(w) and c2 = -r^2. The ring frequency is
f = w fs / 2 pi and the relative error of g is (f - fs/4) / (fs / 2 pi).
"""

import math
from dataclasses import dataclass

import numpy as np

FS = 1.82e6
MIN_RING = 0.010
R_RANGE = (0.9, 1.01)
MAX_RESIDUAL = 1e-3


class RingError(Exception):
    pass


@dataclass
class Ring:
    c0: float
    c1: float
    c2: float
    r: float
    frequency: float
    g_error: float
    amplitude: float
    residual: float


def fit_ring(samples, fs=FS, rail=None):
    """Fit one ring; `rail` is the largest |B| that the integrator can hold."""
    b = np.asarray(samples, dtype=float)
    if b.ndim != 1 or len(b) < 8:
        raise RingError("a ring needs at least 8 samples")
    if not np.all(np.isfinite(b)):
        raise RingError("ring holds non-numbers")
    if rail is not None and np.max(np.abs(b)) >= rail:
        raise RingError(f"ring railed at {np.max(np.abs(b)):.3f} V")
    matrix = np.column_stack([np.ones(len(b) - 2), b[1:-1], b[:-2]])
    target = b[2:]
    if np.linalg.matrix_rank(matrix, tol=1e-9 * max(1.0, np.max(np.abs(matrix)))) < 3:
        raise RingError("ring fit is rank-deficient")
    (c0, c1, c2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    centre = c0 / (1 - c1 - c2) if abs(1 - c1 - c2) > 1e-12 else np.mean(b)
    amplitude = float(np.max(np.abs(b - centre)))
    if amplitude < MIN_RING:
        raise RingError(f"ring of {amplitude * 1e3:.2f} mV is below {MIN_RING * 1e3:.0f} mV")
    if c2 >= 0:
        raise RingError("ring fit has no complex pole pair")
    r = math.sqrt(-c2)
    if not (R_RANGE[0] <= r <= R_RANGE[1]):
        raise RingError(f"pole radius {r:.4f} outside {R_RANGE}")
    cosine = c1 / (2 * r)
    if abs(cosine) >= 1:
        raise RingError("ring fit has real poles")
    omega = math.acos(cosine)
    residual = float(np.sqrt(np.mean((matrix @ np.array([c0, c1, c2]) - target) ** 2)))
    if residual > MAX_RESIDUAL * amplitude:
        raise RingError(f"residual {residual * 1e6:.1f} uV exceeds 0.1 % of the ring")
    frequency = omega * fs / (2 * math.pi)
    g_error = (frequency - fs / 4) / (fs / (2 * math.pi))
    return Ring(float(c0), float(c1), float(c2), r, frequency, g_error, amplitude, residual)
