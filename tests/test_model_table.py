# ----------------------------------------------------------------------------
# test_model_table.py: figures and table writer of the model table bench
# ----------------------------------------------------------------------------

import copy
import math

import numpy as np
import pytest

import model_table
from wimtoc import measure
from wimtoc.measure import MeasureError

SWEEP = np.linspace(0.0, 0.7, 141)


# ---------------------------------------------------------------- headroom

def test_headroom_finds_the_falling_up_end():
    current = np.where(SWEEP < 0.5, 10e-6, 10e-6 * (0.7 - SWEEP) / 0.2)
    found, reached = model_table.headroom(SWEEP, current, 0.35, 1)
    assert reached and found == pytest.approx(0.52, abs=1e-9)


def test_headroom_finds_the_rising_dn_end():
    current = np.minimum(10e-6, 1e-4 * SWEEP)
    found, reached = model_table.headroom(SWEEP, current, 0.35, -1)
    assert reached and found == pytest.approx(0.09, abs=1e-9)


def test_headroom_interpolates_between_sweep_points():
    vctrl = np.array([0.0, 0.1, 0.2, 0.3, 0.4])
    current = np.array([0.0, 8.0, 10.0, 10.0, 10.0])
    found, reached = model_table.headroom(vctrl, current, 0.3, -1)
    assert reached and found == pytest.approx(0.1 + 0.1 * (9.0 - 8.0) / (10.0 - 8.0))


def test_headroom_takes_the_first_fall_from_v_c():
    current = np.full(SWEEP.size, 10e-6)
    current[(SWEEP > 0.44) & (SWEEP < 0.46)] = 5e-6
    current[SWEEP > 0.6] = 1e-6
    found, reached = model_table.headroom(SWEEP, current, 0.35, 1)
    assert reached and 0.435 < found < 0.445


def test_headroom_takes_the_sweep_end_where_the_current_never_falls():
    current = np.full(SWEEP.size, 10e-6)
    assert model_table.headroom(SWEEP, current, 0.35, 1) == (pytest.approx(0.7), False)
    assert model_table.headroom(SWEEP, current, 0.35, -1) == (pytest.approx(0.0), False)


@pytest.mark.parametrize("vctrl, current, v_c, direction", [
    (SWEEP, np.full(SWEEP.size, 1e-5), 0.8, 1),
    (SWEEP[::-1], np.full(SWEEP.size, 1e-5), 0.35, 1),
    (SWEEP, np.full(SWEEP.size - 1, 1e-5), 0.35, 1),
    (SWEEP, np.where(SWEEP > 0.3, np.nan, 1e-5), 0.35, 1),
    (SWEEP, np.full(SWEEP.size, -1e-5), 0.35, 1),
    (SWEEP, np.full(SWEEP.size, 1e-5), 0.35, 0),
])
def test_headroom_rejects_a_bad_sweep(vctrl, current, v_c, direction):
    with pytest.raises(MeasureError):
        model_table.headroom(vctrl, current, v_c, direction)


# ---------------------------------------------------------------- pump step

def test_pump_step_is_the_mean_slope_per_code():
    up = {15: 10.0e-6, 53: 33.8e-6}
    dn = {15: 10.1e-6, 53: 34.1e-6}
    expected = ((33.8e-6 - 10.0e-6) / 38 + (34.1e-6 - 10.1e-6) / 38) / 2
    assert model_table.pump_step(up, dn) == pytest.approx(expected, rel=1e-12)


def test_pump_magnitudes_take_up_into_vctrl_and_dn_out_of_it():
    up, dn = model_table.pump_magnitudes(1e-9, 10e-6 + 1e-9, -12e-6 + 1e-9)
    assert up == pytest.approx(10e-6) and dn == pytest.approx(12e-6)


# ---------------------------------------------------------------- pump mismatch

def test_pump_mismatch_is_up_less_dn_with_both_on_over_their_mean():
    idle = 2e-9
    # UP 10.2 uA, DN 9.8 uA, both on leaves 0.4 uA into vctrl: +4 % of the 10 uA mean
    found = model_table.pump_mismatch(idle, idle + 10.2e-6, idle - 9.8e-6, idle + 0.4e-6)
    assert found == pytest.approx(0.04, rel=1e-9)
    # DN the stronger, the sign turns
    assert model_table.pump_mismatch(idle, idle + 9.8e-6, idle - 10.2e-6, idle - 0.4e-6) == pytest.approx(-0.04)


@pytest.mark.parametrize("currents", [
    (0.0, -10e-6, -9e-6, 0.0),           # UP lowers vctrl: swapped sign
    (0.0, 10e-6, 9e-6, 0.0),             # DN raises vctrl
    (0.0, 10e-6, -10e-6, math.nan),
])
def test_pump_mismatch_rejects_wrong_currents(currents):
    with pytest.raises(MeasureError):
        model_table.pump_mismatch(*currents)


def test_pump_at_trim_is_exact_at_its_code():
    idle = 1e-9
    currents = {27: (idle, idle + 27 * 0.61e-6, idle - 27 * 0.59e-6, idle + 27 * 0.02e-6)}
    step, mismatch = model_table.pump_at_trim(currents, 27)
    assert step == pytest.approx(0.60e-6, rel=1e-9)
    assert mismatch == pytest.approx(0.02 / 0.60, rel=1e-9)


@pytest.mark.parametrize("trim", [26, 0, 64, 27.0])
def test_pump_at_trim_needs_its_code(trim):
    currents = {27: (0.0, 16e-6, -16e-6, 0.0)}
    with pytest.raises(MeasureError):
        model_table.pump_at_trim(currents, trim)


@pytest.mark.parametrize("up, dn", [
    ({15: 10e-6, 53: 34e-6}, {15: -10e-6, 53: -34e-6}),
    ({15: 34e-6, 53: 10e-6}, {15: 34e-6, 53: 10e-6}),
    ({15: 10e-6, 53: 34e-6}, {15: 10e-6}),
    ({15: 10e-6, 53: 34e-6}, {15: 10e-6, 53: 58e-6}),
    ({15: 10e-6, 53: math.nan}, {15: 10e-6, 53: 34e-6}),
    ({15: 10e-6, 53: "34e-6 A"}, {15: 10e-6, 53: 34e-6}),
])
def test_pump_step_rejects_wrong_currents(up, dn):
    with pytest.raises(MeasureError):
        model_table.pump_step(up, dn)


# ---------------------------------------------------------------- curve bands

COLD = [1.46e9 + 0.23e9 * band for band in range(16)]
HOT = [1.41e9 + 0.22e9 * band for band in range(16)]
EVEN = [1.50e9 + 0.25e9 * band for band in range(16)]


def test_curve_bands_are_the_picks_near_ties_and_the_ends():
    # COLD at 0 C, counts from the targets of N = 8, 10, 12, 16: bands 2 and 3 at -6 and
    # +9, 4 and 5 at -8 and +7 (both kept), 6 and 7 at -11 and +4, 11 and 12 at -1 and +14
    assert model_table.curve_bands({0: COLD}) == [0, 2, 3, 4, 5, 7, 11, 15]
    # HOT at 100 C: 2 and 3 at -10 and +4 keep only 3
    assert model_table.curve_bands({100: HOT}) == [0, 3, 5, 7, 12, 15]


def test_curve_bands_are_the_union_in_either_order():
    union = [0, 2, 3, 4, 5, 7, 11, 12, 15]
    assert model_table.curve_bands({0: COLD, 100: HOT}) == union
    assert model_table.curve_bands({100: HOT, 0: COLD}) == union


def test_curve_bands_add_the_band_move_above_the_fallback_pick():
    # EVEN puts band 2 exactly on the N = 8 target, so the pick is 2 and the move lands on 3
    assert model_table.curve_bands({25: EVEN}, ratios=[8], ends=(), fallback=None) == [2]
    assert model_table.curve_bands({25: EVEN}, ratios=[8], ends=()) == [2, 3]
    assert model_table.curve_bands({0: EVEN}, ratios=[8], ends=()) == [2]


def test_curve_bands_at_the_ends_of_the_range():
    assert model_table.curve_bands({25: [5e9 + 1e8 * band for band in range(16)]}, ratios=[8], ends=(),
                                   fallback=None) == [0]
    assert model_table.curve_bands({25: [1e9 + 1e7 * band for band in range(16)]}, ratios=[16], ends=()) == [15]


@pytest.mark.parametrize("centre", [
    {},
    {25: COLD[:15]},
    {25: COLD[:8] + [COLD[9]] + [COLD[8]] + COLD[10:]},
    {25: COLD[:15] + [math.nan]},
    {25: ["1.5 GHz"] * 16},
])
def test_curve_bands_reject_a_bad_band_table(centre):
    with pytest.raises(MeasureError):
        model_table.curve_bands(centre)


# ---------------------------------------------------------------- small figures

def test_count_difference_is_over_64_reference_cycles_of_vco_by_2():
    assert model_table.count_difference(2.0e9, 2.5e9) == 64
    assert model_table.count_difference(3.0e9, 3.0e9 + 1e9 / 128 * 7.4) == 7


def test_latency_is_the_median_from_the_latest_cause():
    source = np.array([1.0, 2.0, 3.0, 4.0])
    target = np.array([0.5, 1.2, 2.3, 3.2])
    assert measure.latency(source, target, 0.0) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        measure.latency(source, target[:2], 0.0)


def test_preset_tau_of_a_single_exponential():
    time = np.arange(0.0, 13e-9, 1e-12)
    start, final, tau = 0.351, 0.289, 1.3e-9
    wave = np.where(time < 1e-9, start, final + (start - final) * np.exp(-(time - 1e-9) / tau))
    slow = np.where(time < 1e-9, start, final + (start - final) * np.exp(-(time - 1e-9) / (tau / 2)))
    assert model_table.preset_tau(time, [slow, wave], start, final, 1e-9) == pytest.approx(tau, rel=2e-3)


def test_preset_tau_rejects_an_unsettled_plate():
    time = np.arange(0.0, 13e-9, 1e-12)
    wave = np.where(time < 1e-9, 0.351, 0.289 + 0.062 * np.exp(-(time - 1e-9) / 5e-9))
    with pytest.raises(MeasureError):
        model_table.preset_tau(time, [wave], 0.351, 0.289, 1e-9)


def test_curve_settings_never_step_band_and_vctrl_together():
    levels = {"v_low": 0.29, "v_c": 0.35, "v_high": 0.41}
    curve = model_table.curve_settings([2, 3, 5], levels)
    assert [(band, key) for band, key, _ in curve] == [(2, "f_low"), (2, "f_high"), (3, "f_high"), (3, "f_low"),
                                                       (5, "f_low"), (5, "f_high")]
    for (band, _, vctrl), (next_band, _, next_vctrl) in zip(curve, curve[1:]):
        assert band == next_band or vctrl == next_vctrl


def test_centre_settings_take_every_band_at_v_c_and_the_ends_across_it():
    levels = {"v_low": 0.29, "v_c": 0.35, "v_high": 0.41}
    centre = model_table.centre_settings(levels)
    assert [(band, key) for band, key, _ in centre if band in (0, 15)] == [
        (0, "f_low"), (0, "f_c"), (0, "f_high"), (15, "f_low"), (15, "f_c"), (15, "f_high")]
    assert [band for band, key, _ in centre if key == "f_c"] == list(range(16))
    assert [vctrl for band, _, vctrl in centre if 0 < band < 15] == [0.35] * 14


# ---------------------------------------------------------------- table

CURVE_BANDS = [0, 2, 3, 15]


def figures():
    temperatures = {}
    for shift, temp in enumerate((0, 25, 100)):
        scale = 1.0 + 0.01 * (1 - shift)
        temperatures[temp] = {
            "v_low": 0.289 - 0.003 * shift, "v_c": 0.351 - 0.003 * shift, "v_high": 0.412 - 0.003 * shift,
            "pump_step_a": 6.0e-7 + 1e-8 * shift, "vctrl_min_v": 0.09, "vctrl_max_v": 0.67,
            "pump_mismatch": 0.004 - 0.002 * shift,
            "f_c": {band: scale * (1.47e9 + 0.23e9 * band) for band in range(16)},
            "f_low": {band: scale * (1.13e9 + 0.23e9 * band) for band in CURVE_BANDS},
            "f_high": {band: scale * (1.83e9 + 0.22e9 * band) for band in CURVE_BANDS},
        }
    restart = {0: {2: 268e-12, 12: 141e-12}, 25: {2: 273e-12, 5: 201e-12, 12: 145e-12}, 100: {3: 280e-12, 13: 150e-12}}
    timing = {"restart_s": restart, "div2_latency_s": 24.5e-12, "div_prog_latency_s": 53.1e-12,
              "pfd_reset_s": 46.6e-12, "ref_buf_delay_s": 33.5e-12, "preset_tau_s": 1.44e-9,
              "window_clock_to_out_s": 47.6e-12, "window_setup_s": 6.3e-12, "window_hold_s": 17.2e-12}
    return temperatures, timing


def parse(text):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        assert len(fields) == 3 or (len(fields) > 3 and fields[3].startswith("#")), f"line {number}: {line}"
        key, index, value = fields[:3]
        assert index.isdigit(), f"line {number}: {line}"
        assert (key, int(index)) not in values, f"line {number} repeats {key} {index}"
        values[key, int(index)] = float(value)
    return values


def test_the_table_reads_back_with_every_key():
    temperatures, timing = figures()
    text = model_table.write_table("tt", 812.4, temperatures, timing, ["a note"])
    lines = text.splitlines()
    assert lines[0].startswith("# ---") and lines[2].startswith("# ---")
    assert lines[1] == "# model_table.txt: real-number core at corner tt"
    assert "benches/model_table.py at corner tt (schematic), 812 s of CPU" in lines[3]
    assert "# a note" in lines

    values = parse(text)
    assert [values["temperature", index] for index in range(3)] == [0, 25, 100]
    expected = {("temperature", index) for index in range(3)} | {(key, 0) for key in model_table.TIMING[1:]}
    expected |= {(f"restart_s@{temp}", band) for temp, bands in timing["restart_s"].items() for band in bands}
    for temp, found in temperatures.items():
        for key in ("v_low", "v_c", "v_high", "preset_step_v", "pump_step_a", "vctrl_min_v", "vctrl_max_v",
                    "pump_mismatch"):
            expected.add((f"{key}@{temp}", 0))
        expected |= {(f"f_c@{temp}", band) for band in range(16)}
        expected |= {(f"{key}@{temp}", band) for key in ("f_low", "f_high") for band in CURVE_BANDS}
        assert values[f"preset_step_v@{temp}", 0] == pytest.approx((found["v_high"] - found["v_low"]) / 32, rel=1e-6)
        assert values[f"v_c@{temp}", 0] == pytest.approx(found["v_c"], rel=1e-6)
        assert values[f"pump_mismatch@{temp}", 0] == pytest.approx(found["pump_mismatch"], rel=1e-6)
        assert values[f"f_c@{temp}", 7] == pytest.approx(found["f_c"][7], rel=1e-6)
        assert values[f"f_high@{temp}", 3] == pytest.approx(found["f_high"][3], rel=1e-6)
    assert set(values) == expected
    assert values["restart_s@25", 5] == pytest.approx(201e-12, rel=1e-6, abs=0)
    assert values["restart_s@100", 13] == pytest.approx(150e-12, rel=1e-6, abs=0)


def broken(change):
    temperatures, timing = figures()
    change(temperatures, timing)
    return temperatures, timing


@pytest.mark.parametrize("change", [
    lambda temperatures, timing: temperatures.pop(100),
    lambda temperatures, timing: temperatures[25].pop("pump_step_a"),
    lambda temperatures, timing: temperatures[0].pop("pump_mismatch"),
    lambda temperatures, timing: temperatures[0]["f_c"].pop(3),
    lambda temperatures, timing: temperatures[100]["f_low"].pop(15),
    lambda temperatures, timing: temperatures[25]["f_high"].update({4: 3.0e9}),
    lambda temperatures, timing: timing.pop("preset_tau_s"),
    lambda temperatures, timing: timing.update(pfd_reset_s=math.nan),
    lambda temperatures, timing: timing["restart_s"].pop(100),
    lambda temperatures, timing: timing["restart_s"].update({0: {}}),
    lambda temperatures, timing: timing["restart_s"][25].update({5: math.nan}),
    lambda temperatures, timing: timing.update(restart_s=273e-12),
    lambda temperatures, timing: temperatures[25].update(v_c="0.35 V"),
    lambda temperatures, timing: temperatures[25].update(v_c=0.42),
    lambda temperatures, timing: temperatures[0]["f_c"].update({5: 1.0e9}),
    lambda temperatures, timing: [found.update(f_low={}, f_high={}) for found in temperatures.values()],
])
def test_a_missing_or_wrong_figure_raises(change):
    temperatures, timing = broken(change)
    with pytest.raises(MeasureError):
        model_table.write_table("tt", 1.0, temperatures, timing)


def test_the_writer_leaves_its_inputs_alone():
    temperatures, timing = figures()
    before = copy.deepcopy((temperatures, timing))
    model_table.write_table("tt", 1.0, temperatures, timing)
    assert (temperatures, timing) == before


def test_each_ratio_takes_the_search_s_band_at_each_temperature():
    # f_c rising 230 MHz a band from 1.47 GHz: 2.0 GHz (N = 8) is band 2 at 25 C
    temperatures, _ = figures()
    chosen = model_table.ratio_bands(temperatures)
    assert sorted(chosen) == [0, 25, 100]
    assert all(sorted(bands) == [8, 10, 12, 16] for bands in chosen.values())
    assert chosen[25][8] < chosen[25][10] < chosen[25][12] < chosen[25][16]
    # 1 % slower at 100 C and 1 % faster at 0 C: never a lower band when hot
    assert all(chosen[100][ratio] >= chosen[0][ratio] for ratio in (8, 10, 12, 16))
