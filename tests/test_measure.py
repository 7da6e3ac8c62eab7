# ------------------------------------------------------------------------------
# test_measure.py  bitstream, tone and power measurements
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from masbpres import measure
from masbpres.measure import MeasureError

T = measure.PERIOD


def bit_waveform(bits, vdd=1.2, first=33):
    """Output that changes 20 ns after each phase-2 edge, as the latch does."""
    time, volts = [0.0], [0.0]
    for index, bit in enumerate(bits):
        clock = first + index
        change = measure.clock_start(clock) + T / 2 + 20e-9
        level = vdd if bit > 0 else 0.0
        time += [change, change + 1e-9]
        volts += [volts[-1], level]
    time.append(measure.clock_start(first + len(bits) + 2))
    volts.append(volts[-1])
    return np.array(time), np.array(volts)


def test_half_scale_tone_reads_zero_db():
    n = np.arange(224)
    samples = 0.5 * np.cos(math.pi / 2 * n + 0.3)
    assert measure.tone_error_db(samples, 0.5) == pytest.approx(0.0, abs=1e-9)


def test_factor_of_two_reads_six_db():
    n = np.arange(224)
    samples = 0.25 * np.sin(math.pi / 2 * n)
    assert measure.tone_error_db(samples, 0.5) == pytest.approx(-6.0206, abs=1e-3)


def test_other_frequency_is_not_counted():
    n = np.arange(224)
    samples = 0.5 * np.cos(math.pi / 2 * n) + 0.5 * np.cos(2 * math.pi * 0.125 * n)
    assert measure.bin_amplitude(samples) == pytest.approx(0.5, abs=1e-9)


def test_bits_are_read_after_their_decision():
    bits = np.array([1, -1, -1, 1, 1, 1, -1, 1] * 4, dtype=float)
    time, volts = bit_waveform(bits)
    read = measure.sample_bits(time, volts, 33, 33 + len(bits) - 1, 1.2)
    assert np.array_equal(read, bits)


def test_bits_read_one_clock_early_differ():
    bits = np.array([1, -1, -1, 1, 1, 1, -1, 1] * 4, dtype=float)
    time, volts = bit_waveform(bits, first=34)
    read = measure.sample_bits(time, volts, 33, 33 + len(bits) - 1, 1.2)
    assert not np.array_equal(read, bits)


def test_inverted_output_swaps_the_bits():
    bits = np.array([1, -1, 1, 1, -1, -1, 1, -1], dtype=float)
    time, volts = bit_waveform(bits)
    read = measure.sample_bits(time, 1.2 - volts, 33, 40, 1.2)
    assert np.array_equal(read, -bits)


def test_undecided_output_fails():
    time = np.array([0.0, 200e-6])
    volts = np.array([0.6, 0.6])
    with pytest.raises(MeasureError):
        measure.sample_bits(time, volts, 33, 40, 1.2)


def test_short_waveform_fails():
    bits = np.ones(8)
    time, volts = bit_waveform(bits)
    with pytest.raises(MeasureError):
        measure.sample_bits(time, volts, 33, 60, 1.2)


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, 400e-6, 800e-6)
    assert measure.average_power(time, current, 1.2, 1e-6, 4e-6) == pytest.approx(0.48e-3)
    assert measure.average_power(time, current, 1.2, 6e-6, 9e-6) == pytest.approx(0.96e-3)
    assert measure.average_power(time, current, 1.2, 3e-6, 7e-6) == pytest.approx(0.72e-3, rel=1e-3)


def test_power_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 1.2, 0.5e-6, 2e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(dout)"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(dout)\n0 0\n1e-9 zz\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["v(dout)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(dout)\n0 0\n1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["i(vdd)"])
