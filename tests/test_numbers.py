# ============================================================================
# test_numbers.py    checks of numeric parameters and inputs
# ============================================================================

import pytest

from oshprim import numbers

@pytest.mark.parametrize("value", [True, "x", None, float("nan"), float("inf")])
def test_bad_numbers_fail_with_the_callers_error(value):
    with pytest.raises(KeyError, match="width"):
        numbers.finite(value, "width", KeyError)


def test_infinity_passes_only_when_asked():
    assert numbers.finite("inf", "time", infinite=True) == float("inf")
    assert numbers.finite("1.5", "time") == 1.5


@pytest.mark.parametrize("value, found", [(1, True), (1.5, True), (True, False), ("1", False)])
def test_is_number_refuses_bools_and_text(value, found):
    assert numbers.is_number(value) is found
