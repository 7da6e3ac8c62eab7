# ------------------------------------------------------------------------------
# test_ring.py  resonator free-ring fit
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from masbpres.ring import FS, RingError, fit_ring


def ring(g_error, r=0.999, count=48, amplitude=0.1, offset=0.05, phase=0.4):
    omega = math.acos(-g_error)
    n = np.arange(count)
    return offset + amplitude * r ** n * np.cos(omega * n + phase)


@pytest.mark.parametrize("g_error", [0.004, -0.004, 0.0007, -0.012])
def test_ring_gives_g_error_of_either_sign(g_error):
    fit = fit_ring(ring(g_error))
    assert fit.g_error == pytest.approx(g_error, abs=2e-6)
    assert fit.r == pytest.approx(0.999, abs=1e-6)


def test_ring_frequency():
    fit = fit_ring(ring(0.003))
    assert fit.frequency == pytest.approx(FS / 4 + 0.003 * FS / (2 * math.pi), rel=1e-6)


def test_small_ring_fails():
    with pytest.raises(RingError):
        fit_ring(ring(0.001, amplitude=0.005))


def test_railed_ring_fails():
    samples = np.clip(ring(0.001, amplitude=0.4), -0.3, 0.3)
    with pytest.raises(RingError):
        fit_ring(samples, rail=0.3)


def test_flat_record_is_rank_deficient():
    with pytest.raises(RingError):
        fit_ring(np.full(40, 0.2))


def test_decaying_ring_fails():
    with pytest.raises(RingError):
        fit_ring(ring(0.001, r=0.8))


def test_noisy_ring_fails():
    noisy = ring(0.001) + np.random.default_rng(3).normal(0, 2e-3, 48)
    with pytest.raises(RingError):
        fit_ring(noisy)


def test_garbled_ring_fails():
    samples = ring(0.001)
    samples[10] = np.nan
    with pytest.raises(RingError):
        fit_ring(samples)
