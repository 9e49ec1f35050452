# ============================================================================
# numbers.py    checks of numeric parameters and inputs
# ============================================================================

import math


def is_number(value):
    """An int or float, never a bool."""
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def finite(value, what, error=ValueError, infinite=False):
    """value as a float, or error naming what. NaN always fails, and infinity
    unless infinite is set (a start-up that never ends, for one)."""
    if isinstance(value, bool):
        raise error(f"{what} {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise error(f"{what} {value!r} is not a number") from None
    if math.isnan(number) or (math.isinf(number) and not infinite):
        raise error(f"{what} is {number}")
    return number
