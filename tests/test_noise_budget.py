# ----------------------------------------------------------------------------
# test_noise_budget.py: known answers of the figure-of-merit jitter estimate
# and of the loop-shaped noise budget
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from loop_response import Loop  # noqa: E402
from noise_budget import (BudgetError, budget, error_transfer, impedance, jitter_s, lines,  # noqa: E402
                          plot_phase_noise, ring_jitter, ring_phase_noise, transfer)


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
    assert ring_jitter(fom, power) == pytest.approx(math.sqrt(variance) / (2 * math.pi * 4e9), rel=1e-3, abs=0)


def test_jitter_halves_at_four_times_the_power():
    assert ring_jitter(-155, 1.0) == pytest.approx(ring_jitter(-155, 0.25) / 2, rel=1e-9, abs=0)
    assert 3.4e-12 < ring_jitter(-155, 0.25) < 3.6e-12


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        ring_jitter(-155, 0.0)
    with pytest.raises(ValueError):
        ring_jitter(-155, 1.0, low=1e8, high=1e4)


# ---------------------------------------------------------------- budget

F1, F2, F_OUT, N, FREF = 10e3, 100e6, 4e9, 16, 250e6
# abs=0 in every approx below: its default absolute 1e-12 would pass any jitter in s
ICP, KVCO, R1, C1, C2 = 100e-6, 2e9, 2e3, 20e-12, 0.4e-12
A = 2e3                          # rad^2 Hz: 1/f^2 ring at -90 dBc/Hz at 1 MHz
COARSE = np.logspace(4, 8, 13)   # three points a decade, as a bench may give


def project_loop():
    return Loop(ICP, KVCO, R1, C1, C2, N, FREF)


def idle_loop():
    # Icp Kvco a million times below the design's: |G| < 2e-9 from 10 kHz up
    return Loop(1e-9, 1.0, R1, C1, C2, N, FREF)


def source(name, group="ring", kind="vco_phase", f=COARSE, psd=None):
    return dict(name=name, group=group, kind=kind, f=f, psd=A / f ** 2 if psd is None else psd)


def seconds(variance):
    return math.sqrt(variance) / (2 * math.pi * F_OUT)


def free_running(level):
    # integral of level / f^2 from F1 to F2 = level (1 / F1 - 1 / F2)
    return seconds(level * (1 / F1 - 1 / F2))


def test_jitter_of_power_laws_has_their_closed_forms():
    assert free_running(A) == pytest.approx(17.79e-12, rel=1e-3, abs=0)
    assert jitter_s(COARSE, A / COARSE ** 2, F_OUT) == pytest.approx(free_running(A), rel=1e-9, abs=0)
    white = 1e-12 * (F2 - F1)
    assert jitter_s(COARSE, np.full(13, 1e-12), F_OUT) == pytest.approx(seconds(white), rel=1e-9, abs=0)
    flicker = 1e-6 * math.log(F2 / F1)          # 1/f, the interval's a + 1 = 0 case
    assert jitter_s(COARSE, 1e-6 / COARSE, F_OUT) == pytest.approx(seconds(flicker), rel=1e-9, abs=0)
    cubic = 1e9 / 2 * (1 / F1 ** 2 - 1 / F2 ** 2)
    assert jitter_s(COARSE, 1e9 / COARSE ** 3, F_OUT) == pytest.approx(seconds(cubic), rel=1e-9, abs=0)


def test_jitter_clips_a_wider_grid_to_the_band():
    wide = np.logspace(3, 9, 7)
    assert jitter_s(wide, A / wide ** 2, F_OUT) == pytest.approx(free_running(A), rel=1e-9, abs=0)


def test_an_exact_zero_makes_its_interval_a_straight_line():
    f = np.array([F1, F2])
    expected = seconds(1e-10 / 2 * (F2 - F1))
    assert jitter_s(f, [0.0, 1e-10], F_OUT) == pytest.approx(expected, rel=1e-9, abs=0)


def test_an_idle_loop_passes_the_ring_whole():
    result = budget([source("ring")], idle_loop(), F_OUT)
    assert result["total_s"] == pytest.approx(free_running(A), rel=1e-6, abs=0)
    # twice the density is sqrt(2) times the jitter, not 2
    doubled = budget([source("ring", psd=2 * A / COARSE ** 2)], idle_loop(), F_OUT)
    assert doubled["total_s"] / result["total_s"] == pytest.approx(math.sqrt(2), rel=1e-9, abs=0)
    # L(1 MHz) = 10 log10(A / 1e12 / 2) = -90 dBc/Hz
    assert np.interp(6, np.log10(result["f"]), result["level_dbc"]["total"]) == pytest.approx(-90.0, abs=0.01)


def test_the_loop_takes_the_ring_out_below_its_bandwidth():
    loop = project_loop()
    assert 6e6 < loop.bandwidth() < 9e6
    passed = np.abs(error_transfer(loop, [F1, 1e9])) ** 2
    assert passed[0] < 1e-4
    assert passed[1] == pytest.approx(1, abs=0.01)
    assert np.allclose(transfer("vco_phase", loop, [F1, 1e9]), passed, rtol=1e-12)
    locked = budget([source("ring")], loop, F_OUT)["total_s"]
    assert 0.02 * free_running(A) < locked < 0.2 * free_running(A)


def test_the_reference_is_multiplied_by_n_squared_in_band():
    loop = project_loop()
    gain = transfer("reference_phase", loop, [F1, 1e9])
    assert gain[0] == pytest.approx(N ** 2, rel=1e-3, abs=0)        # 256, not 16
    assert gain[1] < 1e-3
    result = budget([source("pfd", "in-band", "reference_phase", psd=np.full(13, 1e-14))], idle_loop(), F_OUT)
    assert result["total_s"] < 1e-3 * seconds(N ** 2 * 1e-14 * (F2 - F1))


def test_a_control_voltage_tunes_the_phase_by_kvco_over_f():
    loop = project_loop()
    f = np.array([1e6, 1e7, 1e9])
    exact = KVCO ** 2 / f ** 2 * np.abs(1 / (1 + loop.open_loop(f))) ** 2
    assert np.allclose(transfer("vctrl_voltage", loop, f), exact, rtol=1e-12)
    # far above the bandwidth, at 1 GHz: Kvco^2 / f^2 = 4e18 / 1e18 = 4 rad^2 per V^2, not (2 pi)^2 4
    assert transfer("vctrl_voltage", loop, 1e9) == pytest.approx(4.0, rel=0.01, abs=0)


def test_the_filter_impedance_is_r1_c1_across_c2():
    loop = project_loop()
    f = 5e6
    s = 2j * math.pi * f
    series, across = R1 + 1 / (s * C1), 1 / (s * C2)
    expected = abs(series * across / (series + across)) ** 2
    assert abs(impedance(loop, f)) ** 2 == pytest.approx(expected, rel=1e-12, abs=0)
    # 2000 - 1592j ohm in series (6.53e6 ohm^2), a little less across C2's -79.6j kohm
    assert abs(impedance(loop, f)) ** 2 == pytest.approx(6.28e6, rel=0.01, abs=0)
    # the same Z as the loop's own G
    grid = np.logspace(4, 8, 9)
    s = 2j * math.pi * grid
    rebuilt = ICP * KVCO * impedance(loop, grid) * np.exp(-s / (2 * FREF)) / (N * s)
    assert np.allclose(rebuilt, loop.open_loop(grid), rtol=1e-12)
    current = transfer("filter_current", loop, grid)
    assert np.allclose(current, np.abs(impedance(loop, grid)) ** 2 * transfer("vctrl_voltage", loop, grid), rtol=1e-12)


def test_variances_add():
    one = budget([source("a")], project_loop(), F_OUT)
    two = budget([source("a"), source("b", "bias")], project_loop(), F_OUT)
    assert two["total_s"] == pytest.approx(math.sqrt(2) * one["total_s"], rel=1e-9, abs=0)
    assert [row["share_pct"] for row in two["groups"]] == pytest.approx([50, 50])
    same = budget([source("a"), source("b")], project_loop(), F_OUT)
    assert same["groups"][0]["jitter_s"] == pytest.approx(math.sqrt(2) * one["total_s"], rel=1e-9, abs=0)
    level = same["level_dbc"]
    assert np.allclose(level["total"], one["level_dbc"]["total"] + 10 * math.log10(2), atol=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_source_and_group_are_picked_in_either_order(order):
    sources = [source("small", "pump", psd=A / COARSE ** 2),
               source("large", "bias", psd=4 * A / COARSE ** 2),
               source("middle", "pump", psd=2 * A / COARSE ** 2)][::order]
    result = budget(sources, project_loop(), F_OUT)
    assert result["worst_source"][1] == "large"
    assert result["worst_group"][1] == "bias"      # 4 A against 1 A + 2 A
    assert [row["group"] for row in result["groups"]] == ["bias", "pump"]
    groups = {row["group"]: row["jitter_s"] for row in result["groups"]}
    assert groups["pump"] / groups["bias"] == pytest.approx(math.sqrt(3 / 4), rel=1e-9, abs=0)
    assert sum(row["share_pct"] for row in result["sources"]) == pytest.approx(100)


def test_lines_say_estimate():
    text = lines(budget([source("a")], project_loop(), F_OUT))
    assert "estimate" in text[0] and "estimate" in text[-1]


def test_plot_is_a_small_png(tmp_path):
    sources = [source("a"), source("b", "pump", "vctrl_voltage", psd=np.full(13, 1e-16)),
               source("c", "in-band", "reference_phase", psd=np.full(13, 1e-14))]
    path = tmp_path / "phase_noise.png"
    plot_phase_noise(budget(sources, project_loop(), F_OUT), path)
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    assert (int.from_bytes(head[16:20], "big"), int.from_bytes(head[20:24], "big")) == (640, 420)
    assert path.stat().st_size < 60e3


@pytest.mark.parametrize("broken", [
    dict(f=np.array([]), psd=np.array([])),                                   # empty record
    dict(f=np.logspace(4, 7.7, 12), psd=A / np.logspace(4, 7.7, 12) ** 2),    # stops at 50 MHz
    dict(f=np.logspace(4.1, 8, 12), psd=A / np.logspace(4.1, 8, 12) ** 2),    # starts at 12.6 kHz
    dict(psd=np.where(COARSE == 1e6, np.nan, A / COARSE ** 2)),               # a nan
    dict(psd=np.where(COARSE == 1e6, -1e-30, A / COARSE ** 2)),               # a negative density
    dict(psd=np.zeros(13)),                                                   # no noise at all
    dict(f=COARSE[::-1]),                                                     # falling offsets
    dict(psd=A / COARSE[:-1] ** 2),                                           # one density short
    dict(kind="vco_voltage"),                                                 # unknown kind
    dict(group="ringg"),                                                      # unknown group
    dict(psd="loud"),                                                         # not numbers
])
def test_a_broken_source_fails(broken):
    with pytest.raises(BudgetError):
        budget([{**source("ring"), **broken}], project_loop(), F_OUT)


def test_a_broken_budget_fails():
    loop = project_loop()
    with pytest.raises(BudgetError):
        budget([], loop, F_OUT)                                   # nothing to budget
    with pytest.raises(BudgetError):
        budget([source("a"), source("a")], loop, F_OUT)           # a name twice
    with pytest.raises(BudgetError):
        budget([source("a")], loop, 2e9)                          # not N fref
    with pytest.raises(BudgetError):
        budget([{k: v for k, v in source("a").items() if k != "kind"}], loop, F_OUT)
    with pytest.raises(BudgetError):
        budget([source("a")], None, F_OUT)
    with pytest.raises(BudgetError):
        jitter_s(COARSE, A / COARSE ** 2, F_OUT, low=1e8, high=1e4)
    with pytest.raises(ValueError):                               # BudgetError is a ValueError
        jitter_s(COARSE, A / COARSE ** 2, 0.0)
    with pytest.raises(BudgetError):
        jitter_s(COARSE, A / COARSE ** 2, "4 GHz")
