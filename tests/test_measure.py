# ----------------------------------------------------------------------------
# test_measure.py: known answers for edges, frequency, phase and lock
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from wimtoc.measure import (MeasureError, counts_agree, crossings, frequency, lock_verdict,
                            phase_errors, read_wrdata)

CASES = Path(__file__).parent / "cases"


def square(frequency_hz, stop, delay=0.0, step=1e-12, vdd=0.7):
    time = np.arange(0, stop, step)
    return time, np.where(((time - delay) * frequency_hz) % 1.0 < 0.5, vdd, 0.0)


# ---------------------------------------------------------------- edges

def test_rising_edges_of_a_ramp_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_frequency_of_a_2ghz_square_wave():
    time, value = square(2e9, 10e-9)
    edges = crossings(time, value, 0.35)
    assert frequency(edges, 1e-9) == pytest.approx(2e9, rel=1e-3)
    assert frequency(crossings(*square(4e9, 10e-9), 0.35)) == pytest.approx(4e9, rel=1e-3)


def test_too_few_edges_fail():
    time, value = square(0.1e9, 5e-9)
    with pytest.raises(MeasureError):
        frequency(crossings(time, value, 0.35))


def test_unknown_edge_kind_fails():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, "both")


# ---------------------------------------------------------------- wrdata files

def test_wrdata_reads_two_signals():
    time, (first, second) = read_wrdata(CASES / "wrdata_two.txt", 2)
    assert time == pytest.approx([0.0, 1e-12, 2e-12])
    assert first == pytest.approx([0.0, 0.35, 0.7])
    assert second == pytest.approx([0.7, 0.35, 0.0])


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_empty.txt", "wrdata_short_row.txt", "missing.txt"])
def test_bad_wrdata_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2)


# ---------------------------------------------------------------- phase and lock

def test_phase_error_sign_follows_the_late_edge():
    reference = np.arange(10) * 4e-9
    assert np.allclose(phase_errors(reference, reference + 100e-12), 100e-12)
    assert np.allclose(phase_errors(reference, reference - 30e-12), -30e-12)


def test_missing_feedback_edge_gives_nan():
    reference = np.arange(10) * 4e-9
    feedback = np.delete(reference, 5) + 5e-12
    errors = phase_errors(reference, feedback)
    assert math.isnan(errors[5]) and errors[4] == pytest.approx(5e-12)


def test_counts_disagree_after_a_slip():
    reference = np.arange(80) * 4e-9
    assert counts_agree(reference, reference + 1e-12, 0, 16, 2)
    assert not counts_agree(reference, np.delete(reference, 70) + 1e-12, 0, 16, 2)


def decaying_loop(error0, tau, cycles=75, offset=0.0):
    reference = np.arange(cycles) * 4e-9
    return reference, reference + offset + error0 * np.exp(-reference / tau)


def test_settled_loop_is_locked_with_its_settle_time():
    reference, feedback = decaying_loop(100e-12, 40e-9)
    verdict = lock_verdict(reference, feedback, 0.0, 2e-12, 20e-12)
    assert verdict["locked"] == 1
    # 100 ps decaying with 40 ns is within 2 ps of its end after 40 ns ln(50) = 156 ns, at the next edge
    assert verdict["settle_ns"] == pytest.approx(160, abs=4.1)
    assert verdict["final_ps"] == pytest.approx(np.mean(100 * np.exp(-reference[-16:] / 40e-9)), rel=1e-6)


def test_slow_loop_is_not_locked():
    reference, feedback = decaying_loop(100e-12, 120e-9)
    assert lock_verdict(reference, feedback, 0.0, 2e-12, 20e-12)["locked"] == 0


def test_large_static_offset_is_not_locked():
    reference, feedback = decaying_loop(100e-12, 20e-9, offset=-40e-12)
    verdict = lock_verdict(reference, feedback, 0.0, 2e-12, 20e-12)
    assert verdict["locked"] == 0 and verdict["final_ps"] == pytest.approx(-40, abs=0.1)


def test_slipping_loop_is_not_locked():
    reference = np.arange(75) * 4e-9
    feedback = reference * (1 + 0.0005)
    assert lock_verdict(reference, feedback, 0.0, 1e-12, 20e-12)["locked"] == 0
