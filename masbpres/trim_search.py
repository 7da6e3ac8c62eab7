# ------------------------------------------------------------------------------
# trim_search.py  trim code from a measured error of g
# ------------------------------------------------------------------------------
"""Code choice for the 5-bit trim of g.

Each code raises g by STEP (0.3 %), code 16 is nominal, and a code outside
0 to 31 is an error, never clamped.
"""

STEP = 0.003
MID = 16
CODES = range(32)

# The production estimate may be off by this much (relative g) on top of the
# drift over temperature and supply, so the trim bench rings both codes that
# such an estimate could return.
ESTIMATE_ERROR = 0.00025


class TrimError(Exception):
    pass


def check_code(code):
    if code not in CODES:
        raise TrimError(f"trim code {code} outside 0 to 31")
    return code


def predict(code, g_error):
    """Code that cancels a measured g error at `code`."""
    return check_code(code - round(g_error / STEP))


def refine(code, g_error):
    """One code further when the error left exceeds half a step."""
    if g_error > STEP / 2:
        return check_code(code - 1)
    if g_error < -STEP / 2:
        return check_code(code + 1)
    return code


def candidates(code, g_error, estimate_error=ESTIMATE_ERROR):
    """Codes an estimate within +-estimate_error of g_error at `code` can return."""
    found = {refine(code, g_error + estimate_error), refine(code, g_error - estimate_error)}
    return sorted(found)


def worst(errors):
    """The error of largest magnitude; ties keep the first."""
    if not errors:
        raise TrimError("no error to pick from")
    best = errors[0]
    for value in errors[1:]:
        if abs(value) > abs(best):
            best = value
    return best
