# ----------------------------------------------------------------------------
# test_isf.py: known answers for the ring phase noise estimate through the ISF
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from wimtoc.isf import figure_of_merit, ring_phase_noise, white_flicker
from wimtoc.measure import MeasureError

PERIOD = 250e-12
H0     = 2e15               # rad/C, a swing near 0.5 fC
OFFSETS = np.array([1e5, 1e6, 1e7])


def sine(x):
    return H0 * np.sin(2 * math.pi * x)


# ---------------------------------------------------------------- device noise

def test_white_and_flicker_of_a_known_density():
    white, flicker = 2e-24, 3e-18                            # corner 1.5 MHz
    s = lambda f: white + flicker / f
    assert white_flicker(s(1e6), 1e6, s(1e8), 1e8) == pytest.approx((white, flicker), rel=1e-9)


def test_a_flat_density_has_no_flicker():
    assert white_flicker(2e-24, 1e6, 2e-24 * (1 + 1e-5), 1e8) == (pytest.approx(2e-24, rel=1e-4), 0.0)


@pytest.mark.parametrize("s1, f1, s2, f2", [
    (5e-24, 1e8, 2e-24, 1e6),                 # offsets swapped
    (2e-24, 1e6, 2.1e-24, 1e8),               # rises with offset
    (1e-22, 1e6, 1e-25, 1e8),                 # falls faster than 1/f
    (math.nan, 1e6, 2e-24, 1e8),
    (2e-24, 1e6, "garbled", 1e8),
    (-2e-24, 1e6, 2e-24, 1e8),
])
def test_a_bad_density_pair_fails(s1, f1, s2, f2):
    with pytest.raises(MeasureError):
        white_flicker(s1, f1, s2, f2)


# ---------------------------------------------------------------- phase noise

def isf_on(shape, count=40):
    x = np.arange(count) / count
    return x, shape(x)


def noise_on(densities, count=8, start=0.0):
    """[(x_m, {device: (W, F)})] with the same densities at every phase."""
    return [(start + m / count, dict(densities)) for m in range(count)]


def test_white_noise_through_a_sine_isf():
    white, flicker = ring_phase_noise({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (1e-24, 0.0)})}, OFFSETS)
    assert white == pytest.approx(H0 ** 2 / 2 * 1e-24 / (2 * math.pi * OFFSETS) ** 2, rel=1e-12)
    assert flicker == pytest.approx(0.0, abs=1e-30)


def test_a_sine_isf_upconverts_no_flicker():
    white, flicker = ring_phase_noise({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (0.0, 1e-17)}, start=0.05)}, OFFSETS)
    assert np.all(np.abs(flicker) < 1e-12 * H0 ** 2 * 1e-17 / OFFSETS ** 3)
    assert white == pytest.approx(0.0, abs=1e-30)


def test_flicker_through_a_flat_isf():
    flat = lambda x: np.full_like(x, H0)
    white, flicker = ring_phase_noise({"r1": isf_on(flat)}, {"r1": noise_on({"mp1": (0.0, 1e-17)})}, OFFSETS)
    assert flicker == pytest.approx(H0 ** 2 * 1e-17 / OFFSETS / (2 * math.pi * OFFSETS) ** 2, rel=1e-12)


def test_doubling_the_white_density_doubles_the_phase_noise():
    one = ring_phase_noise({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (1e-24, 0.0)})}, OFFSETS)[0]
    two = ring_phase_noise({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (2e-24, 0.0)})}, OFFSETS)[0]
    assert two == pytest.approx(2 * one, rel=1e-12)


def test_a_cyclostationary_density_is_weighted_by_the_isf_where_it_flows():
    # Noise only in the first half period, where h = +H0: half of H0^2 W, and (H0 / 2)^2 F.
    square = lambda x: np.where(x < 0.5, H0, -H0)
    points = [(m / 8, {"mn1": (1e-24 if m < 4 else 0.0, 1e-17 if m < 4 else 0.0)}) for m in range(8)]
    white, flicker = ring_phase_noise({"r1": isf_on(square)}, {"r1": points}, OFFSETS)
    assert white == pytest.approx(H0 ** 2 / 2 * 1e-24 / (2 * math.pi * OFFSETS) ** 2, rel=1e-12)
    assert flicker == pytest.approx((H0 / 2) ** 2 * 1e-17 / OFFSETS / (2 * math.pi * OFFSETS) ** 2, rel=1e-12)


def test_nodes_and_devices_add_and_groups_split_them():
    isf = {"r1": isf_on(sine), "r2": isf_on(lambda x: sine(x - 0.2))}
    noise = {"r1": noise_on({"xs1.mn1": (1e-24, 0.0), "xs1.mp1": (3e-24, 0.0)}),
             "r2": noise_on({"xs2.mn1": (1e-24, 0.0)})}
    white, _, parts = ring_phase_noise(isf, noise, OFFSETS, group=lambda device: device.split(".")[0])
    unit = H0 ** 2 / 2 * 1e-24 / (2 * math.pi * OFFSETS) ** 2
    assert white == pytest.approx(5 * unit, rel=1e-12)
    assert parts["xs1"][0] == pytest.approx(4 * unit, rel=1e-12)
    assert parts["xs2"][0] == pytest.approx(unit, rel=1e-12)


def test_the_isf_is_interpolated_across_the_end_of_the_period():
    # Two ISF samples at 0.25 and 0.75 of +-H0: linear through the wrap, zero at 0 and 0.5.
    isf = (np.array([0.25, 0.75]), np.array([H0, -H0]))
    points = [(m / 4, {"mn1": (1e-24, 0.0)}) for m in range(4)]
    white, _ = ring_phase_noise({"r1": isf}, {"r1": points}, OFFSETS)
    assert white == pytest.approx(H0 ** 2 / 2 * 1e-24 / (2 * math.pi * OFFSETS) ** 2, rel=1e-12)


@pytest.mark.parametrize("isf, noise", [
    ({"r1": isf_on(sine)}, {"r1": [(x, d) for x, d in noise_on({"mn1": (1e-24, 0.0)}) if x != 0.25]}),
    ({"r1": isf_on(sine)}, {"r1": [(0.1 * m, {"mn1": (1e-24, 0.0)}) for m in range(8)]}),
    ({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (1e-24, 0.0)})[::-1]}),
    ({"r1": isf_on(sine), "r2": isf_on(sine)}, {"r1": noise_on({"mn1": (1e-24, 0.0)})}),
    ({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (1e-24, 0.0)}), "r2": noise_on({"mn1": (1e-24, 0.0)})}),
    ({"r1": isf_on(sine)}, {"r1": noise_on({})}),
    ({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (-1e-24, 0.0)})}),
    ({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (math.nan, 0.0)})}),
    ({"r1": (np.array([0.5, 0.25]), np.array([1.0, 2.0]))}, {"r1": noise_on({"mn1": (1e-24, 0.0)})}),
    ({"r1": (np.array([0.0, 0.5]), np.array([1.0, math.nan]))}, {"r1": noise_on({"mn1": (1e-24, 0.0)})}),
    ({}, {}),
])
def test_uneven_grids_missing_nodes_and_garbled_noise_fail(isf, noise):
    with pytest.raises(MeasureError):
        ring_phase_noise(isf, noise, OFFSETS)


def test_devices_that_differ_between_phases_fail():
    points = noise_on({"mn1": (1e-24, 0.0)})
    points[3] = (points[3][0], {"mp1": (1e-24, 0.0)})
    with pytest.raises(MeasureError):
        ring_phase_noise({"r1": isf_on(sine)}, {"r1": points}, OFFSETS)


@pytest.mark.parametrize("offsets", [[], [0.0, 1e6], [math.nan]])
def test_bad_offsets_fail(offsets):
    with pytest.raises(MeasureError):
        ring_phase_noise({"r1": isf_on(sine)}, {"r1": noise_on({"mn1": (1e-24, 0.0)})}, offsets)


# ---------------------------------------------------------------- figure of merit

def test_figure_of_merit_of_a_1_over_f2_phase_noise():
    # L(1 MHz) = -107 dBc/Hz at 4 GHz and 1 mW: -107 - 72.04 = -179.04 dBc/Hz, at any offset.
    s_phi = lambda f: 2 * 10 ** -10.7 * (1e6 / f) ** 2
    assert figure_of_merit(s_phi(1e6), 1e6, 4e9, 1e-3) == pytest.approx(-107 - 20 * math.log10(4000), abs=1e-9)
    assert figure_of_merit(s_phi(1e7), 1e7, 4e9, 1e-3) == pytest.approx(-179.0412, abs=1e-4)
    assert figure_of_merit(s_phi(1e6), 1e6, 4e9, 2e-3) == pytest.approx(-179.0412 + 3.0103, abs=1e-4)


@pytest.mark.parametrize("args", [(0.0, 1e6, 4e9, 1e-3), (2e-11, 1e6, 4e9, -1e-3), (math.nan, 1e6, 4e9, 1e-3)])
def test_a_bad_figure_of_merit_input_fails(args):
    with pytest.raises(MeasureError):
        figure_of_merit(*args)
