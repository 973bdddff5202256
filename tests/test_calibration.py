# ----------------------------------------------------------------------------
# test_calibration.py: known answers for band search and pump trim
# ----------------------------------------------------------------------------

import pytest

from wimtoc.calibration import (T_DEFAULT, CalibrationError, applied_trim, band_search, target_count,
                                trim_code, vco2_count)


def table(unit_hz):
    """Counts at V_c of an ideal VCO, (4 + band) units."""
    return lambda band: vco2_count(unit_hz * (4 + band), 32)


def test_count_of_vco2():
    assert vco2_count(2.0e9, 32) == 128
    assert vco2_count(4.0e9, 64) == 512
    assert target_count(8) == 128 and target_count(16) == 256


def test_search_picks_the_band_nearest_the_target():
    # 340 MHz units: 2.0 GHz is 5.88 units, so band 2 (6 units, 2.04 GHz) centres vctrl
    band, failed, _ = band_search(table(340e6), 8)
    assert (band, failed) == (2, False)
    # 4.0 GHz is 11.76 units: band 8 (12 units) is nearer than band 7 (11 units)
    assert band_search(table(340e6), 16)[:2] == (8, False)


def test_search_goes_up_for_a_slow_vco_and_down_for_a_fast_one():
    slow, fast = band_search(table(250e6), 8)[0], band_search(table(480e6), 8)[0]
    assert slow > fast
    assert band_search(table(250e6), 8)[0] == 4 and band_search(table(480e6), 8)[0] == 0


def test_search_fails_outside_every_band():
    # band 0 at V_c is 4.8 GHz and the fine range reaches down to 2.4 GHz only
    assert band_search(table(1200e6), 8)[1] is True
    # 3.6 GHz at V_c reaches down to 1.8 GHz, so 2.0 GHz is still in range
    assert band_search(table(900e6), 8)[1] is False
    assert band_search(table(100e6), 16)[1] is True


def test_trim_code_is_target_over_difference():
    assert trim_code(400, 482) == round(T_DEFAULT / 82)
    assert trim_code(400, 420) == 63
    with pytest.raises(CalibrationError):
        trim_code(482, 400)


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


def test_no_oscillation_cannot_be_counted():
    with pytest.raises(CalibrationError):
        vco2_count(0.0, 32)
