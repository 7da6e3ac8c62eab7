# ------------------------------------------------------------------------------
# test_trim_weights.py  trim bit weights and span
# ------------------------------------------------------------------------------
import itertools
import math

import pytest

from masbpres import trim_weights as tw
from masbpres.trim_search import STEP


def table(weights=None, offset=-0.0004, codes=tw.STEP_CODES):
    """Error of g at each code, bit i adding weights[i] on top of the fixed part."""
    weights = weights or [(1 << bit) * STEP for bit in range(5)]
    return {code: offset - 16 * STEP + sum(weights[bit] for bit in range(5) if code >> bit & 1)
            for code in codes}


def swapped(first, second):
    weights = [(1 << bit) * STEP for bit in range(5)]
    weights[first], weights[second] = weights[second], weights[first]
    return table(weights)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_nominal_trim_has_no_bit_error_and_a_span_of_31_steps():
    ideal = table()
    assert tw.bit_errors(ideal) == pytest.approx([0.0] * 5, abs=1e-12)
    assert tw.worst_bit_error(ideal) == pytest.approx(0.0, abs=1e-12)
    assert tw.span(ideal) == pytest.approx(31 * STEP)


def test_bit_weights_read_from_mid_code_and_code_zero():
    ideal = {0: -0.048, 16: 0.0002, 17: 0.0032, 18: 0.0062, 20: 0.0122, 24: 0.0242, 31: 0.0452}
    assert tw.bit_weight(ideal, 0) == pytest.approx(0.003)
    assert tw.bit_weight(ideal, 1) == pytest.approx(0.006)
    assert tw.bit_weight(ideal, 2) == pytest.approx(0.012)
    assert tw.bit_weight(ideal, 3) == pytest.approx(0.024)
    assert tw.bit_weight(ideal, 4) == pytest.approx(0.0482)
    assert tw.span(ideal) == pytest.approx(0.0932)


def test_one_bit_five_percent_light():
    weights = [(1 << bit) * STEP for bit in range(5)]
    weights[2] *= 0.95
    errors = tw.bit_errors(table(weights))
    assert errors[2] == pytest.approx(-0.05)
    assert errors[:2] + errors[3:4] == pytest.approx([0, 0, 0], abs=1e-12)
    assert tw.worst_bit_error(table(weights)) == pytest.approx(-0.05)


def test_factor_of_two_is_caught():
    weights = [(1 << bit) * STEP for bit in range(5)]
    weights[1] *= 2
    assert tw.worst_bit_error(table(weights)) == pytest.approx(1.0)
    weights = [(1 << bit) * STEP for bit in range(5)]
    weights[3] /= 2
    assert tw.worst_bit_error(table(weights)) == pytest.approx(-0.5)


def test_span_of_a_short_trim():
    weights = [(1 << bit) * STEP * 0.9 for bit in range(5)]
    assert tw.span(table(weights)) == pytest.approx(31 * STEP * 0.9)


# ------------------------------------------------------------------------------
# Worst of unequal errors, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(0, 3), (3, 0), (1, 4), (4, 1)])
def test_worst_bit_picked_in_either_order(low, high):
    weights = [(1 << bit) * STEP for bit in range(5)]
    weights[low] *= 1.04
    weights[high] *= 0.93
    assert tw.worst_bit_error(table(weights)) == pytest.approx(-0.07)
    weights = [(1 << bit) * STEP for bit in range(5)]
    weights[low] *= 0.96
    weights[high] *= 1.08
    assert tw.worst_bit_error(table(weights)) == pytest.approx(0.08)


# ------------------------------------------------------------------------------
# Swapped trim pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", list(itertools.combinations(range(5), 2)))
def test_every_swap_of_two_trim_pins_is_beyond_ten_percent(first, second):
    assert abs(tw.worst_bit_error(swapped(first, second))) > 0.10


def test_all_ten_swaps_are_covered():
    assert len(list(itertools.combinations(range(5), 2))) == 10


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", tw.STEP_CODES)
def test_missing_code_fails(code):
    partial = table()
    del partial[code]
    with pytest.raises(tw.TrimWeightError):
        if code in tw.SPAN_CODES:
            tw.span(partial)
        else:
            tw.worst_bit_error(partial)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.003", True])
def test_non_number_fails(value):
    garbled = table()
    garbled[20] = value
    with pytest.raises(tw.TrimWeightError):
        tw.worst_bit_error(garbled)
    garbled = table()
    garbled[31] = value
    with pytest.raises(tw.TrimWeightError):
        tw.span(garbled)


def test_span_needs_only_the_end_codes():
    ends = table(codes=tw.SPAN_CODES)
    assert tw.span(ends) == pytest.approx(31 * STEP)
    with pytest.raises(tw.TrimWeightError):
        tw.worst_bit_error(ends)


def test_unknown_bit_fails():
    with pytest.raises(tw.TrimWeightError):
        tw.bit_weight(table(), 5)
