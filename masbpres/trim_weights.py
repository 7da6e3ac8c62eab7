# ------------------------------------------------------------------------------
# trim_weights.py  trim bit weights and span from rung codes
# ------------------------------------------------------------------------------
"""Bit weights and span of the g trim from a table of code to error of g.

The table holds the relative error of g measured at each rung code. Bit i
(0 to 3) is weighed alone on top of mid-code, g(16 + 2^i) - g(16), and bit 4
as g(16) - g(0). Each nominal weight is 2^i steps of STEP.
"""

import math
import numbers

from masbpres.trim_search import MID, STEP, worst

BITS = range(5)
LOW, HIGH = 0, 31
STEP_CODES = sorted({MID, LOW, HIGH} | {MID + (1 << bit) for bit in range(4)})
SPAN_CODES = [LOW, HIGH]


class TrimWeightError(ValueError):
    pass


def _g(table, code):
    if code not in table:
        raise TrimWeightError(f"code {code} was not rung")
    value = table[code]
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TrimWeightError(f"g at code {code} is not a number: {value!r}")
    return float(value)


def bit_weight(table, bit):
    """Measured weight of one bit, relative to g."""
    if bit not in BITS:
        raise TrimWeightError(f"no trim bit {bit}")
    if bit == 4:
        return _g(table, MID) - _g(table, LOW)
    return _g(table, MID + (1 << bit)) - _g(table, MID)


def nominal_weight(bit):
    return (1 << bit) * STEP


def bit_errors(table):
    """(measured / nominal - 1) for bits 0 to 4, in that order."""
    return [bit_weight(table, bit) / nominal_weight(bit) - 1 for bit in BITS]


def worst_bit_error(table):
    """The bit error of largest magnitude, with its sign."""
    return worst(bit_errors(table))


def span(table):
    """g(31) - g(0), relative to g."""
    return _g(table, HIGH) - _g(table, LOW)
