# ----------------------------------------------------------------------------
# test_jitter_bench.py: the loop parameters that the jitter bench takes at lock
# ----------------------------------------------------------------------------

import pytest

import jitter

CAL = {"v_low": 0.274, "f_low": 3.89e9, "v_c": 0.340, "f_vc": 4.02e9, "v_high": 0.403, "f_high": 4.16e9}


def test_kvco_is_the_slope_of_the_segment_holding_the_preset():
    below = jitter.kvco_at(dict(CAL, v_preset=0.328))
    above = jitter.kvco_at(dict(CAL, v_preset=0.350))
    assert below == pytest.approx((4.02e9 - 3.89e9) / (0.340 - 0.274), rel=1e-12, abs=0)
    assert above == pytest.approx((4.16e9 - 4.02e9) / (0.403 - 0.340), rel=1e-12, abs=0)
    assert below != pytest.approx(above, rel=1e-3, abs=0)


def test_a_curve_that_does_not_rise_fails():
    with pytest.raises(jitter.BenchError):
        jitter.kvco_at(dict(CAL, f_vc=3.80e9, v_preset=0.328))
    with pytest.raises(jitter.BenchError):
        jitter.kvco_at(dict(CAL, v_c=0.250, v_preset=0.328))


def test_a_calibration_without_its_points_fails():
    with pytest.raises(KeyError):
        jitter.kvco_at({"v_preset": 0.33})
