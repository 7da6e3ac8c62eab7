# ------------------------------------------------------------------------------
# test_ideal_loop.py  ideal resonator loop and bin phase
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from masbpres import ideal_loop, measure
from masbpres.ideal_loop import LoopError


def tone(count, amplitude=0.25, degrees=30.0):
    n = np.arange(1, count + 1)
    return amplitude * np.cos(math.pi / 2 * n + math.radians(degrees))


def test_open_resonator_rings_at_quarter_rate():
    trace = ideal_loop.run(np.zeros(12), start=(1.0, 0.0), held=0.0)
    assert np.allclose(trace.b, [2, 0, -2, 0] * 3)
    assert np.allclose(trace.a, [-1, -1, 1, 1] * 3)


def test_open_resonator_with_larger_g_rings_faster():
    trace = ideal_loop.run(np.zeros(400), start=(1.0, 0.0), held=0.0, g1=1.1)
    crossings = np.count_nonzero(np.diff(np.sign(trace.b[trace.b != 0])))
    assert crossings > 1.02 * 200


def test_loop_stays_bounded():
    trace = ideal_loop.run(tone(4096))
    assert np.max(np.abs(trace.b)) < 3 * ideal_loop.A_COEF * ideal_loop.B_COEF * ideal_loop.VREF


def test_dac_sign_error_diverges():
    trace = ideal_loop.run(tone(400), vref=-ideal_loop.VREF)
    assert np.max(np.abs(trace.b[:100])) < np.max(np.abs(trace.b[300:]))
    assert np.max(np.abs(trace.b)) > 40 * ideal_loop.A_COEF * ideal_loop.B_COEF * ideal_loop.VREF


def test_held_bits_follow_the_hold():
    assert np.all(ideal_loop.bits(tone(16), held=-1.0) == -1.0)


def test_quantizer_takes_the_sign_of_b():
    trace = ideal_loop.run(tone(256))
    assert np.array_equal(trace.d, np.where(trace.b >= 0, 1.0, -1.0))


def test_tone_passes_with_one_clock_latency():
    # STF = -z^-1 from the sampling instant: D[n] carries -U[n-1]
    count, first, last = 1024, 33, 1024
    inputs = tone(count, degrees=30.0)
    bits = ideal_loop.bits(inputs)[first - 1:last]
    expected = measure.wrap_degrees(30.0 + 180.0 + 90.0 * (first - 1))
    assert measure.wrap_degrees(measure.bin_phase_deg(bits) - expected) == pytest.approx(0, abs=5)
    amplitude = measure.bin_amplitude(bits) * ideal_loop.VREF
    assert amplitude == pytest.approx(0.25, rel=0.05)


def test_one_clock_more_latency_is_seen():
    count, first, last = 1024, 33, 1024
    bits = ideal_loop.bits(tone(count))
    now = measure.bin_phase_deg(bits[first - 1:last])
    late = measure.bin_phase_deg(bits[first - 2:last - 1])
    assert abs(measure.wrap_degrees(late - now)) == pytest.approx(90, abs=5)


def test_empty_input_fails():
    with pytest.raises(LoopError):
        ideal_loop.run([])


def test_garbled_input_fails():
    with pytest.raises(LoopError):
        ideal_loop.run([0.1, float("nan"), 0.2])
    with pytest.raises(ValueError):
        ideal_loop.run(["0.1", "x"])
