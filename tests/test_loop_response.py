# ----------------------------------------------------------------------------
# test_loop_response.py: known answers of the closed-loop bandwidth and peaking
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from loop_response import Loop, LoopError, nearest_limit  # noqa: E402

# Plan figures: Icp Kvco = 78 uA GHz/V (30 uA at 2.6 GHz/V), C1 = 20 pF, C2 = 0.4 pF
ICP, KVCO, C1, C2, FREF = 30e-6, 2.6e9, 20e-12, 0.4e-12, 250e6


def second_order(icp, kvco, r1, c1, ratio):
    """(natural frequency in rad/s, damping) of the loop without C2 and delay."""
    natural = math.sqrt(icp * kvco / (ratio * c1))
    return natural, r1 / 2 * math.sqrt(icp * kvco * c1 / ratio)


# ---------------------------------------------------------------- bandwidth

def test_second_order_bandwidth_has_its_closed_form():
    natural, damping = second_order(ICP, KVCO, 5.23e3, C1, 8)
    term = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(term + math.sqrt(term ** 2 + 1)) / (2 * math.pi)
    loop = Loop(ICP, KVCO, 5.23e3, C1, 1e-20, 8, FREF, delay=False)
    assert loop.bandwidth() == pytest.approx(expected, rel=1e-5)


def test_third_order_bandwidth_matches_the_plan_at_every_ratio():
    # Loop dynamics, nominal bandwidth: 11.9, 10.4, 9.4 and 8.1 MHz
    for ratio, r1, expected in ((8, 5.23e3, 11.9e6), (10, 5.84e3, 10.4e6), (12, 6.40e3, 9.4e6), (16, 7.39e3, 8.1e6)):
        assert Loop(ICP, KVCO, r1, C1, C2, ratio, FREF).bandwidth() == pytest.approx(expected, abs=0.06e6)


def test_doubled_pump_current_widens_the_loop():
    base = Loop(ICP, KVCO, 5.23e3, C1, C2, 8, FREF).bandwidth()
    doubled = Loop(2 * ICP, KVCO, 5.23e3, C1, C2, 8, FREF).bandwidth()
    # C2 and the delay add to the widening, so the ratio passes 2
    assert 1.8 < doubled / base < 3.0


def test_the_delay_raises_peaking():
    with_delay = Loop(ICP, KVCO, 5.23e3, C1, C2, 8, FREF).peaking_db()
    without = Loop(ICP, KVCO, 5.23e3, C1, C2, 8, FREF, delay=False).peaking_db()
    assert with_delay > without


# ---------------------------------------------------------------- peaking

def test_second_order_peaking_against_a_dense_sweep():
    natural, damping = second_order(ICP, KVCO, 5.23e3, C1, 8)
    omega = 2 * math.pi * np.geomspace(1e5, 1e9, 400001)
    s = 1j * omega
    response = (2 * damping * natural * s + natural ** 2) / (s ** 2 + 2 * damping * natural * s + natural ** 2)
    expected = 20 * math.log10(np.abs(response).max())
    loop = Loop(ICP, KVCO, 5.23e3, C1, 1e-20, 8, FREF, delay=False)
    assert loop.peaking_db() == pytest.approx(expected, abs=0.005)


def test_peaking_at_damping_of_one_over_root_two():
    # A type-II second-order loop at damping 0.707 peaks by 2.1 dB
    r1 = 2 * (1 / math.sqrt(2)) / math.sqrt(ICP * KVCO * C1 / 8)
    loop = Loop(ICP, KVCO, r1, C1, 1e-20, 8, FREF, delay=False)
    assert loop.peaking_db() == pytest.approx(2.1, abs=0.05)


def test_less_damping_peaks_more():
    assert Loop(ICP, KVCO, 3e3, C1, C2, 8, FREF).peaking_db() > Loop(ICP, KVCO, 6e3, C1, C2, 8, FREF).peaking_db()


# ---------------------------------------------------------------- inputs and the judged value

@pytest.mark.parametrize("field", range(7))
def test_a_missing_or_garbled_parameter_fails(field):
    values = [ICP, KVCO, 5.23e3, C1, C2, 8, FREF]
    for bad in (None, "30u", float("nan"), 0.0, -1.0):
        broken = list(values)
        broken[field] = bad
        with pytest.raises(LoopError):
            Loop(*broken)


def test_nearest_limit_in_both_orders():
    assert nearest_limit([7.0, 12.0], 6, 15) == 7.0
    assert nearest_limit([12.0, 7.0], 6, 15) == 7.0
    assert nearest_limit([8.0, 14.5], 6, 15) == 14.5
    assert nearest_limit([14.5, 8.0], 6, 15) == 14.5
    # beyond a limit is furthest beyond
    assert nearest_limit([5.0, 16.5, 10.0], 6, 15) == 16.5
    assert nearest_limit([16.5, 5.0, 10.0], 6, 15) == 16.5


def test_nearest_limit_needs_values_and_ascending_limits():
    with pytest.raises(LoopError):
        nearest_limit([], 6, 15)
    with pytest.raises(LoopError):
        nearest_limit([10.0], 15, 6)
