# ----------------------------------------------------------------------------
# test_ring_noise.py: known answers for the ring's kick, bias-point and bias decks
# ----------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from wimtoc import circuit, ring_noise, spread
from wimtoc.measure import MeasureError

CASES  = Path(__file__).parent / "cases"
PERIOD = 250e-12
R      = ring_noise.TRANSRESISTANCE
# the case files' stage devices of node r_j: (W, F) in A^2/Hz
HEADER, FOOT = (4e-23, 2e-18), (1e-23, 0.0)


def periodic(count, start=1e-9, period=PERIOD, alternation=0.1e-12):
    """Rising edges whose periods alternate by +-alternation, as under the divide-by-2 load."""
    steps = np.array([period + (alternation if n % 2 else -alternation) for n in range(count - 1)])
    return start + np.concatenate(([0.0], np.cumsum(steps)))


def kicked(reference, kicks, shifts, period=PERIOD):
    """The reference edges with each kick's shift added to every edge more than half a
    period after it."""
    edges = reference.copy()
    for (t, _), dt in zip(kicks, shifts):
        edges[reference > t + period / 2] += dt
    return edges


def plan():
    origin = periodic(12)[4]
    return ring_noise.kick_times(origin, PERIOD, 5, 2)


def log_of(nbias, caps=True):
    lines = [f"nbias_op = {nbias}"]
    if caps:
        lines += [f"cap_{node} = 3.0e-14" for node in ring_noise.NODES]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- kicks

def test_kicks_sit_at_their_phases_in_blocks():
    kicks = ring_noise.kick_times(1e-9, PERIOD, 4, 2)
    assert [x for _, x in kicks] == [0.0, 0.25, 0.5, 0.75]
    assert [t for t, _ in kicks] == pytest.approx([1e-9 + (2 * i + i / 4) * PERIOD for i in range(4)], rel=1e-12)


def test_kick_source_carries_the_charge_of_each_kick():
    kicks = ring_noise.kick_times(1e-9, PERIOD, 3, 2)
    line = ring_noise.kick_source("r3", kicks, 0.1e-15)
    assert line.startswith("ikick    0 xring.r3 pwl(")
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line.replace("\n+", " "), re.S)[1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    charge = np.sum((currents[1:] + currents[:-1]) * np.diff(times)) / 2
    assert charge == pytest.approx(3 * 0.1e-15, rel=1e-6)


def test_shifts_read_each_kick_and_cancel_the_alternation():
    kicks = plan()
    reference = periodic(30)
    shifts = [-0.4e-12, 0.1e-12, 0.7e-12, 0.0, -0.2e-12]
    x, dt = ring_noise.kick_shifts(kicked(reference, kicks, shifts), reference, kicks, PERIOD)
    assert dt == pytest.approx(shifts, abs=1e-18)
    assert x == pytest.approx([0.0, 0.2, 0.4, 0.6, 0.8], abs=2e-3)


def test_earlier_edges_from_positive_charge_give_a_positive_isf():
    kicks = plan()
    reference = periodic(30)
    x, dt = ring_noise.kick_shifts(kicked(reference, kicks, [-1e-12, 0, 0, 0, 2e-12]), reference, kicks, PERIOD)
    phases, h = ring_noise.sensitivity(x, dt, PERIOD, 0.1e-15)
    assert h[0] == pytest.approx(2 * math.pi * 1e-12 / (PERIOD * 0.1e-15))
    assert h[-1] == pytest.approx(-2 * h[0])


def test_an_edge_record_too_short_fails():
    kicks = plan()
    reference = periodic(30)
    edges = kicked(reference, kicks, [0.1e-12] * 5)
    with pytest.raises(MeasureError, match="too short"):
        ring_noise.kick_shifts(edges[:-16], reference, kicks, PERIOD)
    with pytest.raises(MeasureError):
        ring_noise.kick_shifts(edges[:1], reference, kicks, PERIOD)


def test_a_lost_edge_fails():
    kicks = plan()
    reference = periodic(30)
    edges = np.delete(kicked(reference, kicks, [0.0] * 5), 8)
    with pytest.raises(MeasureError, match="far from"):
        ring_noise.kick_shifts(edges, reference, kicks, PERIOD)


def test_blocks_too_short_for_the_read_edge_fail():
    reference = periodic(30)
    kicks = ring_noise.kick_times(reference[4], PERIOD, 5, 1)
    with pytest.raises(MeasureError, match="blocks too short"):
        ring_noise.kick_shifts(reference, reference, kicks, PERIOD)


def test_edge_noise_ignores_the_alternation_and_sees_jitter():
    edges = periodic(40)
    assert ring_noise.edge_noise(edges) == pytest.approx(0.0, abs=1e-20)
    noisy = edges + np.random.default_rng(1).normal(0.0, 1e-15, edges.size)
    assert ring_noise.edge_noise(noisy) == pytest.approx(1e-15, rel=0.3)


def test_a_kick_run_from_another_operating_point_fails():
    reference = periodic(30)
    kicks = plan()
    found = {"edges": reference, "period": PERIOD}
    ring_noise.same_start(reference, found, kicks)
    with pytest.raises(MeasureError, match="operating point"):
        ring_noise.same_start(reference + 1e-12, found, kicks)


def test_isf_figures_pick_the_largest_magnitude_in_either_order():
    for h in ([1.0, -3.0, 2.0], [-3.0, 1.0, 2.0]):
        raw, norm = ring_noise.isf_figures([0.0, 0.3, 0.6], h, 2e-15, 0.5)
        assert raw["peak"] == -3.0
        assert norm["peak"] == pytest.approx(-3e-15)
        assert raw["mean"] == pytest.approx(0.0)


# ---------------------------------------------------------------- bias points

@pytest.mark.parametrize("device, stage", [
    ("n.xring.nmh11", 1), ("n.xring.nmp52", 5), ("n.xring.nmn31", 3), ("n.xring.nmf42", 4),
    ("n.xring.nml2", 2), ("n.xring.nmln5", 5), ("n.xring.nmen", 1), ("n.xring.nmep", 1),
    ("n.xring.nmpd1", 0), ("n.xring.nmpn2", 0), ("n.xring.nmnd1", 0), ("n.xring.nmb1", None), ("n.xring.nmbn2", None),
])
def test_ring_devices_fall_to_their_stage(device, stage):
    assert ring_noise.stage_of(device) == stage


@pytest.mark.parametrize("device", ["n.xring.nmh61", "n.xring.nmq11", "n.xring.nmh1", "n.xbias.nmn31", "n.xring"])
def test_a_device_name_matched_to_no_stage_fails(device):
    with pytest.raises(MeasureError):
        ring_noise.stage_of(device)


def test_pinned_densities_become_white_and_flicker_currents():
    names, table = spread.read_raw(CASES / "ring_noise_pin_r1.raw")
    fits, error, rising = ring_noise.pinned_noise(names, table)
    assert sorted(fits) == ["n.xring.nmf12", "n.xring.nmh11"]
    assert fits["n.xring.nmh11"] == pytest.approx(HEADER, rel=1e-6)
    assert fits["n.xring.nmf12"] == pytest.approx(FOOT, rel=1e-6)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert rising == 0.0


def test_a_density_rising_with_offset_is_white_at_the_top():
    names = ["frequency", "onoise_n.xring.nmh11", "onoise_n.xring.nml1", "onoise_spectrum"]
    rows = []
    for f in (1e4, 1e6, 1e8):
        header, load = R * math.sqrt(4e-23 + 2e-18 / f), R * math.sqrt(1e-26 * (f / 1e8) ** 2)
        rows.append([f, header, load, math.hypot(header, load)])
    fits, _, rising = ring_noise.pinned_noise(names, np.array(rows))
    assert fits["n.xring.nml1"] == pytest.approx((1e-26, 0.0), rel=1e-6)
    assert rising == pytest.approx(1e-26 / (4e-23 + 1e-26), rel=1e-6)


def test_a_density_falling_faster_than_flicker_is_flicker_through_the_bottom():
    names = ["frequency", "onoise_n.xring.nmh11", "onoise_n.xring.nmp41", "onoise_spectrum"]
    rows = []
    for f in (1e4, 1e6, 1e8):
        header, steep = R * math.sqrt(4e-23 + 2e-18 / f), R * math.sqrt(8e-29 * (1e4 / f) ** 1.2)
        rows.append([f, header, steep, math.hypot(header, steep)])
    fits, _, rising = ring_noise.pinned_noise(names, np.array(rows))
    assert fits["n.xring.nmp41"] == pytest.approx((0.0, 8e-29 * 1e4), rel=1e-6)
    assert fits["n.xring.nmh11"] == pytest.approx((4e-23, 2e-18), rel=1e-6)
    assert rising == 0.0


def corner_at(folder, vdd=0.665):
    return SimpleNamespace(folder=folder, vdd=vdd)


def copy_cases(folder, nodes):
    for node in nodes:
        shutil.copy(CASES / f"ring_noise_pin_{node}.raw", folder / f"ring_noise_pin_{node}.raw")


def test_a_bias_point_reads_every_node(tmp_path):
    copy_cases(tmp_path, ring_noise.NODES)
    noise, caps = ring_noise.read_pinned(corner_at(tmp_path), "ring_noise_pin", log_of(0.447))
    assert sorted(noise) == list(ring_noise.NODES)
    assert noise["r4"][0]["n.xring.nmh41"] == pytest.approx(HEADER, rel=1e-6)
    assert caps["r2"] == pytest.approx(3e-14)


def test_a_raw_file_missing_a_node_fails(tmp_path):
    copy_cases(tmp_path, ring_noise.NODES[:-1])
    with pytest.raises(MeasureError, match="cannot read"):
        ring_noise.read_pinned(corner_at(tmp_path), "ring_noise_pin", log_of(0.447))


def test_a_log_missing_a_capacitance_fails(tmp_path):
    copy_cases(tmp_path, ring_noise.NODES)
    with pytest.raises(MeasureError, match="capacitance"):
        ring_noise.read_pinned(corner_at(tmp_path), "ring_noise_pin", log_of(0.447, caps=False))


@pytest.mark.parametrize("log", [log_of(0.02), log_of(0.9), "cap_r1 = 3e-14\n", "nbias_op = high\n"])
def test_a_pinned_point_off_the_working_state_fails(tmp_path, log):
    copy_cases(tmp_path, ring_noise.NODES)
    with pytest.raises(MeasureError):
        ring_noise.read_pinned(corner_at(tmp_path), "ring_noise_pin", log)


def grid(phases):
    table = {"n.xring.nmh11": HEADER}
    return [(x, {node: table for node in ring_noise.NODES}) for x in phases]


def test_equal_phases_give_each_node_its_points():
    found = ring_noise.noise_by_node(grid([0.0, 0.25, 0.5, 0.75]))
    assert [x for x, _ in found["r3"]] == [0.0, 0.25, 0.5, 0.75]


@pytest.mark.parametrize("phases", [[0.0, 0.2, 0.5, 0.75], [0.25, 0.5, 0.75, 0.0], [0.0], [0.1, 0.35, 0.6, 0.85]])
def test_a_phase_grid_that_is_not_equal_fails(phases):
    with pytest.raises(MeasureError):
        ring_noise.noise_by_node(grid(phases))


def test_bias_points_sample_the_cycle_from_the_origin():
    time = np.linspace(0.0, 1e-9, 4001)
    waves = {f"xring.{node}": np.sin(2 * math.pi * (time - 0.2e-9) / PERIOD + index) for index, node in enumerate(ring_noise.NODES)}
    points = ring_noise.bias_points({"origin": 0.2e-9, "period": PERIOD, "time": time, "waves": waves}, 4)
    assert [x for x, _ in points] == [0.0, 0.25, 0.5, 0.75]
    assert points[1][1]["r1"] == pytest.approx(1.0, abs=1e-5)
    assert points[2][1]["r2"] == pytest.approx(math.sin(math.pi + 1), abs=1e-5)


# ---------------------------------------------------------------- shared bias

@pytest.mark.parametrize("device, group", [
    ("n.xbias.nmn31", "bias_tc"), ("r.xbias.rsa", "bias_tc"), ("r.xdac.rf", "band_dac"), ("n.xgm.nmga", "vco_gm"),
    ("n.xring.nmpd2", "ring_bias"), ("n.xring.nmnd1", "ring_bias"), ("n.xring.nmh11", None), ("n.xring.nmb2", None),
    ("n.xvcref.nmiprep", None), ("n.xdiv2.x1.nm1", None),
])
def test_shared_devices_fall_to_their_groups(device, group):
    assert ring_noise.group_of(device) == group


@pytest.mark.parametrize("device", ["n.xcp.nm1", "rnitune", "n.xring.nmq1"])
def test_a_device_outside_the_stage_fails(device):
    with pytest.raises(MeasureError):
        ring_noise.group_of(device)


def test_groups_sum_their_devices_currents():
    devices = {"n.xbias.nmn31": 1e-22, "r.xbias.rsa": 2e-22, "n.xdac.nmuf1": 3e-22, "n.xgm.nmga": 4e-22,
               "n.xring.nmpd1": 5e-22, "n.xvcref.nmiprep": 9e-22}
    names = ["frequency"] + [f"onoise_{device}" for device in devices] + ["onoise_spectrum"]
    rows = [[f] + [R * math.sqrt(power) for power in devices.values()] + [R * math.sqrt(sum(devices.values()))] for f in (1e4, 1e5)]
    offsets, groups = ring_noise.group_noise(names, np.array(rows))
    assert offsets.tolist() == [1e4, 1e5]
    assert groups["bias_tc"] == pytest.approx([3e-22, 3e-22])
    assert groups["band_dac"] == pytest.approx([3e-22, 3e-22])
    assert groups["ring_bias"] == pytest.approx([5e-22, 5e-22])


def test_sensitivity_from_two_frequencies_and_two_currents():
    assert ring_noise.tuning_sensitivity(4.02e9, 3.98e9, 2e-6, -2e-6) == pytest.approx(1e13)
    assert ring_noise.tuning_sensitivity(3.98e9, 4.02e9, 2e-6, -2e-6) == pytest.approx(-1e13)
    assert ring_noise.tuning_sensitivity(4.02e9, 3.98e9, -2e-6, 2e-6) == pytest.approx(-1e13)


@pytest.mark.parametrize("args", [(4e9, 4e9, 1e-6, 1e-6), (4e9, -4e9, 1e-6, -1e-6), (4e9, math.nan, 1e-6, -1e-6)])
def test_a_sensitivity_without_two_currents_fails(args):
    with pytest.raises(MeasureError):
        ring_noise.tuning_sensitivity(*args)


def test_bias_sources_turn_current_into_phase_noise():
    offsets = np.array([1e4, 1e6])
    noise = {"itune": {"bias_tc": np.array([4e-22, 1e-22]), "ring_bias": np.array([1e-22, 1e-22])},
             "vnr": {"ring_bias": np.array([2e-22, 2e-22])}}
    sources = {source["name"]: source for source in ring_noise.bias_sources(offsets, noise, {"itune": 1e16, "vnr": -3e16})}
    assert sorted(sources) == ["bias_tc", "ring_bias"]
    assert sources["bias_tc"]["kind"] == "vco_phase" and sources["bias_tc"]["group"] == "bias"
    assert sources["bias_tc"]["psd"] == pytest.approx(1e32 * np.array([4e-22, 1e-22]) / offsets ** 2)
    assert sources["ring_bias"]["psd"] == pytest.approx((1e32 * 1e-22 + 9e32 * 2e-22) / offsets ** 2)


def test_the_correlation_bound_sees_a_device_on_both_nets():
    gains = {"itune": 1e16, "vnr": -1e16}
    apart = {"itune": {"a": 1e-22}, "vnr": {"b": 1e-22}}
    both = {"itune": {"a": 1e-22}, "vnr": {"a": 1e-22}}
    assert ring_noise.correlation_bound(apart, gains) == 0.0
    assert ring_noise.correlation_bound(both, gains) == pytest.approx(1.0)


def test_window_frequency_needs_its_periods():
    edges = ring_noise.START + np.arange(12) * PERIOD
    assert ring_noise.window_frequency(edges) == pytest.approx(1 / PERIOD)
    with pytest.raises(MeasureError):
        ring_noise.window_frequency(edges[:5])


# ---------------------------------------------------------------- decks

def test_nodesets_hold_every_net_but_the_pinned_and_internal_ones():
    names = ["v(vdd)", "v(xring.r1)", "v(xring.h1)", "v(n.xbias.nme1#t)", "i(vdd)"]
    text = ring_noise.nodesets(names, np.array([[0.665, 0.3, 0.6, 0.1, 1e-3]]), leave=["xring.r1"])
    assert text == ".nodeset v(vdd)=0.665 v(xring.h1)=0.6\n"
    with pytest.raises(MeasureError):
        ring_noise.nodesets(names, np.zeros((2, 5)))


def test_tracking_puts_the_gate_filter_in():
    text = ring_noise.tracking(ring_noise.stage(12, -3, 3))
    assert re.search(r"^xdac\s+band0 band1 band2 band3 vco_en vdd nbias itune vdd 0 band_dac$", text, re.M)
    with pytest.raises(MeasureError):
        ring_noise.tracking("xdac band0 band1 band2 band3 vco_en track nbias itune vdd 0 band_dac")


def test_the_stage_holds_the_preset_and_finds_its_operating_point_by_source_stepping():
    text = ring_noise.stage(12, -3, 3)
    assert text.startswith(".options noopiter gminsteps=-1")
    assert circuit.bits("preset", circuit.preset_code(-3), 6) in text
    assert circuit.bits("band", 12, 4) in text


def test_pinned_deck_pins_every_node_and_writes_a_raw_each(tmp_path, monkeypatch):
    corner = SimpleNamespace(header=Path("h.spice"), netlist=Path("n.spice"), vdd=0.665, folder=tmp_path)
    decks = []
    monkeypatch.setattr(ring_noise.run, "ngspice", lambda corner, name, text, stop=None: (decks.append(text), ("log", 0.0))[1])
    assert ring_noise.pinned_job(corner, ring_noise.stage(12, -3, 3), "pin", {node: 0.1 for node in ring_noise.NODES})() == "log"
    deck, = decks
    assert ".control\noptran 0 0 1 0 0 0\nalter ven" in deck
    for index, node in enumerate(ring_noise.NODES):
        assert f"vp{node} xring.{node} 0 dc 0.100000" in deck
        assert f"setplot noise{2 * index + 1}\nwrite pin_{node}.raw" in deck
    assert ".options sparse" in deck and "alter ven dc=0.665" in deck
    with pytest.raises(MeasureError):
        ring_noise.pinned_job(corner, "", "pin", {"r1": 0.1})


# ---------------------------------------------------------------- ring power over the cycle

def cycle_waves(current, vdd=0.7, period=PERIOD):
    """A cycle record: r1 a sine crossing vdd/2 rising at START + period / 4, the other
    signals flat, nbias at its working level and i(vring) the given constant."""
    time = np.linspace(0.0, ring_noise.START + 3 * period, 4001)
    r1 = vdd / 2 + vdd / 2 * np.sin(2 * math.pi * (time - ring_noise.START - period / 4) / period)
    flat = np.full_like(time, 0.3)
    waves = [r1] + [flat] * 4 + [flat, flat, flat, np.full_like(time, 0.45), np.full_like(time, current)]
    return time, waves


def test_ring_power_is_the_supply_current_over_the_cycle():
    time, waves = cycle_waves(-1.2e-3)
    found = ring_noise.cycle(time, waves, 0.7, 1 / PERIOD)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-3, abs=0)
    assert found["ring_power_w"] == pytest.approx(0.84e-3, rel=1e-6, abs=0)      # 0.7 V x 1.2 mA, not twice
    time, waves = cycle_waves(-2.4e-3)
    assert ring_noise.cycle(time, waves, 0.7, 1 / PERIOD)["ring_power_w"] == pytest.approx(1.68e-3, rel=1e-6, abs=0)


def test_a_supply_that_takes_current_fails():
    time, waves = cycle_waves(+1.2e-3)          # sign swapped: the ring would feed the supply
    with pytest.raises(MeasureError):
        ring_noise.cycle(time, waves, 0.7, 1 / PERIOD)


def test_a_cycle_record_without_the_supply_current_fails():
    time, waves = cycle_waves(-1.2e-3)
    with pytest.raises(MeasureError):
        ring_noise.cycle(time, waves[:-1], 0.7, 1 / PERIOD)


# ---------------------------------------------------------------- a pure sine ISF

def test_a_sine_isf_is_recovered_in_sign_and_size():
    """Kicks of 0.1 fC whose shifts follow h0 sin(2 pi x) give back h0 sin(2 pi x)."""
    h0, charge = 2e15, 0.1e-15
    reference = periodic(60)
    kicks = ring_noise.kick_times(reference[4], PERIOD, 20, 2)
    shifts = [-h0 * math.sin(2 * math.pi * x) * PERIOD * charge / (2 * math.pi) for _, x in kicks]
    x, dt = ring_noise.kick_shifts(kicked(reference, kicks, shifts), reference, kicks, PERIOD)
    phases, h = ring_noise.sensitivity(x, dt, PERIOD, charge)
    # the landing phases carry the divide-by-2 alternation of 0.1 ps, some 4e-4 of a period
    assert h == pytest.approx(h0 * np.sin(2 * math.pi * phases), rel=0, abs=5e-3 * h0)
    assert h[np.argmin(abs(phases - 0.25))] == pytest.approx(h0, rel=0.02, abs=0)      # not -h0, not 2 h0


def test_an_isf_from_no_shifts_fails():
    with pytest.raises(MeasureError):
        ring_noise.sensitivity([], [], PERIOD, 0.1e-15)
    with pytest.raises(MeasureError):
        ring_noise.sensitivity([0.0, 0.5], [1e-13, 2e-13], PERIOD, 0.0)
