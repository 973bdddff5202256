# ----------------------------------------------------------------------------
# test_measure.py: known answers for edges, frequency, phase and lock
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from wimtoc.measure import (MeasureError, band_overlaps, counts_agree, crossings, drift_pct, frequency,
                            lock_verdict, phase_errors, read_wrdata, tuning_gain, value_at_frequency, window_mean)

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
    assert time == pytest.approx([0.0, 1e-12, 2e-12], rel=1e-9, abs=0)
    assert first == pytest.approx([0.0, 0.35, 0.7])
    assert second == pytest.approx([0.7, 0.35, 0.0])


def test_wrdata_keeps_the_last_value_of_a_repeated_time():
    time, (first, _) = read_wrdata(CASES / "wrdata_repeated.txt", 2)
    assert time == pytest.approx([0.0, 1e-12, 2e-12], rel=1e-9, abs=0)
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
    assert math.isnan(errors[5]) and errors[4] == pytest.approx(5e-12, rel=1e-9, abs=0)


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


def crossing_errors(crossing, slope=1e-12, cycles=75):
    """Reference edges every 4 ns and feedback edges whose error falls by slope per
    cycle and crosses zero between edges at crossing."""
    reference = np.arange(cycles) * 4e-9
    return reference, reference + slope * (crossing - np.arange(cycles))


@pytest.mark.parametrize("crossing", [50.5, 66.5])
@pytest.mark.parametrize("slope", [1e-12, -1e-12])
def test_error_changing_sign_inside_a_window_is_no_slip(crossing, slope):
    # the windows hold edges 43 to 58 and 59 to 74; counted between reference edges,
    # the window of the crossing read 17 or 15
    reference, feedback = crossing_errors(crossing, slope)
    assert counts_agree(reference, feedback, 0.0, 16, 2)
    assert lock_verdict(reference, feedback, 0.0, 50e-12)["locked"] == 1


def test_negative_step_settling_to_a_negative_error_is_locked():
    # released 100 ps early and ringing about -7.5 ps: the error is positive at edge 58
    # and negative at edge 74, every error of the last window inside +-50 ps
    reference = np.arange(75) * 4e-9
    errors = -7.5e-12 - 92.5e-12 * np.exp(-reference / 100e-9) * np.cos(2 * np.pi * reference / 150e-9)
    assert errors[0] == pytest.approx(-100e-12, rel=1e-9, abs=0) and errors[58] > 0 > errors[74]
    verdict = lock_verdict(reference, reference + errors, 0.0, 50e-12)
    assert verdict["locked"] == 1 and verdict["final_ps"] == pytest.approx(-7.4, abs=0.1)


def ringing_loop(error0, cycles=75):
    reference = np.arange(cycles) * 4e-9
    return reference, reference + error0 * np.exp(-reference / 60e-9) * np.cos(2 * np.pi * reference / 150e-9)


def test_mirrored_steps_settle_alike():
    # 100 ps ringing with a 150 ns period crosses zero at 187.5 and 262.5 ns, inside both windows
    early, late = lock_verdict(*ringing_loop(100e-12), 0.0, 50e-12), lock_verdict(*ringing_loop(-100e-12), 0.0, 50e-12)
    assert early["locked"] == late["locked"] == 1
    # 100 ps exp(-t / 60 ns) cos is 60 ps at 16 ns and 48 ps at 20 ns, and stays inside after
    assert early["settle_ns"] == late["settle_ns"] == pytest.approx(20)
    assert early["final_ps"] == pytest.approx(-late["final_ps"])


def test_slip_inside_a_window_is_not_locked():
    reference = np.arange(75) * 4e-9
    feedback = reference + 5e-12
    assert counts_agree(reference, feedback, 0.0, 16, 2)
    assert not counts_agree(reference, np.delete(feedback, 50), 0.0, 16, 2)
    assert not counts_agree(reference, np.sort(np.append(feedback, reference[50] + 1.9e-9)), 0.0, 16, 2)
    assert lock_verdict(reference, np.delete(feedback, 50), 0.0, 50e-12)["locked"] == 0


@pytest.mark.parametrize("edge", [43, 58, 59, 74])
def test_slip_at_a_window_edge_is_not_locked(edge):
    # Edge 58 is the slip that counts between reference edges missed: with the error
    # crossing zero in the last window, both of those windows read 16.
    reference, feedback = crossing_errors(66.5)
    feedback = np.delete(feedback, edge)
    assert not counts_agree(reference, feedback, 0.0, 16, 2)
    assert lock_verdict(reference, feedback, 0.0, 50e-12)["locked"] == 0


def test_feedback_edge_after_the_last_reference_edge_is_not_counted():
    # the record stops between an early feedback edge and its reference edge
    reference = np.arange(76) * 4e-9
    feedback = reference - 5e-12
    assert counts_agree(reference[:-1], feedback, 0.0, 16, 2)
    assert lock_verdict(reference[:-1], feedback, 0.0, 50e-12)["locked"] == 1


def test_slip_before_the_windows_is_not_counted():
    reference, feedback = crossing_errors(66.5)
    assert counts_agree(reference, np.delete(feedback, 42), 0.0, 16, 2)


def test_divider_one_cycle_in_17_fast_is_not_locked():
    reference = np.arange(75) * 4e-9
    fast = np.arange(80) * 4e-9 * 16 / 17
    assert not counts_agree(reference, fast, 0.0, 16, 2)
    assert lock_verdict(reference, fast, 0.0, 50e-12)["locked"] == 0


def test_extra_edge_every_17_cycles_is_seen_by_the_count_alone():
    # every reference edge keeps its own feedback edge, so only the count shows the extra ones
    reference = np.arange(75) * 4e-9
    feedback = np.sort(np.concatenate((reference + 1e-12, reference[::17] + 1.6e-9)))
    assert np.allclose(phase_errors(reference, feedback), 1e-12)
    assert not counts_agree(reference, feedback, 0.0, 16, 2)
    assert lock_verdict(reference, feedback, 0.0, 50e-12)["locked"] == 0


def test_short_record_or_no_feedback_is_not_locked():
    reference = np.arange(75) * 4e-9
    short = lock_verdict(reference[:31], reference[:31] + 1e-12, 0.0, 50e-12)
    assert short["locked"] == 0 and math.isnan(short["final_ps"])
    assert not counts_agree(reference[:31], reference[:31] + 1e-12, 0.0, 16, 2)
    assert lock_verdict(reference, reference + 1e-12, reference[44], 50e-12)["locked"] == 0
    with pytest.raises(MeasureError):
        lock_verdict(reference, [], 0.0, 50e-12)


@pytest.mark.parametrize("garble", ["nan", "backwards", "repeated", "two columns"])
def test_garbled_edges_fail(garble):
    reference = np.arange(75) * 4e-9
    feedback = reference + 1e-12
    if garble == "nan":
        feedback[40] = np.nan
    elif garble == "backwards":
        feedback[[40, 41]] = feedback[[41, 40]]
    elif garble == "repeated":
        feedback[41] = feedback[40]
    else:
        feedback = np.stack((feedback, feedback))
    for measure in (lambda: phase_errors(reference, feedback), lambda: counts_agree(reference, feedback, 0.0, 16, 2),
                    lambda: lock_verdict(reference, feedback, 0.0, 50e-12), lambda: phase_errors(feedback, reference)):
        with pytest.raises(MeasureError):
            measure()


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


# ---------------------------------------------------------------- ring power

def test_window_mean_of_a_ramp_and_of_a_square_wave():
    time = np.linspace(0.0, 10e-9, 1001)
    assert window_mean(time, 2.0 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8)
    square_time, square_value = square(1e9, 10e-9)
    assert window_mean(square_time, square_value, 1e-9, 9e-9) == pytest.approx(0.35, rel=2e-3)


def test_window_mean_fails_outside_the_run_and_on_garbled_input():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        window_mean(time, np.append(time[:-1], np.nan), 0.1e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        window_mean(time, time[:-1], 0.1e-9, 0.5e-9)


def test_value_at_frequency_between_two_settings_in_either_order():
    assert value_at_frequency([3.8e9, 4.2e9], [1.0, 2.0], 4.0e9) == pytest.approx(1.5)
    assert value_at_frequency([4.2e9, 3.8e9], [2.0, 1.0], 4.0e9) == pytest.approx(1.5)
    assert value_at_frequency([3.0e9, 3.9e9, 4.3e9], [0.5, 0.9, 1.3], 4.0e9) == pytest.approx(1.0)


def test_value_at_frequency_fails_off_the_table_and_on_garbled_input():
    with pytest.raises(MeasureError):
        value_at_frequency([3.0e9, 3.5e9], [1.0, 2.0], 4.0e9)
    with pytest.raises(MeasureError):
        value_at_frequency([3.0e9, math.nan, 4.5e9], [1.0, 2.0, 3.0], 4.0e9)
    with pytest.raises(MeasureError):
        value_at_frequency([3.0e9, 4.5e9], [1.0], 4.0e9)
