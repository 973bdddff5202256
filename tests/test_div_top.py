# ----------------------------------------------------------------------------
# test_div_top.py: known answers for the divider period count
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from div_top import ratio_errors
from wimtoc.measure import MeasureError

PERIOD = 155e-12         # a 6.45 GHz ring
START = 1e-9


def ring(stop=12e-9):
    return np.arange(0, stop, PERIOD) + 7e-12


def divided(ratio, first=10, stop=12e-9):
    edges = ring(stop)[first::ratio] + 20e-12
    return edges


# ---------------------------------------------------------------- right counts

def test_divide_by_8_has_no_errors():
    assert ratio_errors(ring(), divided(8), 8, START, 5) == (0, 5)


def test_divide_by_8_is_wrong_for_other_ratios():
    assert ratio_errors(ring(), divided(8), 16, START, 5) == (5, 5)
    assert ratio_errors(ring(), divided(8), 4, START, 5) == (5, 5)
    assert ratio_errors(ring(), divided(8), 7, START, 5) == (5, 5)


# ---------------------------------------------------------------- dropped and extra edges

def test_dropped_edge_gives_one_double_period():
    edges = np.delete(divided(8), 3)
    assert ratio_errors(ring(), edges, 8, START, 5) == (1, 5)


def test_extra_edge_splits_one_period():
    edges = np.sort(np.append(divided(8), divided(8)[2] + 3 * PERIOD))
    assert ratio_errors(ring(), edges, 8, START, 5) == (2, 5)


def test_edge_a_third_period_late_is_an_error():
    edges = divided(8)
    edges[2] += PERIOD / 3
    assert ratio_errors(ring(), edges, 8, START, 5) == (2, 5)
    edges[2] -= PERIOD / 6
    assert ratio_errors(ring(), edges, 8, START, 5) == (0, 5)


# ---------------------------------------------------------------- swapped and short inputs

def test_swapped_inputs_fail():
    with pytest.raises(MeasureError):
        ratio_errors(divided(8), ring(), 8, START, 3)
    assert ratio_errors(divided(8), ring(), 8, START, 20) == (20, 20)


def test_missing_periods_count_as_errors():
    edges = divided(8, stop=4e-9)
    errors, judged = ratio_errors(ring(), edges, 8, START, 5)
    assert judged == edges[edges >= START].size - 1 < 5
    assert errors == 5 - judged
    assert ratio_errors(ring(), [], 8, START, 5) == (5, 0)
    assert ratio_errors(ring(), divided(8)[:1], 8, START, 5) == (5, 0)


def test_empty_or_one_edge_ring_fails():
    with pytest.raises(MeasureError):
        ratio_errors([], divided(8), 8, START, 5)
    with pytest.raises(MeasureError):
        ratio_errors([2e-9], divided(8), 8, START, 5)


def test_garbled_edges_fail():
    edges = divided(8)
    edges[4] = np.nan
    with pytest.raises(MeasureError):
        ratio_errors(ring(), edges, 8, START, 5)
    with pytest.raises(MeasureError):
        ratio_errors(ring()[::-1], divided(8), 8, START, 5)
