# ----------------------------------------------------------------------------
# test_calibration.py: known answers for search, trim, preset and reach
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from wimtoc.calibration import (T_DEFAULT, Calibration, CalibrationError, applied_trim, band_search, calibrate,
                                preset_code, reach_ok, target_count, trim_code, vco2_count)

COUNT_HZ = 2 * 250e6 / 64        # one VCO/2 count of 64 reference cycles


def table(unit_hz):
    """Counts at V_c of an ideal VCO, (4 + band) units."""
    return lambda band: vco2_count(unit_hz * (4 + band), 32)


def ideal(unit_hz, f_ref=250e6, shift_hz=0.0):
    """count(band, k, cycles) of an ideal VCO: (4 + band + k/16) units, trim levels one unit from V_c."""
    return lambda band, k, cycles: vco2_count(unit_hz * (4 + band + k / 16) + shift_hz, cycles, f_ref)


# ---------------------------------------------------------------- counts

def test_count_of_vco2():
    assert vco2_count(2.0e9, 32) == 128
    assert vco2_count(4.0e9, 64) == 512
    assert target_count(8) == 128 and target_count(16) == 256
    assert target_count(8, 64) == 256 and target_count(16, 64) == 512


def test_no_oscillation_cannot_be_counted():
    with pytest.raises(CalibrationError):
        vco2_count(0.0, 32)


# ---------------------------------------------------------------- band search

def test_search_picks_the_band_nearest_the_target():
    # 340 MHz units: 2.0 GHz is 5.88 units, so band 2 (6 units, 2.04 GHz) centres vctrl
    band, seen = band_search(table(340e6), 8)
    assert band == 2 and seen[2] == vco2_count(2.04e9, 32) == 130
    # 4.0 GHz is 11.76 units: band 8 (12 units) is nearer than band 7 (11 units)
    assert band_search(table(340e6), 16)[0] == 8


def test_search_goes_up_for_a_slow_vco_and_down_for_a_fast_one():
    assert band_search(table(250e6), 8)[0] == 4
    assert band_search(table(480e6), 8)[0] == 0


def test_search_reports_every_band_it_counted():
    band, seen = band_search(table(340e6), 8)
    assert list(seen) == sorted(seen) and band in seen and 8 in seen
    assert all(seen[code] == table(340e6)(code) for code in seen)
    assert len(seen) <= 6


@pytest.mark.parametrize("bad", [-1, 12.5, None, True])
def test_search_refuses_a_garbled_count(bad):
    with pytest.raises(CalibrationError):
        band_search(lambda band: bad, 8)


# ---------------------------------------------------------------- trim code

def test_trim_code_is_target_over_difference():
    assert trim_code(400, 482) == round(T_DEFAULT / 82)
    assert trim_code(400, 420) == 63
    with pytest.raises(CalibrationError):
        trim_code(482, 400)
    with pytest.raises(CalibrationError):
        trim_code(400, 400)


def test_same_difference_gives_same_code_at_every_ratio():
    # the counts are of VCO/2 and do not depend on N
    assert trim_code(1000, 1082) == trim_code(2000, 2082)


def test_override_and_target_are_clamped_to_one_and_a_half():
    nominal = round(T_DEFAULT / 82)
    assert applied_trim(82) == nominal
    assert applied_trim(82, override=63) == int(1.5 * nominal)
    assert applied_trim(82, target=2 * T_DEFAULT) == int(1.5 * nominal)
    assert applied_trim(82, override=10) == 10
    with pytest.raises(CalibrationError):
        applied_trim(0)


# ---------------------------------------------------------------- frequency preset

def test_preset_of_the_slow_corner_case():
    # loop bench at ss, N = 8 (schematic): band 1 at 2.045 GHz at V_c, difference 73,
    # trim 1438 / 73 = 19.7, so 20
    count_vc = vco2_count(2.045e9, 64)
    assert count_vc == 261 and trim_code(225, 298) == 20
    assert preset_code(count_vc, 225, 298, 8) == -2            # 32 (256 - 261) / 73 = -2.19
    # the mixed form 16 (16 N - C_c over 32 cycles) / difference rounded to 0, 45 MHz fast
    assert round(16 * (target_count(8) - vco2_count(2.045e9, 32)) / 73) == 0
    step = 73 * COUNT_HZ / 32
    assert 2.045e9 - 2 * step - 2.0e9 == pytest.approx(9.36e6, abs=0.01e6)


def residuals(difference, target_hz=2.0e9, points=2001):
    """Frequency left after the preset on an ideal line, the target swept between the trim levels."""
    span = difference * COUNT_HZ
    left = []
    for centre in np.linspace(target_hz - span / 2, target_hz + span / 2, points):
        count_low, count_high = vco2_count(centre - span / 2, 64), vco2_count(centre + span / 2, 64)
        k = preset_code(vco2_count(centre, 64), count_low, count_high, 8)
        left.append(centre + k * span / 32 - target_hz)
    return np.abs(left)


def test_preset_leaves_under_17_mhz_across_the_slow_band():
    assert residuals(73).max() < 17e6
    assert residuals(73).max() > 15e6


@pytest.mark.parametrize("difference", [60, 73, 86, 100])
def test_preset_leaves_half_a_step_and_one_count(difference):
    # half a preset step (difference / 64 counts) and one count of 64 cycles
    assert residuals(difference).max() <= COUNT_HZ * (difference / 64 + 1)


def test_preset_sign_follows_the_frequency_error():
    # a fast VCO counts above 32 N and needs a lower vctrl
    assert preset_code(266, 220, 300, 8) == -4 and preset_code(246, 220, 300, 8) == 4
    assert preset_code(256, 220, 300, 8) == 0


def test_preset_rounds_halves_away_from_zero():
    # 32 (256 - 251) / 64 = 2.5 and 32 (256 - 261) / 64 = -2.5
    assert preset_code(251, 200, 264, 8) == 3
    assert preset_code(261, 200, 264, 8) == -3
    assert preset_code(252, 200, 264, 8) == 2 and preset_code(260, 200, 264, 8) == -2


def test_preset_clamps_at_16_both_ways():
    assert preset_code(400, 220, 300, 8) == -16 and preset_code(100, 220, 300, 8) == 16
    assert preset_code(298, 220, 300, 8) == -16 and preset_code(214, 220, 300, 8) == 16
    assert preset_code(296, 220, 300, 8) == -16 and preset_code(216, 220, 300, 8) == 16
    assert preset_code(297, 220, 300, 8) == -16 and preset_code(215, 220, 300, 8) == 16


def test_preset_refuses_a_swapped_or_flat_gain():
    with pytest.raises(CalibrationError):
        preset_code(256, 300, 220, 8)
    with pytest.raises(CalibrationError):
        preset_code(256, 250, 250, 8)


@pytest.mark.parametrize("ratio", [0, 9, 32, None])
def test_preset_refuses_a_ratio_outside_the_four(ratio):
    with pytest.raises(CalibrationError):
        preset_code(256, 220, 300, ratio)


@pytest.mark.parametrize("counts", [(256.5, 220, 300), (256, -1, 300), (float("nan"), 220, 300), (256, 220, None)])
def test_preset_refuses_a_garbled_count(counts):
    with pytest.raises(CalibrationError):
        preset_code(*counts, 8)


# ---------------------------------------------------------------- reach

# Band 15 at tt, rscale 0.85, 100 C spans 5.53 to 6.00 GHz over vctrl 0.20 to 0.50 V
# (bands bench of the first loop, schematic), against 1.57 GHz on band 0. Its trim levels
# are placed a little inside those ends, at 5.60 and 5.95 GHz, and V_c at 5.82 GHz, where
# the old test of two units either side reached up to 6.43 GHz. Counts are of 64 cycles
# at N = 16 with the reference at a sixteenth of the target.
TOP_BAND_HZ = {"end_low": 5.53e9, "low": 5.60e9, "vc": 5.82e9, "high": 5.95e9, "end_high": 6.00e9}
TOP_BAND_COUNTS = {
    5.56e9: {"end_low": 509, "low": 515, "vc": 535, "high": 547, "end_high": 552},
    5.80e9: {"end_low": 488, "low": 494, "vc": 513, "high": 525, "end_high": 529},
    5.98e9: {"end_low": 473, "low": 479, "vc": 498, "high": 509, "end_high": 513},
    6.10e9: {"end_low": 464, "low": 470, "vc": 488, "high": 499, "end_high": 503},
}


def table_widening(counts):
    return counts["low"] - counts["end_low"], counts["end_high"] - counts["high"]


def test_top_band_counts_follow_the_table():
    for target, counts in TOP_BAND_COUNTS.items():
        assert counts == {level: vco2_count(f, 64, target / 16) for level, f in TOP_BAND_HZ.items()}


def test_top_band_reach_is_the_trim_span():
    counts = TOP_BAND_COUNTS[5.80e9]
    assert reach_ok(16, counts["low"], counts["high"])
    for target in (5.56e9, 5.98e9, 6.10e9):
        counts = TOP_BAND_COUNTS[target]
        assert not reach_ok(16, counts["low"], counts["high"])


def test_old_two_unit_reach_passed_a_target_past_the_band():
    # 32-cycle count at V_c against 16 N, two units of (4 + 15) either side
    at_vc = vco2_count(TOP_BAND_HZ["vc"], 32, 6.10e9 / 16)
    assert abs(at_vc - target_count(16)) <= 2 * at_vc / 19
    counts = TOP_BAND_COUNTS[6.10e9]
    assert not reach_ok(16, counts["low"], counts["high"], table_widening(counts))


def test_widening_reaches_only_as_far_as_the_table():
    above = TOP_BAND_COUNTS[5.98e9]
    assert table_widening(above) == (6, 4)
    assert reach_ok(16, above["low"], above["high"], table_widening(above))
    assert reach_ok(16, above["low"], above["high"], (0, 3))
    assert not reach_ok(16, above["low"], above["high"], (0, 2))
    assert not reach_ok(16, above["low"], above["high"], (100, 0))

    below = TOP_BAND_COUNTS[5.56e9]
    assert table_widening(below) == (6, 5)
    assert reach_ok(16, below["low"], below["high"], table_widening(below))
    assert reach_ok(16, below["low"], below["high"], (3, 0))
    assert not reach_ok(16, below["low"], below["high"], (2, 0))
    assert not reach_ok(16, below["low"], below["high"], (0, 100))


def test_target_below_band_0_fails():
    # Band 0 at tt ends at 1.134 GHz at vctrl 0.20 V (bands bench, band_low row, schematic).
    # A 137 MHz reference at N = 8 asks for 1.096 GHz, below that end, so even the whole
    # table's widening leaves it out; trim levels placed at 1.40 and 2.00 GHz.
    f_ref = 137e6
    end, low, high = (vco2_count(f, 64, f_ref) for f in (1.134e9, 1.40e9, 2.00e9))
    assert (end, low, high) == (264, 327, 467) and target_count(8, 64) == 256
    assert not reach_ok(8, low, high)
    assert not reach_ok(8, low, high, (low - end, 0))


def test_reach_refuses_garbled_input():
    with pytest.raises(CalibrationError):
        reach_ok(8, 300, 220)
    with pytest.raises(CalibrationError):
        reach_ok(8, 250, 250)
    with pytest.raises(CalibrationError):
        reach_ok(9, 220, 300)
    for widen in [(-1, 0), (0, 1.5), (3,), None]:
        with pytest.raises(CalibrationError):
            reach_ok(8, 220, 300, widen)


# ---------------------------------------------------------------- whole calibration

def test_calibration_of_an_ideal_vco():
    # 290 MHz units at N = 8: band 3 at 7 units (2.03 GHz), trim levels at 1.74 and 2.32 GHz
    result = calibrate(ideal(290e6), 8)
    # trim 1438 / 74 = 19.4, so 19
    assert result == Calibration(band=3, trim=19, k=-1, count_vc=259, count_low=222, count_high=296,
                                 search=band_search(table(290e6), 8)[1], failed=False)


@pytest.mark.parametrize("ratio", [8, 10, 12, 16])
def test_calibration_passes_at_every_ratio(ratio):
    result = calibrate(ideal(290e6), ratio)
    assert not result.failed and 15 <= result.trim <= 53 and -16 < result.k < 16


def test_calibration_counts_over_32_then_64_cycles():
    calls = []

    def count(band, k, cycles):
        calls.append((band, k, cycles))
        return ideal(290e6)(band, k, cycles)

    result = calibrate(count, 8)
    search = [call for call in calls if call[2] == 32]
    assert all(k == 0 for _, k, _ in search) and len(search) == len(result.search)
    assert calls[len(search):] == [(3, 0, 64), (3, -16, 64), (3, 16, 64)]


def test_calibration_fails_outside_every_band():
    # the ideal VCO reaches from 3 units on band 0 (0.87 GHz) to 20 units on band 15 (5.80 GHz)
    below = calibrate(ideal(290e6, f_ref=100e6), 8)
    above = calibrate(ideal(290e6, f_ref=375e6), 16)
    assert below.failed and below.band == 0 and below.trim is not None
    assert above.failed and above.band == 15 and above.k == 16
    assert not calibrate(ideal(290e6, f_ref=0.88e9 / 8), 8).failed


def test_calibration_widens_by_band():
    # 5.86 GHz at N = 16 lies 60 MHz, 6 counts, above band 15's upper trim level
    count = ideal(290e6, f_ref=5.86e9 / 16)
    assert calibrate(count, 16).count_high == target_count(16, 64) - 6
    assert calibrate(count, 16).failed
    assert not calibrate(count, 16, (0, 6)).failed
    assert calibrate(count, 16, (0, 5)).failed
    assert not calibrate(count, 16, {15: (0, 6)}).failed
    assert calibrate(count, 16, {14: (0, 6)}).failed


def test_same_place_in_the_band_gives_same_trim_and_preset_at_every_ratio():
    # 250 MHz units shifted by 75 MHz: each target sits 75 MHz below a band's V_c
    results = {ratio: calibrate(ideal(250e6, shift_hz=75e6), ratio) for ratio in (8, 10, 12, 16)}
    assert {ratio: result.band for ratio, result in results.items()} == {8: 4, 10: 6, 12: 8, 16: 12}
    # 32 (32 N - (32 N + 9)) / 64 = -4.5, rounded away from zero; trim 1438 / 64 = 22.47
    assert {(result.trim, result.k, result.failed) for result in results.values()} == {(22, -5, False)}


def test_calibration_without_fine_gain_fails_with_its_counts():
    flat = calibrate(lambda band, k, cycles: vco2_count(290e6 * (4 + band), cycles), 8)
    assert flat.failed and flat.trim is None and flat.k is None
    assert flat.count_low == flat.count_high == flat.count_vc


def test_calibration_with_one_count_of_gain_fails_and_two_pass():
    def stepped(step):
        return lambda band, k, cycles: vco2_count(290e6 * (4 + band), cycles) + (step if k > 0 else 0)
    one, two = calibrate(stepped(1), 8), calibrate(stepped(2), 8)
    assert one.failed and one.trim is None and one.count_high - one.count_low == 1
    assert two.trim is not None and two.count_high - two.count_low == 2


@pytest.mark.parametrize("ratio", [0, 9, 20])
def test_calibration_refuses_a_ratio_outside_the_four(ratio):
    with pytest.raises(CalibrationError):
        calibrate(ideal(290e6), ratio)
