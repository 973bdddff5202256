# ----------------------------------------------------------------------------
# test_bands.py: known answers for the ring's power at 4.0 GHz
# ----------------------------------------------------------------------------

import pytest

from bands import ring_power
from wimtoc.measure import MeasureError

LOW = ([3.6e9, 3.9e9, 4.2e9], [0.80e-3, 0.90e-3, 1.00e-3])      # 0.9333 mW at 4.0 GHz
HIGH = ([3.8e9, 4.1e9, 4.4e9], [0.85e-3, 0.95e-3, 1.05e-3])     # 0.9167 mW at 4.0 GHz
SHORT = ([1.0e9, 2.0e9, 3.3e9], [0.2e-3, 0.4e-3, 0.7e-3])       # band 15 below 4.0 GHz


def test_the_larger_of_the_two_ends_in_either_order():
    assert ring_power((LOW, HIGH), 4.0e9) == pytest.approx(0.93333e-3, rel=1e-4)
    assert ring_power((HIGH, LOW), 4.0e9) == pytest.approx(0.93333e-3, rel=1e-4)


def test_an_end_that_does_not_reach_is_left_out():
    assert ring_power((SHORT, HIGH), 4.0e9) == pytest.approx(0.91667e-3, rel=1e-4)


def test_no_end_reaching_fails():
    with pytest.raises(MeasureError):
        ring_power((SHORT, SHORT), 4.0e9)
