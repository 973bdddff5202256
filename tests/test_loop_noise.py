# ----------------------------------------------------------------------------
# test_loop_noise.py: known answers for the pump, filter and reference-path noise
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from wimtoc import loop_noise, measure
from wimtoc.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases"
F_REF = 250e6


# ---------------------------------------------------------------- white timing noise

def test_white_timing_noise_gives_its_phase_density():
    psd = loop_noise.white_phase(1e-12, F_REF, [1e4, 1e6, 1e8])
    assert psd == pytest.approx([2 * (2 * math.pi * F_REF * 1e-12) ** 2 / F_REF] * 3, rel=1e-9, abs=0)


def test_the_density_integrates_back_to_the_phase_variance():
    f = np.linspace(0, F_REF / 2, 11)[1:]
    psd = loop_noise.white_phase(0.3e-12, F_REF, f)
    assert psd[0] * F_REF / 2 == pytest.approx((2 * math.pi * F_REF * 0.3e-12) ** 2, rel=1e-9, abs=0)
    assert loop_noise.integrate_psd(f, psd) + psd[0] * f[0] == pytest.approx((2 * math.pi * F_REF * 0.3e-12) ** 2, rel=1e-9, abs=0)


def test_twice_the_timing_noise_gives_four_times_the_density():
    one, two = (loop_noise.white_phase(sigma, F_REF)[0] for sigma in (0.5e-12, 1e-12))
    assert two / one == pytest.approx(4.0, rel=1e-9, abs=0)


def test_white_timing_noise_is_not_flat_beyond_half_the_rate():
    with pytest.raises(MeasureError):
        loop_noise.white_phase(1e-12, F_REF, [1e6, 2e8])


@pytest.mark.parametrize("sigma", [-1e-12, math.nan, "1 ps"])
def test_a_negative_or_garbled_timing_noise_fails(sigma):
    with pytest.raises(MeasureError):
        loop_noise.white_phase(sigma, F_REF)


def test_the_budget_grid_runs_five_points_a_decade():
    f = loop_noise.grid()
    assert f.size == 21 and f[0] == pytest.approx(1e4, rel=1e-9, abs=0) and f[-1] == pytest.approx(1e8, rel=1e-9, abs=0) and f[5] == pytest.approx(1e5, rel=1e-9, abs=0)


# ---------------------------------------------------------------- integration and timing

def test_integration_of_white_and_flicker_stretches():
    assert loop_noise.integrate_psd([1e3, 1e6], [2.0, 2.0]) == pytest.approx(2.0 * (1e6 - 1e3), rel=1e-9, abs=0)
    assert loop_noise.integrate_psd([1e3, 1e6], [1e-3, 1e-6]) == pytest.approx(math.log(1e3), rel=1e-9, abs=0)


def test_a_switching_sweep_that_ends_inside_its_band_fails():
    f = np.logspace(4, 12, 81)
    falling = 1e-9 / np.sqrt(1 + (f / 1e9) ** 2)
    sigma, band = loop_noise.switching_sigma(f, falling)
    assert sigma == pytest.approx(1e-9 * math.sqrt(math.pi / 2 * 1e9), rel=0.02, abs=0)
    assert 1e10 < band < 1e12
    with pytest.raises(MeasureError):
        loop_noise.switching_sigma(f[:60], falling[:60])


def test_slope_of_a_known_ramp_keeps_its_sign():
    time = np.arange(0, 100e-12, 1e-12)
    rise = np.clip((time - 20e-12) * 5e10, 0, 1.0)
    assert loop_noise.edge_slope(time, rise, 0.5, "rise") == pytest.approx(5e10, rel=1e-9, abs=0)
    assert loop_noise.edge_slope(time, 1 - rise, 0.5, "fall") == pytest.approx(-5e10, rel=1e-9, abs=0)
    assert loop_noise.timing_sigma(5e-3, -5e10) == pytest.approx(1e-13, rel=1e-9, abs=0)


def test_a_transient_with_no_edge_fails():
    time, (wave,) = read_wrdata(CASES / "loop_noise_no_edge.txt", 1)
    with pytest.raises(MeasureError):
        loop_noise.edge_slope(time, wave, 0.3325, "rise")


def test_stages_add_as_timing_variances():
    assert loop_noise.block_sigma([(3e-3, 1e10), (4e-3, -1e10)]) == pytest.approx(5e-13, rel=1e-9, abs=0)
    assert loop_noise.block_sigma([(4e-3, -1e10), (3e-3, 1e10)]) == pytest.approx(5e-13, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        loop_noise.block_sigma([(3e-3, 0.0)])


# ---------------------------------------------------------------- pump

def test_the_duty_is_the_reset_pulse_over_the_period():
    assert loop_noise.pump_duty(40e-12, F_REF) == pytest.approx(0.01, rel=1e-9, abs=0)
    assert loop_noise.pump_duty(80e-12, F_REF) == pytest.approx(0.02, rel=1e-9, abs=0)
    assert loop_noise.averaged_current([4e-24, 1e-24], 0.01) == pytest.approx([4e-26, 1e-26], rel=1e-9, abs=0)


@pytest.mark.parametrize("pulse", [0.0, -40e-12, 4e-9, math.nan])
def test_a_pulse_outside_the_period_fails(pulse):
    with pytest.raises(MeasureError):
        loop_noise.pump_duty(pulse, F_REF)


def test_the_ccvs_gives_back_the_current():
    assert loop_noise.current_density([2e-12, 4e-12], 1.0) == pytest.approx([2e-12, 4e-12], rel=1e-9, abs=0)
    assert loop_noise.current_density([2e-12], 2.0) == pytest.approx([1e-12], rel=1e-9, abs=0)
    assert loop_noise.current_density([2e-12], 0.5) ** 2 == pytest.approx([16e-24], rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        loop_noise.current_density([2e-12], 0.0)


# ---------------------------------------------------------------- noise plots

def test_devices_fall_into_their_groups():
    f, total, devices = loop_noise.noise_plot(CASES / "loop_noise_vctrl.raw")
    groups = loop_noise.grouped(devices)
    assert list(f) == pytest.approx([1e6, 1e7], rel=1e-9, abs=0)
    assert total == pytest.approx([4e-9, 5e-9], rel=1e-9, abs=0)
    expected = {"cp": [1, 4], "lpf R1": [4, 9], "vc_ref": [2, 0], "bias": [3, 12], "other": [6, 0]}
    assert sorted(groups) == sorted(expected)
    for group, powers in expected.items():
        assert groups[group] == pytest.approx(np.array(powers) * 1e-18, abs=1e-30)


@pytest.mark.parametrize("name", ["loop_noise_no_output.raw", "loop_noise_nan.raw", "missing.raw"])
def test_a_raw_without_its_output_with_a_nan_or_missing_fails(name):
    with pytest.raises(MeasureError):
        loop_noise.noise_plot(CASES / name)


def test_a_source_needs_rising_offsets_and_finite_densities():
    found = loop_noise.source("a", "pump", "vctrl_voltage", [1e4, 1e5], [1e-18, 2e-18])
    assert found["kind"] == "vctrl_voltage" and found["group"] == "pump"
    for f, psd in (([1e5, 1e4], [1e-18, 1e-18]), ([1e4, 1e5], [math.nan, 1e-18]), ([1e4, 1e5], [-1e-18, 1e-18])):
        with pytest.raises(MeasureError):
            loop_noise.source("a", "pump", "vctrl_voltage", f, psd)


def test_a_log_without_its_figure_fails():
    assert measure.printed("leak = -1.5e-10\nvctrl_held = 3.2e-01\n", "case", ("leak",))["leak"] == pytest.approx(-1.5e-10, rel=1e-9, abs=0)
    with pytest.raises(MeasureError):
        measure.printed("leak = -1.5e-10\n", "case", ("leak", "vctrl_held"))
    with pytest.raises(MeasureError):
        measure.printed("leak = nan\n", "case", ("leak",))
