# ------------------------------------------------------------------------------
# test_resonator.py  ring sampling and deck of the shared resonator ring
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from masbpres import measure, resonator


def staircase(last_clock):
    """B steps to n in phase 2 of clock n (half a clock after the clock starts)."""
    times = np.linspace(0, measure.clock_start(last_clock + 1), 200_001)
    clock = np.floor((times - measure.START) / measure.PERIOD) + 1
    into = (times - measure.START) % measure.PERIOD
    return times, np.where(into >= measure.PERIOD / 2, clock, clock - 1)


def test_each_sample_is_b_held_at_the_end_of_its_clock():
    times, b = staircase(16)
    assert resonator.samples(times, b, 3, 12) == pytest.approx(np.arange(3, 13))


def test_samples_past_the_end_of_the_ring_fail():
    times, b = staircase(10)
    with pytest.raises(measure.MeasureError):
        resonator.samples(times, b, 3, 12)


def test_grid_alternates_every_step():
    assert resonator.grid_points(4, 1).split() == ["0n", "0", "1n", "1", "2n", "0", "3n", "1", "4n", "0"]
    assert resonator.grid_points(6, 2).split() == ["0n", "0", "2n", "1", "4n", "0", "6n", "1"]


def test_deck_carries_one_setting_and_the_grid(tmp_path):
    deck = resonator.write_deck(tmp_path, "h.spice", "c.spice", 1.14).read_text()
    assert deck.count(".options method=") == 1
    assert f".options {resonator.SETTING}" in deck
    assert ".param vsup  = 1.14" in deck
    assert f"vgrid grid 0 pwl({resonator.grid_points()} {{tclk/2}} 0) r=0 td={{tramp}}" in deck
    assert resonator.grid_points().startswith("0n 0 1n 1 2n 0")
    assert resonator.grid_points().endswith("24n 0")


def test_deck_takes_a_copy_of_int1(tmp_path):
    deck = resonator.write_deck(tmp_path, "h.spice", "c.spice", 1.2, int1="/tmp/copy/int1.sp")
    text = deck.read_text()
    assert ".include /tmp/copy/int1.sp" in text
    assert "cells/int1.sp" not in text


def test_setup_check_passes_the_asked_code():
    resonator.check_setup(20, 1.14, 1.14, [0.0, 0.0, 1.14, 0.0, 1.14])


@pytest.mark.parametrize("levels", [[1.2, 0.0, 1.2, 0.0, 1.2],    # bit 0 set
                                    [0.0, 0.0, 0.0, 0.0, 1.2],    # bit 2 left at 0
                                    [0.0, 0.0, 1.2, 0.6, 1.2]])   # bit 3 half-way
def test_setup_check_fails_a_wrong_pin(levels):
    with pytest.raises(resonator.RingSetupError):
        resonator.check_setup(20, 1.2, 1.2, levels)


def test_setup_check_fails_the_wrong_supply():
    with pytest.raises(resonator.RingSetupError):
        resonator.check_setup(16, 1.14, 1.2, [0.0, 0.0, 0.0, 0.0, 1.14])


def test_ramp_grid_spans_the_supply_ramp(tmp_path):
    corners = resonator.ramp_points(5).split()
    assert corners[:4] == ["0n", "0", "5n", "1"]
    assert corners[-2] == f"{round(measure.START * 1e9)}n"
    assert len(corners) == 2 * (round(measure.START * 1e9) // 5 + 1)
    deck = resonator.write_deck(tmp_path, "h.spice", "c.spice", 1.2).read_text()
    assert f"vramp ramp 0 pwl({resonator.ramp_points()})" in deck
