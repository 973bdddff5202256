# ----------------------------------------------------------------------------
# test_phase_step.py: the model on the loop bench's phase step, and its comparison
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import logic
import loop
from wimtoc.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# Made-up figures in the range of the loop bench at tt, not a simulation
CAL = {"band": 2, "trim": 27, "k": -5, "v_low": 0.2887, "v_c": 0.3514, "v_high": 0.4125, "v_preset": 0.3318,
       "f_low": 1.8069e9, "f_vc": 2.1057e9, "f_high": 2.4232e9, "f_preset": 2.0078e9}
FILTER = {0: (5.24e3, 20.0e-12, 0.40e-12), 1: (5.85e3, 20.0e-12, 0.40e-12), 2: (6.41e3, 20.0e-12, 0.40e-12),
          3: (7.39e3, 20.0e-12, 0.40e-12)}
BLOCKS = {"pump_step_a": 0.59e-6, "pump_mismatch": 0.0, "vctrl_min_v": 0.09, "vctrl_max_v": 0.67, "filter": FILTER,
          "pfd_reset_s": 46.9e-12, "ref_buf_delay_s": 33.5e-12, "preset_tau_s": 1.44e-9}
TIMING = {"restart_s": 287e-12, "div2_latency_s": 24.6e-12, "div_prog_latency_s": 53.1e-12}


# ---------------------------------------------------------------- comparison

def test_identical_curves_differ_by_nothing():
    errors = np.array([-190.0, -120.0, -60.0, -20.0, -5.0]) * 1e-12
    assert loop.model_error_pct(errors, errors) == 0.0


def test_the_largest_difference_counts_against_the_run_peak():
    run = np.array([-200.0, -100.0, -50.0, -10.0]) * 1e-12
    model = np.array([-200.0, -130.0, -45.0, -10.0]) * 1e-12
    assert loop.model_error_pct(run, model) == pytest.approx(15.0)
    # the same difference early or late, of either sign
    assert loop.model_error_pct(run, run + np.array([0, 0, 0, 30e-12])) == pytest.approx(15.0)
    assert loop.model_error_pct(run[::-1], model[::-1]) == pytest.approx(15.0)


def test_the_peak_is_the_run_s_and_not_the_model_s():
    run = np.array([-100.0, -50.0, 0.0]) * 1e-12
    model = np.array([-200.0, -50.0, 0.0]) * 1e-12
    assert loop.model_error_pct(run, model) == pytest.approx(100.0)
    assert loop.model_error_pct(model, run) == pytest.approx(50.0)


def test_a_model_longer_than_the_run_is_cut_to_it():
    run = np.array([-100.0, -50.0, -10.0]) * 1e-12
    model = np.array([-100.0, -50.0, -10.0, 300.0]) * 1e-12
    assert loop.model_error_pct(run, model) == 0.0


@pytest.mark.parametrize("run, model", [
    ([-100e-12, -50e-12, -10e-12], [-100e-12, -50e-12]),
    ([-100e-12], [-100e-12]),
    ([-100e-12, math.nan, -10e-12], [-100e-12, -50e-12, -10e-12]),
    ([-100e-12, -50e-12, -10e-12], [-100e-12, math.inf, -10e-12]),
    ([0.0, 0.0, 0.0], [0.0, 0.0, 0.0]),
])
def test_a_comparison_that_cannot_be_made_fails(run, model):
    with pytest.raises(MeasureError):
        loop.model_error_pct(run, model)


# ---------------------------------------------------------------- release figures

def test_first_pair_is_f1_less_e1():
    reference = np.array([3.0, 7.0, 11.1, 15.1]) * 1e-9
    feedback = np.array([10.9, 14.95]) * 1e-9
    assert loop.first_pair(reference, feedback, 7.0e-9, 9.0e-9) == pytest.approx(-0.2e-9, rel=1e-9, abs=0)
    # a divider edge before E0 is not F1
    assert loop.first_pair(reference, np.array([6.5, 11.3]) * 1e-9, 7.0e-9, 9.0e-9) == pytest.approx(0.2e-9)


def test_first_pair_fails_without_its_edges():
    with pytest.raises(MeasureError):
        loop.first_pair(np.array([3e-9, 7e-9]), np.array([10e-9]), 7e-9, 9e-9)
    with pytest.raises(MeasureError):
        loop.first_pair(np.array([3e-9, 7e-9, 11e-9]), np.array([5e-9]), 7e-9, 9e-9)


def test_the_step_moves_the_first_pair_by_as_much():
    # open at +100 ps the model's pair is -150 ps; the run's is -190 ps: E1 40 ps later
    assert loop.step_for_first_pair(100e-12, -150e-12, -190e-12) == pytest.approx(140e-12)
    assert loop.step_for_first_pair(100e-12, -190e-12, -150e-12) == pytest.approx(60e-12)
    with pytest.raises(MeasureError):
        loop.step_for_first_pair(100e-12, 0.0, -1.0e-9)


def test_errors_after_release_take_their_count_and_refuse_a_gap():
    reference = np.arange(6) * 4e-9
    feedback = reference[2:] + 10e-12
    found = loop.errors_after(reference, feedback, 8e-9, 3)
    assert found == pytest.approx([10e-12] * 3)
    with pytest.raises(MeasureError):
        loop.errors_after(reference, feedback, 8e-9, 5)
    with pytest.raises(MeasureError):
        loop.errors_after(reference, feedback[:-1], 8e-9)


# ---------------------------------------------------------------- table

def test_the_preset_step_puts_the_model_on_the_measured_level():
    step = loop.model_preset_step(CAL)
    assert CAL["v_c"] + CAL["k"] * step == pytest.approx(CAL["v_preset"], abs=1e-12)
    centred = dict(CAL, k=0, v_preset=CAL["v_c"])
    assert loop.model_preset_step(centred) == pytest.approx((CAL["v_high"] - CAL["v_low"]) / 32)


def test_the_model_curve_is_linear_between_the_three_points():
    assert loop.model_curve(CAL, CAL["v_c"]) == pytest.approx(CAL["f_vc"])
    middle = (CAL["v_low"] + CAL["v_c"]) / 2
    assert loop.model_curve(CAL, middle) == pytest.approx((CAL["f_low"] + CAL["f_vc"]) / 2)
    assert loop.model_curve(CAL, 0.60) == pytest.approx(CAL["f_high"])


def test_the_table_reads_back():
    text = loop.model_table_text("tt", 25.0, CAL, dict(BLOCKS, pump_mismatch=0.013), TIMING)
    values = {}
    for line in text.splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            assert len(fields) == 3, line
            values[fields[0], int(fields[1])] = float(fields[2])
    assert values["temperature", 0] == 25
    assert values["f_c@25", 2] == pytest.approx(CAL["f_vc"], rel=1e-6)
    assert values["pump_mismatch@25", 0] == pytest.approx(0.013, rel=1e-6)
    assert values["r1_ohm@25", 3] == pytest.approx(7.39e3, rel=1e-6)
    assert values["restart_s", 0] == pytest.approx(287e-12, rel=1e-6, abs=0)
    assert ("f_c@25", 3) not in values


@pytest.mark.parametrize("change", [
    lambda cal, blocks, timing: blocks.pop("pump_mismatch"),
    lambda cal, blocks, timing: timing.pop("restart_s"),
    lambda cal, blocks, timing: cal.update(f_high=1.9e9),
    lambda cal, blocks, timing: cal.update(v_low=0.36),
])
def test_a_missing_or_wrong_table_figure_fails(change):
    cal, blocks, timing = dict(CAL), dict(BLOCKS), dict(TIMING)
    change(cal, blocks, timing)
    with pytest.raises((KeyError, MeasureError)):
        loop.model_table_text("tt", 25.0, cal, blocks, timing)


def test_the_table_needs_a_whole_temperature():
    with pytest.raises(MeasureError):
        loop.model_table_text("tt", 25.5, CAL, BLOCKS, TIMING)


# ---------------------------------------------------------------- bench output

def test_model_edges_read_every_figure():
    text = "E0 201033.5\nRELEASE 203033.5\nVCTRL_AT_RELEASE 0.331800\nREF 205133.5\nFB 204950.0\n" \
           "RING_HZ 2.007e+09\nREF 209133.5\nFB 209000.25\nEND 209533.5\nsomething else\n"
    found = loop.model_edges(text)
    assert found["reference"] == pytest.approx([205133.5e-12, 209133.5e-12])
    assert found["feedback"] == pytest.approx([204950.0e-12, 209000.25e-12])
    assert found["release"] == pytest.approx(203033.5e-12)
    assert found["ring_hz"] == pytest.approx(2.007e9) and found["vctrl"] == pytest.approx(0.3318)


@pytest.mark.parametrize("text", [
    "E0 1\nRELEASE 2\nVCTRL_AT_RELEASE 0.3\nRING_HZ 2e9\n",
    "E0 1\nRELEASE 2\nRELEASE 3\nVCTRL_AT_RELEASE 0.3\nRING_HZ 2e9\nEND 4\n",
    "E0 1\nRELEASE 2\nVCTRL_AT_RELEASE 0.3\nRING_HZ nan\nEND 4\n",
    "E0 1\nRELEASE 2\nVCTRL_AT_RELEASE volts\nRING_HZ 2e9\nEND 4\n",
])
def test_model_edges_refuse_a_missing_or_garbled_figure(text):
    with pytest.raises(MeasureError):
        loop.model_edges(text)


# ---------------------------------------------------------------- the bench in Icarus

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the phase-step bench")
    folder = tmp_path_factory.mktemp("phase_step")
    _, model = logic.design_sources()
    return folder, logic.compile_bench(folder, "phase_step", model + [ROOT / loop.PHASE_STEP])


def step_run(image, name, blocks=BLOCKS, step=100e-12, closed=False, end=8e-9, ring_scale=1.0, extra=()):
    folder, target = image
    table = folder / f"{name}.txt"
    table.write_text(loop.model_table_text("tt", 25.0, CAL, blocks, TIMING))
    arguments = [f"+table={table}", "+temp_c=25", f"+band={CAL['band']}", f"+trim={CAL['trim']}",
                 f"+preset={CAL['k'] + 16}", "+mod=3", "+rsel=0", f"+ring_scale={ring_scale}",
                 f"+step_ps={step * 1e12}", f"+closed={int(closed)}", f"+end_ns={end * 1e9}", *extra]
    return loop.model_edges(logic.simulate(folder, target, name, arguments))


def test_the_open_ring_runs_at_its_scaled_preset_frequency(image):
    found = step_run(image, "open_scaled", ring_scale=1.01)
    expected = 1.01 * loop.model_curve(CAL, CAL["v_preset"])
    assert found["ring_hz"] == pytest.approx(expected, rel=1e-6)
    assert found["vctrl"] == pytest.approx(CAL["v_preset"], abs=1e-6)


def test_a_later_reference_makes_the_first_pair_earlier_by_as_much(image):
    pairs = []
    for step in (100e-12, 160e-12):
        found = step_run(image, f"open_{step * 1e12:.0f}", step=step)
        pairs.append(loop.first_pair(found["reference"], found["feedback"], found["e0"], found["release"]))
    assert pairs[1] - pairs[0] == pytest.approx(-60e-12, abs=0.01e-12)


def test_the_closed_model_settles_on_the_pump_s_static_offset(image):
    # UP 10 % stronger than DN leaves charge through each reset overlap, so the divider
    # must lead until DN's extra width takes it back: 1.05 t_r = 0.95 (t_r + d), so
    # d = 0.1 t_r / 0.95 = 4.94 ps of lead; DN the stronger, as much of lag
    errors = {}
    for mismatch in (0.1, -0.1):
        found = step_run(image, f"closed_{mismatch:+.1f}", dict(BLOCKS, pump_mismatch=mismatch), closed=True,
                         end=600e-9)
        errors[mismatch] = loop.errors_after(found["reference"], found["feedback"], found["release"])
        assert abs(errors[mismatch][0]) > 50e-12
    lead = 0.1 * 46.9e-12 / 0.95
    assert np.mean(errors[0.1][-16:]) == pytest.approx(-lead, abs=0.3e-12)
    assert np.mean(errors[-0.1][-16:]) == pytest.approx(lead, abs=0.3e-12)


def test_the_bench_refuses_a_missing_setting(image):
    folder, target = image
    done = subprocess.run(["vvp", "-n", str(target), "+temp_c=25"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "no +ring_scale given" in done.stdout + done.stderr


# ---------------------------------------------------------------- held start, as the transistor run

HELD = {"vctrl": 0.3400, "c1top": 0.3300}


def held_run(image, name, first_edge, closed=False, end=2e-9, ring_scale=1.0, plates=HELD):
    folder, target = image
    table = folder / f"{name}.txt"
    table.write_text(loop.model_table_text("tt", 25.0, CAL, BLOCKS, TIMING))
    arguments = [f"+table={table}", "+temp_c=25", f"+band={CAL['band']}", f"+trim={CAL['trim']}",
                 f"+preset={CAL['k'] + 16}", "+mod=3", "+rsel=0", f"+ring_scale={ring_scale}", "+step_ps=0",
                 f"+closed={int(closed)}", f"+end_ns={end * 1e9}", f"+held_vctrl={plates['vctrl']}",
                 f"+held_c1top={plates['c1top']}", f"+ring_on_ns={loop.RING_ON * 1e9}",
                 f"+release_ns={loop.RELEASE * 1e9}", f"+first_edge_ns={first_edge * 1e9}"]
    return loop.model_edges(logic.simulate(folder, target, name, arguments))


def test_held_plates_relax_through_r1_until_release(image):
    # Charge C1 c1top + C2 vctrl is kept and the difference decays with R1 C1 C2 / (C1 + C2)
    r1, c1, c2 = FILTER[0]
    tau = r1 * c1 * c2 / (c1 + c2)
    charge = c1 * HELD["c1top"] + c2 * HELD["vctrl"]
    left = (HELD["vctrl"] - HELD["c1top"]) * math.exp(-(loop.RELEASE - 1e-12) / tau)
    found = held_run(image, "held_relax", loop.RELEASE + 1e-9)
    assert found["vctrl"] == pytest.approx((charge + c1 * left) / (c1 + c2), abs=2e-5)
    # the plates the other way round: the mean follows C1's plate, the rest of the
    # difference sits on the other side of it
    swapped = held_run(image, "held_relax_swapped", loop.RELEASE + 1e-9,
                       plates={"vctrl": HELD["c1top"], "c1top": HELD["vctrl"]})
    charge = c1 * HELD["vctrl"] + c2 * HELD["c1top"]
    assert swapped["vctrl"] == pytest.approx((charge - c1 * left) / (c1 + c2), abs=2e-5)


def test_a_held_run_starts_its_ring_and_dividers_on_time(image):
    found = held_run(image, "held_times", loop.RELEASE + 1e-9, end=6e-9)
    assert found["e0"] == pytest.approx(loop.RELEASE - loop.RING_ON, abs=1e-15)
    assert found["release"] == pytest.approx(loop.RELEASE, abs=1e-15)
    assert found["feedback"].size >= 1 and found["feedback"][0] > loop.RELEASE


def test_a_later_first_edge_makes_the_held_first_error_smaller_by_as_much(image):
    errors = []
    for first in (loop.RELEASE + 3.90e-9, loop.RELEASE + 3.97e-9):
        found = held_run(image, f"held_{first * 1e12:.0f}", first, end=first - loop.RELEASE + 6e-9)
        errors.append(loop.errors_after(found["reference"], found["feedback"], found["release"], 1)[0])
    assert errors[1] - errors[0] == pytest.approx(-70e-12, abs=0.01e-12)


def test_a_held_run_without_its_settings_fails(image):
    folder, target = image
    table = folder / "held_missing.txt"
    table.write_text(loop.model_table_text("tt", 25.0, CAL, BLOCKS, TIMING))
    arguments = [f"+table={table}", "+temp_c=25", f"+band={CAL['band']}", f"+trim={CAL['trim']}",
                 f"+preset={CAL['k'] + 16}", "+mod=3", "+rsel=0", "+ring_scale=1", "+step_ps=0", "+closed=0",
                 "+end_ns=2", "+held_vctrl=0.34", "+held_c1top=0.33", "+release_ns=7", "+first_edge_ns=8"]
    done = subprocess.run(["vvp", "-n", str(target), *arguments], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "a held run needs" in done.stdout + done.stderr


def test_the_model_on_its_own_held_run_differs_by_almost_nothing(image, tmp_path):
    # A "transistor run" made by the model itself: the comparison must find it again,
    # first edge, ring and all, and its figure must be near zero
    first = loop.RELEASE + 3.93e-9
    end = first - loop.RELEASE + 10 / loop.F_REF
    made = held_run(image, "held_made", first, closed=True, end=end, ring_scale=1.004)
    reference = made["reference"][made["reference"] < made["release"] + 10 / loop.F_REF]
    probe = held_run(image, "held_made_probe", first, ring_scale=1.004)
    corner = SimpleNamespace(folder=tmp_path, temp=25.0, name="tt")
    found = loop.model_held_comparison(corner, CAL, 8, BLOCKS, TIMING, HELD, probe["ring_hz"], first + 20e-12,
                                       reference, made["feedback"])
    assert found["model_held_ring_scale"] == pytest.approx(1.004, rel=2e-4)
    assert found["model_held_first_edge_ps"] == pytest.approx(-20.0, abs=0.5)
    assert found["model_held_error_pct"] < 1.0
