# ------------------------------------------------------------------------------
# test_dout_timing.py  DOUT setup and hold against the CLK rising edge
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from masbpres import measure

VDD = 1.2
PERIOD = measure.PERIOD
HALF_RISE = measure.CLK_RISE / 2


def waveform(delays, clocks=None):
    """DOUT toggling `delay` after the start of clock n, one delay a clock, 0.4 ns edges."""
    clocks = range(1, len(delays) + 1) if clocks is None else clocks
    time, volts, level = [0.0], [0.0], 0.0
    for clock, delay in zip(clocks, delays):
        change = measure.clock_start(clock) + delay
        time += [change - 0.2e-9, change + 0.2e-9]
        volts += [level, VDD - level]
        level = VDD - level
    time.append(measure.clock_start(len(delays) + 2))
    volts.append(level)
    return np.array(time), np.array(volts)


def window(count):
    return measure.clock_start(1), measure.clock_start(count + 1)


def test_a_change_after_the_falling_edge():
    delay = PERIOD / 2 + 23e-9
    time, volts = waveform([delay] * 6)
    setup, hold = measure.dout_timing(time, volts, VDD, *window(6))
    assert setup == pytest.approx(PERIOD - delay + HALF_RISE, abs=1e-12)
    assert hold == pytest.approx(delay - HALF_RISE, abs=1e-12)


@pytest.mark.parametrize("delays", [[20e-9, 40e-9, 20e-9, 40e-9], [40e-9, 20e-9, 40e-9, 20e-9]])
def test_least_setup_and_hold_in_either_order(delays):
    delays = [PERIOD / 2 + value for value in delays]
    time, volts = waveform(delays)
    setup, hold = measure.dout_timing(time, volts, VDD, *window(4))
    assert setup == pytest.approx(PERIOD / 2 - 40e-9 + HALF_RISE, abs=1e-12)
    assert hold == pytest.approx(PERIOD / 2 + 20e-9 - HALF_RISE, abs=1e-12)


def test_a_change_just_after_the_rising_edge_has_little_hold():
    time, volts = waveform([10e-9] * 4)
    setup, hold = measure.dout_timing(time, volts, VDD, *window(4))
    assert hold == pytest.approx(10e-9 - HALF_RISE, abs=1e-12)
    assert setup == pytest.approx(PERIOD - 10e-9 + HALF_RISE, abs=1e-12)


def test_a_still_dout_is_refused():
    time = np.linspace(0, measure.clock_start(5), 100)
    with pytest.raises(measure.MeasureError, match="does not move"):
        measure.dout_timing(time, np.zeros(100), VDD, *window(3))


def test_garbled_waveforms_are_refused():
    time, volts = waveform([PERIOD / 2 + 20e-9] * 4)
    with pytest.raises(measure.MeasureError):
        measure.dout_timing(time, volts[:-1], VDD, *window(4))
    broken = volts.copy()
    broken[3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.dout_timing(time, broken, VDD, *window(4))
    with pytest.raises(measure.MeasureError):
        measure.dout_timing(time[::-1], volts, VDD, *window(4))
