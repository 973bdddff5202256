# ----------------------------------------------------------------------------
# test_band_noise.py: known answers for settling, spread and noise shares
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from wimtoc.measure import MeasureError
from wimtoc.spread import (change_pct, device_noise, read_raw, relative_steps, settle_time, share_pct, sigma,
                           spread_pct, worst_step_error)

CASES   = Path(__file__).parent / "cases"
CARRIES = (0, 1, 3, 7)


def first_order(tau, start=0.0, final=1.0, stop=3e-6, step=0.1e-9):
    time = np.arange(0, stop + step / 2, step)
    return time, final + (start - final) * np.exp(-time / tau)


def currents(errors=None):
    """Band currents of 2 + code units of 1, with each carry's relative step raised by errors[carry] %."""
    steps = np.array([1 / (2 + code) for code in range(15)])
    for carry, error in (errors or {}).items():
        steps[carry] += error / 100
    return 2 * np.concatenate(([1.0], np.cumprod(1 + steps)))


# ---------------------------------------------------------------- settling

@pytest.mark.parametrize("start", [0.0, 2.0])
def test_first_order_settles_in_ln_1000_time_constants(start):
    settle, final = settle_time(*first_order(100e-9, start))
    assert settle == pytest.approx(math.log(1000) * 100e-9, abs=1e-9)
    assert final == pytest.approx(1.0, rel=1e-9)


def test_twice_the_time_constant_takes_twice_as_long():
    assert settle_time(*first_order(200e-9))[0] == pytest.approx(math.log(1000) * 200e-9, abs=1e-9)


def test_a_waveform_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        settle_time(*first_order(1e-6))


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0, 2.0], [1.0, 1.0]),
    ([0.0, 1.0, 2.0], [1.0, math.nan, 1.0]),
    ([0.0, 2.0, 1.0], [1.0, 1.0, 1.0]),
    (["0", "one", "2"], [1.0, 1.0, 1.0]),
])
def test_an_empty_or_garbled_waveform_fails(time, value):
    with pytest.raises(MeasureError):
        settle_time(time, value)


# ---------------------------------------------------------------- spread

def test_spread_of_a_known_sample():
    assert sigma([9.0, 10.0, 11.0]) == pytest.approx(1.0)
    assert spread_pct([9.0, 10.0, 11.0], 20.0) == pytest.approx(5.0)


def test_change_over_temperature_keeps_its_sign():
    assert change_pct(95.0, 105.0, 100.0) == pytest.approx(10.0)
    assert change_pct(105.0, 95.0, 100.0) == pytest.approx(-10.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], ["1", "many"]])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(MeasureError):
        sigma(values)


def test_relative_steps_of_a_linear_dac():
    assert relative_steps(2 + np.arange(16.0), CARRIES) == pytest.approx([1 / 2, 1 / 3, 1 / 5, 1 / 9])


@pytest.mark.parametrize("samples, worst, carry, index", [
    ([currents({7: 0.5}), currents({1: -0.2})], 0.5, 7, 0),
    ([currents({1: -0.2}), currents({7: 0.5})], 0.5, 7, 1),
    ([currents({3: -0.3, 7: 0.1})], 0.3, 3, 0),
    ([currents({3: 0.1, 7: -0.3})], 0.3, 7, 0),
])
def test_worst_step_error_names_its_carry(samples, worst, carry, index):
    assert worst_step_error(samples, currents(), CARRIES) == pytest.approx((worst, carry, index))


def test_a_step_error_off_the_carries_is_not_counted():
    assert worst_step_error([currents({5: 2.0})], currents(), CARRIES)[0] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("samples", [[], [currents()[:8]], [[math.nan] * 16]])
def test_missing_or_short_step_lists_fail(samples):
    with pytest.raises(MeasureError):
        worst_step_error(samples, currents(), CARRIES)


# ---------------------------------------------------------------- noise contributions

def test_shares_of_two_devices_add_as_powers():
    names, values = read_raw(CASES / "band_noise_two_devices.raw")
    density, powers = device_noise(names, values, 1e6)
    assert density == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert powers == pytest.approx({"r.xbias.rsa": 9e-24, "n.xdac.nmu0_0_1": 16e-24})
    assert share_pct(powers, "xbias") == pytest.approx(36.0)
    assert share_pct(powers, "xdac") == pytest.approx(64.0)
    assert share_pct(device_noise(names, values, 1e7)[1], "xbias") == pytest.approx(20.0)


@pytest.mark.parametrize("name", ["band_noise_garbled.raw", "band_noise_truncated.raw", "missing.raw"])
def test_a_garbled_truncated_or_missing_raw_file_fails(name):
    with pytest.raises(MeasureError):
        read_raw(CASES / name)


def test_an_empty_raw_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_text("")
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "empty.raw")


def test_contributions_that_do_not_add_up_fail():
    names, values = read_raw(CASES / "band_noise_two_devices.raw")
    values = values.copy()
    values[0, names.index("onoise_spectrum")] = 6e-12
    with pytest.raises(MeasureError):
        device_noise(names, values, 1e6)


def test_a_frequency_not_in_the_plot_or_an_instance_not_in_the_circuit_fails():
    names, values = read_raw(CASES / "band_noise_two_devices.raw")
    with pytest.raises(MeasureError):
        device_noise(names, values, 3e6)
    with pytest.raises(MeasureError):
        share_pct(device_noise(names, values, 1e6)[1], "xring")
