# ----------------------------------------------------------------------------
# test_measure.py: known answers for edges, frequency, phase and lock
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from wimtoc.measure import (MeasureError, band_overlaps, counts_agree, crossings, drift_pct, frequency,
                            lock_verdict, phase_errors, read_wrdata, tuning_gain)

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


def test_wrdata_keeps_the_last_value_of_a_repeated_time():
    time, (first, _) = read_wrdata(CASES / "wrdata_repeated.txt", 2)
    assert time == pytest.approx([0.0, 1e-12, 2e-12])
    assert first == pytest.approx([0.0, 0.5, 0.7])


@pytest.mark.parametrize("name", ["wrdata_backwards.txt", "wrdata_garbled.txt", "wrdata_empty.txt", "wrdata_short_row.txt", "missing.txt"])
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


def test_loop_inside_the_window_is_locked_with_its_settle_time():
    reference, feedback = decaying_loop(400e-12, 60e-9)
    verdict = lock_verdict(reference, feedback, 0.0, 50e-12)
    assert verdict["locked"] == 1
    # 400 ps decaying with 60 ns enters 50 ps after 60 ns ln(8) = 124.8 ns, at the next edge
    assert verdict["settle_ns"] == pytest.approx(128, abs=0.1)
    assert verdict["final_ps"] == pytest.approx(np.mean(400 * np.exp(-reference[-16:] / 60e-9)), rel=1e-6)


def test_negative_errors_count_the_same():
    reference, feedback = decaying_loop(-400e-12, 60e-9)
    verdict = lock_verdict(reference, feedback, 0.0, 50e-12)
    assert verdict["locked"] == 1 and verdict["settle_ns"] == pytest.approx(128, abs=0.1)
    assert verdict["final_ps"] < 0


def test_slow_loop_is_not_locked():
    reference, feedback = decaying_loop(400e-12, 200e-9)
    verdict = lock_verdict(reference, feedback, 0.0, 50e-12)
    assert verdict["locked"] == 0 and np.isnan(verdict["settle_ns"])


def test_static_offset_outside_the_window_is_not_locked():
    reference, feedback = decaying_loop(100e-12, 20e-9, offset=-60e-12)
    verdict = lock_verdict(reference, feedback, 0.0, 50e-12)
    assert verdict["locked"] == 0 and verdict["final_ps"] == pytest.approx(-60, abs=0.1)


def test_settle_time_counts_from_release():
    reference, feedback = decaying_loop(400e-12, 60e-9)
    feedback[:10] = reference[:10] + 1e-9
    verdict = lock_verdict(reference, feedback, reference[10], 50e-12)
    assert verdict["settle_ns"] == pytest.approx(128 - 40, abs=0.1)


def test_fine_settle_time_is_the_entry_near_the_final_error():
    reference = np.arange(60) * 4e-9
    errors = np.where(np.arange(60) < 10, 300e-12, np.where(np.arange(60) < 20, 20e-12, -5e-12))
    verdict = lock_verdict(reference, reference + errors, 0.0, 50e-12)
    assert verdict["settle_ns"] == pytest.approx(40) and verdict["settle_fine_ns"] == pytest.approx(80)
    assert verdict["final_ps"] == pytest.approx(-5)


def test_slipping_loop_is_not_locked():
    reference = np.arange(75) * 4e-9
    feedback = reference * (1 + 0.0005)
    assert lock_verdict(reference, feedback, 0.0, 50e-12)["locked"] == 0


# ---------------------------------------------------------------- bands and drift

def test_overlap_of_units_at_4ghz():
    # bands of 4 units at 290 MHz, one unit apart, share 3 units: 870 MHz where
    # band 0's top (4.35 GHz) and band 1's bottom (3.48 GHz) meet, about 3.915 GHz
    low = np.array([3.19e9, 3.48e9])
    high = low + 4 * 0.29e9
    assert band_overlaps(low, high) == pytest.approx([100 * 0.87 / 3.915], rel=1e-6)


def test_least_overlap_is_found_in_either_order():
    low, high = np.array([1.0, 1.5, 2.6]), np.array([2.0, 2.8, 3.0])
    assert band_overlaps(low, high).min() == pytest.approx(100 * 0.2 / 2.7)
    low, high = np.array([1.0, 1.1, 2.2]), np.array([2.0, 2.4, 3.0])
    assert band_overlaps(low, high).min() == pytest.approx(100 * 0.2 / 2.3)


def test_gap_between_bands_is_negative():
    assert band_overlaps([1.0, 2.2], [2.0, 3.0])[0] < 0


@pytest.mark.parametrize("low, high", [([1.0], [2.0]), ([1.0, 2.0], [2.0]), ([1.0, float("nan")], [2.0, 3.0]), ([2.0, 2.5], [1.0, 3.0])])
def test_bad_band_tables_fail(low, high):
    with pytest.raises(MeasureError):
        band_overlaps(low, high)


def test_drift_is_spread_over_the_reference():
    assert drift_pct([2.0, 2.04, 1.98], 2.0) == pytest.approx(3.0)
    assert drift_pct([1.98, 2.04, 2.0], 2.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        drift_pct([2.0], 2.0)
    with pytest.raises(MeasureError):
        drift_pct([2.0, 2.1], 0.0)


def test_tuning_gain_keeps_its_sign():
    assert tuning_gain([0.2, 0.3], [2.0e9, 2.5e9]) == pytest.approx([5e9])
    assert tuning_gain([0.2, 0.3], [2.5e9, 2.0e9]) == pytest.approx([-5e9])
    with pytest.raises(MeasureError):
        tuning_gain([0.3, 0.2], [2.0e9, 2.5e9])
