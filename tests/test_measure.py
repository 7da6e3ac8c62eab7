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


# ------------------------------------------------------------------------------
# Bin phase
# ------------------------------------------------------------------------------

def test_phase_of_cosine_and_sine():
    n = np.arange(224)
    assert measure.bin_phase_deg(np.cos(math.pi / 2 * n + 0.5)) == pytest.approx(math.degrees(0.5))
    assert measure.bin_phase_deg(np.sin(math.pi / 2 * n)) == pytest.approx(-90.0)


def test_phase_moves_90_degrees_a_sample():
    n = np.arange(228)
    samples = np.cos(math.pi / 2 * n + 0.2)
    step = measure.bin_phase_deg(samples[1:225]) - measure.bin_phase_deg(samples[:224])
    assert measure.wrap_degrees(step) == pytest.approx(90.0)


def test_phase_without_tone_fails():
    with pytest.raises(MeasureError):
        measure.bin_phase_deg(np.ones(224))
    with pytest.raises(MeasureError):
        measure.bin_phase_deg([])


def test_wrap_in_both_directions():
    assert measure.wrap_degrees(190.0) == pytest.approx(-170.0)
    assert measure.wrap_degrees(-190.0) == pytest.approx(170.0)
    assert measure.wrap_degrees(-122.0 - 5.0) == pytest.approx(-127.0)


# ------------------------------------------------------------------------------
# Stray transitions
# ------------------------------------------------------------------------------

VDD = 1.2
EDGE = 1e-9


class Pwl:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def step(self, when, level):
        last = self.points[-1][1]
        self.points += [(when, last), (when + EDGE, level)]


def clocked(bits, first=33, late=None, select_glitch=None, end_clock=None):
    """PH1, PH2, DOUT, DP and DN of a clean run over clocks first-1 to the end.

    `late` moves the DOUT change of one clock 150 ns later, into phase 1.
    """
    ph1, ph2, dout, dp, dn = (Pwl(0.0) for _ in range(5))
    clocks = range(first - 1, first + len(bits) + 1)
    level = 0.0
    bit_of = {first + i: b for i, b in enumerate(bits)}
    for clock in clocks:
        start = measure.clock_start(clock)
        ph1.step(start + 4e-9, VDD)
        if level > 0:
            dp.step(start + 5e-9, VDD)
            dp.step(start + T / 2 + 2e-9, 0.0)
        else:
            dn.step(start + 5e-9, VDD)
            dn.step(start + T / 2 + 2e-9, 0.0)
        ph1.step(start + T / 2 + 1e-9, 0.0)
        ph2.step(start + T / 2 + 5e-9, VDD)
        ph2.step(start + T + 1e-9, 0.0)
        new = VDD if bit_of.get(clock, -1) > 0 else 0.0
        if new != level:
            delay = 150e-9 if clock == late else 15e-9
            dout.step(start + T / 2 + 5e-9 + delay, new)
            level = new
    end = measure.clock_start(end_clock if end_clock else clocks[-1] + 1)
    waves = [ph1, ph2, dout, dp, dn]
    bump = [(0.0, 0.0)]
    if select_glitch:
        name, when, height = select_glitch
        width = 3e-9
        bump = [(0.0, 0.0), (when, 0.0), (when + EDGE, height), (when + EDGE + width, height),
                (when + 2 * EDGE + width, 0.0)]
    grid = np.unique(np.concatenate([[p[0] for p in w.points] for w in waves]
                                    + [[p[0] for p in bump], [end]]))
    grid = grid[grid <= end]
    values = [np.interp(grid, *zip(*w.points)) for w in waves]
    if select_glitch:
        index = ["ph1", "ph2", "dout", "dp", "dn"].index(name)
        toward = -1.0 if np.interp(when, grid, values[index]) > 0.5 * VDD else 1.0
        values[index] = values[index] + toward * np.interp(grid, *zip(*bump))
    return grid, values


BITS = [1, -1, -1, 1, 1, 1, -1, 1, -1, -1] * 4


def stray(grid, values, first=33, last=33 + len(BITS) - 1):
    ph1, ph2, dout, dp, dn = values
    return measure.stray_transitions(grid, dout, ph1, ph2, dp, dn, VDD,
                                     measure.clock_start(first), measure.clock_start(last + 1))


def test_clean_run_has_no_stray_transition():
    assert stray(*clocked(BITS)) == {"dout": 0, "dp": 0, "dn": 0}


def test_late_output_change_counts_once():
    clock = 33 + 1
    assert stray(*clocked(BITS, late=clock)) == {"dout": 1, "dp": 0, "dn": 0}


@pytest.mark.parametrize("name", ["dout", "dp", "dn"])
def test_glitch_in_phase_one_counts(name):
    when = measure.clock_start(40) + 100e-9
    counts = stray(*clocked(BITS, select_glitch=(name, when, 0.5 * VDD)))
    assert counts[name] == 1
    assert sum(counts.values()) == 1


@pytest.mark.parametrize("name", ["dp", "dn"])
def test_select_glitch_just_outside_the_window_counts(name):
    when = measure.clock_start(40) + 4e-9 + 12e-9
    assert stray(*clocked(BITS, select_glitch=(name, when, VDD)))[name] >= 1


def test_small_ripple_is_not_a_transition():
    when = measure.clock_start(40) + 100e-9
    assert stray(*clocked(BITS, select_glitch=("dout", when, 0.1 * VDD)))["dout"] == 0


def test_run_that_ends_early_fails():
    grid, values = clocked(BITS, end_clock=50)
    with pytest.raises(MeasureError):
        stray(grid, values)


def test_missing_clock_edges_fail():
    grid, values = clocked(BITS)
    ph1, ph2, dout, dp, dn = values
    with pytest.raises(MeasureError):
        stray(grid, [ph1, np.zeros_like(ph2), dout, dp, dn])


def test_garbled_waveform_fails():
    grid, values = clocked(BITS)
    ph1, ph2, dout, dp, dn = values
    broken = dout.copy()
    broken[len(broken) // 2] = float("nan")
    with pytest.raises(MeasureError):
        stray(grid, [ph1, ph2, broken, dp, dn])
    with pytest.raises(MeasureError):
        stray(grid, [ph1, ph2, dout[:-5], dp, dn])
    with pytest.raises(MeasureError):
        stray(grid, [ph1, ph2, 0.5 * VDD * np.ones_like(dout), dp, dn])


def test_output_change_before_the_strobe_counts():
    grid, values = clocked(BITS)
    ph1, ph2, dout, dp, dn = values
    early = np.interp(grid + 17e-9, grid, dout)
    counts = stray(grid, [ph1, ph2, early, dp, dn])
    assert counts["dout"] == np.count_nonzero(np.diff(BITS)) + (BITS[0] > 0)
