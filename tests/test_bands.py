# ----------------------------------------------------------------------------
# test_bands.py: known answers for the ring's power at 4.0 GHz
# ----------------------------------------------------------------------------

import math

import pytest

from bands import ring_power
from wimtoc.measure import MeasureError

# (frequencies, powers) of one vctrl end, with the power at 4.0 GHz by hand
LOW_DRAWS_MORE  = ([3.6e9, 3.9e9, 4.2e9], [0.80e-3, 0.90e-3, 1.00e-3])   # 0.93333 mW
HIGH_DRAWS_LESS = ([3.8e9, 4.1e9, 4.4e9], [0.85e-3, 0.95e-3, 1.05e-3])   # 0.91667 mW
LOW_DRAWS_LESS  = ([3.5e9, 3.9e9, 4.3e9], [0.70e-3, 0.76e-3, 0.82e-3])   # 0.775 mW
HIGH_DRAWS_MORE = ([3.7e9, 4.2e9, 4.7e9], [0.90e-3, 1.10e-3, 1.30e-3])   # 1.02 mW
SHORT           = ([1.0e9, 2.0e9, 3.3e9], [0.2e-3, 0.4e-3, 0.7e-3])      # band 15 below 4.0 GHz


# ---------------------------------------------------------------- least of the ends

@pytest.mark.parametrize("low, high, least", [
    (LOW_DRAWS_MORE, HIGH_DRAWS_LESS, 0.91667e-3),
    (LOW_DRAWS_LESS, HIGH_DRAWS_MORE, 0.775e-3),
])
def test_the_least_of_the_two_ends_in_either_order(low, high, least):
    assert ring_power((low, high), 4.0e9) == pytest.approx(least, rel=1e-4)
    assert ring_power((high, low), 4.0e9) == pytest.approx(least, rel=1e-4)


def test_an_end_that_does_not_reach_is_left_out():
    assert ring_power((SHORT, HIGH_DRAWS_MORE), 4.0e9) == pytest.approx(1.02e-3, rel=1e-4)
    assert ring_power((HIGH_DRAWS_MORE, SHORT), 4.0e9) == pytest.approx(1.02e-3, rel=1e-4)


# ---------------------------------------------------------------- inputs that must fail

def test_no_end_reaching_fails():
    with pytest.raises(MeasureError):
        ring_power((SHORT, SHORT), 4.0e9)


@pytest.mark.parametrize("broken", [
    ([], []),
    ([3.6e9, math.nan, 4.2e9], [0.80e-3, 0.90e-3, 1.00e-3]),
    (["3.6e9", "band", "4.2e9"], [0.80e-3, 0.90e-3, 1.00e-3]),
])
def test_a_missing_or_garbled_table_fails(broken):
    with pytest.raises(MeasureError):
        ring_power((broken, HIGH_DRAWS_MORE), 4.0e9)


def test_a_power_missing_where_the_end_reaches_fails():
    with pytest.raises(MeasureError):
        ring_power(((HIGH_DRAWS_MORE[0], [0.90e-3, math.nan, 1.30e-3]), LOW_DRAWS_LESS), 4.0e9)
