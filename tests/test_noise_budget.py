# ----------------------------------------------------------------------------
# test_noise_budget.py: known answers of the figure-of-merit jitter estimate
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from noise_budget import ring_jitter, ring_phase_noise  # noqa: E402


def test_phase_noise_at_1mhz_of_a_1mw_ring():
    # -160 dBc/Hz, 1 mW, 4 GHz at 1 MHz: -160 + 0 + 72.04
    assert ring_phase_noise(-160, 1.0, 4e9, 1e6) == pytest.approx(-87.96, abs=0.01)
    # four times the power is 6.02 dB lower, not 12 or 3
    assert ring_phase_noise(-160, 4.0, 4e9, 1e6) == pytest.approx(-93.98, abs=0.01)


def test_jitter_against_a_numeric_integral():
    fom, power = -155.0, 0.25
    offsets = np.logspace(4, 8, 200001)
    single = 10 ** (np.array([ring_phase_noise(fom, power, 4e9, f) for f in offsets[::1000]]) / 10)
    dense = np.interp(np.log(offsets), np.log(offsets[::1000]), np.log(single))
    shaped = np.exp(dense) * offsets ** 2 / (offsets ** 2 + 8e6 ** 2)
    variance = 2 * np.sum((shaped[1:] + shaped[:-1]) / 2 * np.diff(offsets))
    assert ring_jitter(fom, power) == pytest.approx(math.sqrt(variance) / (2 * math.pi * 4e9), rel=1e-3)


def test_jitter_halves_at_four_times_the_power():
    assert ring_jitter(-155, 1.0) == pytest.approx(ring_jitter(-155, 0.25) / 2, rel=1e-9)
    assert 3.4e-12 < ring_jitter(-155, 0.25) < 3.6e-12


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        ring_jitter(-155, 0.0)
    with pytest.raises(ValueError):
        ring_jitter(-155, 1.0, low=1e8, high=1e4)
