# ----------------------------------------------------------------------------
# test_loop_bench.py: preset choice and the two-run form's checks
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

import loop
from wimtoc import measure, run

PERIOD = 4e-9
CAL = {"v_c": 0.38, "v_low": 0.32, "v_high": 0.44, "f_vc": 2.0e9, "f_low": 1.7e9, "f_high": 2.24e9, "v_preset": 0.41,
       "f_preset": 2.13e9}


# ---------------------------------------------------------------- nearest preset

@pytest.mark.parametrize("vctrl, k", [(0.38, 0), (0.38 + 3 * 0.00375, 3), (0.38 - 5 * 0.00375, -5), (0.3813, 0), (0.3820, 1)])
def test_nearest_preset_steps_a_32nd_of_the_trim_span(vctrl, k):
    assert loop.nearest_preset(vctrl, CAL) == k


@pytest.mark.parametrize("vctrl, k", [(0.60, 16), (0.10, -16)])
def test_nearest_preset_clamps(vctrl, k):
    assert loop.nearest_preset(vctrl, CAL) == k


def test_nearest_preset_needs_rising_levels():
    with pytest.raises(measure.MeasureError):
        loop.nearest_preset(0.38, CAL | {"v_low": 0.44, "v_high": 0.32})


# ---------------------------------------------------------------- count

def edges(count, offset=5e-12, start=40e-9, period=PERIOD):
    return start + period * np.arange(count) + offset


def test_count_after_release_reads_each_divider_edge():
    reference = edges(14, 0.0)
    assert loop.count_after(reference, edges(14), 40e-9, 10) == 10
    assert loop.count_after(reference, edges(14, -30e-12), 40e-9, 10) == 10


def test_count_after_release_sees_a_slip_and_a_missing_edge():
    reference = edges(14, 0.0)
    extra = np.sort(np.append(edges(14), 40e-9 + 4.5 * PERIOD))
    assert loop.count_after(reference, extra, 40e-9, 10) == 11
    missing = np.delete(edges(14), 6)
    assert loop.count_after(reference, missing, 40e-9, 10) == 9


def test_count_after_release_needs_the_cycles():
    with pytest.raises(measure.MeasureError):
        loop.count_after(edges(8, 0.0), edges(8), 40e-9, 10)


# ---------------------------------------------------------------- correction

def vctrl_run(rise, cycles=10):
    """Reference edges and a vctrl that rises by rise over cycles periods, with a pump
    pulse of 30 mV just after each reference edge."""
    reference = edges(cycles + 2, 0.0)
    time = np.linspace(39e-9, reference[-1] + 1e-9, 20000)
    vctrl = 0.40 + rise * np.clip((time - 40e-9) / (cycles * PERIOD), 0, 1)
    since = (time - 40e-9) % PERIOD
    vctrl = vctrl + 0.03 * ((since > 0) & (since < 50e-12) & (time > 40e-9))
    return reference, time, vctrl


@pytest.mark.parametrize("rise", [0.004, -0.002])
def test_vctrl_move_reads_between_pump_pulses(rise):
    reference, time, vctrl = vctrl_run(rise)
    assert loop.vctrl_move(reference, time, vctrl, 40e-9, 10) == pytest.approx(rise, rel=0.01)


def test_vctrl_move_needs_the_cycles():
    reference, time, vctrl = vctrl_run(0.001)
    with pytest.raises(measure.MeasureError):
        loop.vctrl_move(reference[:6], time, vctrl, 40e-9, 10)


# ---------------------------------------------------------------- behavioural top

def test_behavioural_top_fits_the_three_calibration_points(tmp_path):
    levels, fitted = loop.behavioural_top(CAL, 8, tmp_path)
    text = (tmp_path / "wimtoc_analog_behavioural.spice").read_text()
    values = dict(re.findall(r"(\w+)=(\S+)", re.search(r"vco_model (.*)$", text, re.M)[1]))
    fc, kv, kq, vc = (float(values[key]) for key in ("fc", "kv", "kq", "vc"))

    def model(v):
        return fc + kv * (v - vc) + kq * (v - vc) ** 2

    for v, f in ((CAL["v_low"], CAL["f_low"]), (CAL["v_c"], CAL["f_vc"]), (CAL["v_high"], CAL["f_high"])):
        assert model(v) == pytest.approx(f, rel=1e-5)
    assert fitted == pytest.approx(model(CAL["v_preset"]), rel=1e-6)
    assert re.search(r"div_prog_model m=4\s*$", text, re.M) and "div2_tspc_model" in text
    assert re.search(r"^xcp .* cp\s*$", text, re.M)
    assert levels[-1] == str(tmp_path / "wimtoc_analog_behavioural.spice")


# ---------------------------------------------------------------- start of a run

def test_initial_error_reads_the_first_edge_after_release():
    reference = edges(14, 0.0, start=loop.RELEASE - 2 * PERIOD + 1e-9)
    feedback = reference + np.where(reference > loop.RELEASE, 7e-12, -300e-12)
    assert loop.initial_error(reference, feedback, 20e-12) == pytest.approx(7e-12, abs=1e-15)
    assert loop.initial_error(reference, reference - 12e-12, 20e-12) == pytest.approx(-12e-12, abs=1e-15)


@pytest.mark.parametrize("offset", [30e-12, -30e-12])
def test_initial_error_fails_a_run_not_started_in_lock(offset):
    reference = edges(14, 0.0, start=loop.RELEASE + 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.initial_error(reference, reference + offset, 20e-12)
    assert loop.initial_error(reference, reference + offset) == pytest.approx(offset, abs=1e-15)


def test_initial_error_needs_a_divider_edge_at_release():
    reference = edges(14, 0.0, start=loop.RELEASE + 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.initial_error(reference, reference[5:] + 5e-12)


def held(left):
    time = np.linspace(loop.RELEASE - 3e-9, loop.RELEASE + 1e-9, 2001)
    return time, np.where(time < loop.RELEASE, CAL["v_preset"] + left, 0.2)


@pytest.mark.parametrize("left", [1.5e-3, -0.7e-3])
def test_preset_left_reads_the_last_nanosecond(left):
    assert loop.preset_left(*held(left), CAL) == pytest.approx(left, abs=1e-9)


@pytest.mark.parametrize("left", [3e-3, -3e-3])
def test_preset_left_fails_a_short_preset(left):
    with pytest.raises(measure.MeasureError):
        loop.preset_left(*held(left), CAL)


def test_preset_left_needs_samples_before_release():
    time = np.linspace(loop.RELEASE, loop.RELEASE + 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        loop.preset_left(time, np.full(time.size, CAL["v_preset"]), CAL)


# ---------------------------------------------------------------- settling step

def stalling(monkeypatch, tmp_path, stalls):
    """settle() with runs that stall ("Timestep too small") at each step in stalls."""
    steps = []

    def run(corner, name, cal, ratio, delay, closed, stop, levels, step):
        steps.append((name, step))
        if step in stalls:
            (tmp_path / f"{name}.log").write_text("Timestep too small")
            raise measure.MeasureError(f"ngspice failed on {name}: Timestep too small")
        return edges(12, 30e-12, start=1e-9), edges(12, 0.0, start=loop.RELEASE - 2e-9), np.zeros(2), np.zeros(2), 10.0

    monkeypatch.setattr(loop, "loop_run", run)
    corner = type("Corner", (), {"folder": tmp_path})()
    return steps, lambda: loop.settle(corner, CAL, 8, (), 1e-7, 3e-12)


def test_settle_keeps_the_longer_step(monkeypatch, tmp_path):
    steps, settle = stalling(monkeypatch, tmp_path, ())
    assert settle()[-1] == 3e-12
    assert steps == [("settle_open", 3e-12), ("settle", 3e-12)]


def test_settle_reruns_a_stall_at_the_transistor_step(monkeypatch, tmp_path):
    steps, settle = stalling(monkeypatch, tmp_path, (3e-12,))
    assert settle()[-1] == loop.STEP
    assert steps == [("settle_open", 3e-12), ("settle_open", loop.STEP), ("settle", loop.STEP)]
    assert (tmp_path / "settle_open_stalled.log").exists()


def test_settle_fails_a_stall_at_the_transistor_step(monkeypatch, tmp_path):
    _, settle = stalling(monkeypatch, tmp_path, (3e-12, loop.STEP))
    with pytest.raises(measure.MeasureError):
        settle()


# ---------------------------------------------------------------- transistor run length

@pytest.mark.parametrize("delay", [0.3e-9, 2.1e-9, 3.95e-9])
def test_transistor_stop_holds_the_cycles_after_release(delay):
    stop = loop.transistor_stop(delay)
    reference = delay + PERIOD * np.arange(40)
    after = reference[(reference >= loop.RELEASE) & (reference <= stop)]
    assert after.size == loop.TRANSISTOR_CYCLES + 1
    assert stop - after[-1] == pytest.approx(PERIOD / 4)


# ---------------------------------------------------------------- sign of the correction

@pytest.mark.parametrize("offset", [10e-12, -25e-12])
def test_mean_error_reads_the_cycles_after_release(offset):
    reference = edges(16, 0.0, start=loop.RELEASE - 2 * PERIOD + 1e-9)
    feedback = reference + np.where(reference > loop.RELEASE, offset, 400e-12)
    feedback[-3:] += 300e-12
    assert loop.mean_error(reference, feedback, loop.RELEASE, 10) == pytest.approx(offset, abs=1e-15)


def test_mean_error_weighs_each_cycle():
    reference = edges(14, 0.0, start=loop.RELEASE + 1e-9)
    feedback = reference + 1e-12 * np.arange(14)
    assert loop.mean_error(reference, feedback, loop.RELEASE, 10) == pytest.approx(4.5e-12, abs=1e-15)


def test_mean_error_needs_every_cycle():
    reference = edges(14, 0.0, start=loop.RELEASE + 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.mean_error(reference, np.delete(reference, 4) + 5e-12, loop.RELEASE, 10)
    with pytest.raises(measure.MeasureError):
        loop.mean_error(reference[:8], reference[:8] + 5e-12, loop.RELEASE, 10)


# ---------------------------------------------------------------- operating point or stall

OP_FAILED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Error: Transient op failed, timestep too small
Error: The operating point could not be simulated successfully.
"""

STALLED = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
doAnalyses: TRAN:  Timestep too small; time = 2.38659e-08, timestep = 3.75e-24: cause unrecorded.
"""


def test_a_failed_operating_point_is_told_from_a_later_stall():
    assert run.NO_OPERATING_POINT.search(OP_FAILED)
    assert not run.NO_OPERATING_POINT.search(STALLED)
    assert not run.NO_OPERATING_POINT.search("")
