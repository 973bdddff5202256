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


# ---------------------------------------------------------------- plates and charge

def plate_run(rise, cycles=10):
    """Reference edges and a plate that rises by rise over cycles periods, with a pump
    pulse of 30 mV just after each reference edge."""
    reference = edges(cycles + 2, 0.0)
    time = np.linspace(39e-9, reference[-1] + 1e-9, 20000)
    wave = 0.40 + rise * np.clip((time - 40e-9) / (cycles * PERIOD), 0, 1)
    since = (time - 40e-9) % PERIOD
    wave = wave + 0.03 * ((since > 0) & (since < 50e-12) & (time > 40e-9))
    return reference, time, wave


@pytest.mark.parametrize("rise", [0.004, -0.002])
def test_plate_move_reads_between_pump_pulses(rise):
    reference, time, wave = plate_run(rise)
    assert loop.plate_move(reference, time, wave, 40e-9, 10) == pytest.approx(rise, rel=0.01)


def test_plate_move_needs_the_cycles():
    reference, time, wave = plate_run(0.001)
    with pytest.raises(measure.MeasureError):
        loop.plate_move(reference[:6], time, wave, 40e-9, 10)


def test_filter_charge_weighs_each_plate_by_its_capacitor():
    reference, time, top = plate_run(0.5e-3)
    _, _, vctrl = plate_run(-2e-3)
    waves = {"xcore.c1top": top, "vctrl": vctrl}
    charge = loop.filter_charge(reference, time, waves, 40e-9, 10, 1.1, 0.15e-15)
    expected = (22e-12 + 0.15e-15) * 0.5e-3 + (0.44e-12 + 0.15e-15) * -2e-3
    assert charge == pytest.approx(expected, rel=0.01, abs=0)
    swapped = loop.filter_charge(reference, time, {"xcore.c1top": vctrl, "vctrl": top}, 40e-9, 10, 1.1, 0.15e-15)
    assert swapped < 0 < charge


# ---------------------------------------------------------------- behavioural top

def test_oscillator_fit_passes_through_the_three_runs_nearest_the_preset():
    # k = -5 of a 0.12 V trim span sits 0.01875 V below V_c, so the fit takes k = -16, -5, 0
    cal = CAL | {"v_preset": 0.36125, "f_preset": 1.9e9}
    fit = loop.oscillator_fit(cal)
    assert fit[0] == cal["v_preset"]
    for v, f in ((cal["v_low"], cal["f_low"]), (cal["v_preset"], cal["f_preset"]), (cal["v_c"], cal["f_vc"])):
        assert loop.fitted_frequency(fit, v) == pytest.approx(f, rel=1e-9)
    assert loop.fitted_frequency(fit, cal["v_high"]) != pytest.approx(cal["f_high"], rel=1e-3)
    above = CAL | {"v_preset": 0.41, "f_preset": 2.13e9}
    fit = loop.oscillator_fit(above)
    for v, f in ((above["v_c"], above["f_vc"]), (above["v_preset"], above["f_preset"]), (above["v_high"], above["f_high"])):
        assert loop.fitted_frequency(fit, v) == pytest.approx(f, rel=1e-9)


def test_oscillator_fit_moves_to_the_anchor_at_the_preset():
    fit, anchored = loop.oscillator_fit(CAL), loop.oscillator_fit(CAL, 2.125e9)
    assert loop.fitted_frequency(anchored, CAL["v_preset"]) == pytest.approx(2.125e9, rel=1e-12)
    for v in (0.33, 0.39, 0.43):
        shift = loop.fitted_frequency(anchored, v) - loop.fitted_frequency(fit, v)
        assert shift == pytest.approx(2.125e9 - CAL["f_preset"], rel=1e-6)


def test_oscillator_fit_needs_three_levels():
    with pytest.raises(measure.MeasureError):
        loop.oscillator_fit(CAL | {"v_high": CAL["v_c"], "v_preset": CAL["v_c"]})


def test_behavioural_top_writes_the_fit_and_the_latencies(tmp_path):
    fit = loop.oscillator_fit(CAL)
    levels = loop.behavioural_top(fit, 10, (31e-12, 64e-12), 372e-12, tmp_path)
    text = (tmp_path / "wimtoc_analog_behavioural.spice").read_text()
    line = re.search(r"^xvco (.*) vco_div_twin (.*)$", text, re.M)
    assert line[1].split() == ["vctrl", "band3", "band2", "band1", "band0", "bias_en", "tune_en", "vco_en", "div_en",
                               "vco_out", "d2", "fb_clk", "nbias", "pbias", "pfd_en", "vdd", "vss"]
    values = dict(re.findall(r"(\w+)=(\S+)", line[2]))
    fc, kv, kq, vc = (float(values[key]) for key in ("fc", "kv", "kq", "vc"))
    for v in (CAL["v_c"], CAL["v_preset"], CAL["v_high"]):
        assert fc + kv * (v - vc) + kq * (v - vc) ** 2 == pytest.approx(loop.fitted_frequency(fit, v), rel=1e-6)
    assert float(values["restart"]) == pytest.approx(372e-12, rel=1e-4, abs=0)
    assert (values["modulus"], values["lat2"], values["latp"]) == ("5", "3.1000e-11", "6.4000e-11")
    assert not re.search(r"\s(div2_tspc|div_prog)\s*$", text, re.M)
    assert re.search(r"^xcp .* cp\s*$", text, re.M) and not re.search(r"\bm=", text)
    assert re.search(r"^xout .* out_buf\s*$", text, re.M)
    assert levels == ("spice/vco.spice", loop.TWINS, str(tmp_path / "wimtoc_analog_behavioural.spice"))


def test_behavioural_top_refuses_a_top_wired_otherwise(tmp_path, monkeypatch):
    top = (run.ROOT / "spice/wimtoc_analog.spice").read_text()
    crossed = re.sub(r"(?m)^(xdivp\s+)d2 ", r"\1vco_out ", top)
    assert crossed != top
    monkeypatch.setattr(loop.run, "ROOT", tmp_path)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/wimtoc_analog.spice").write_text(crossed)
    with pytest.raises(measure.MeasureError):
        loop.behavioural_top(loop.oscillator_fit(CAL), 10, (31e-12, 64e-12), 372e-12, tmp_path)


def test_twins_take_no_multiplier_and_no_global_tolerance():
    text = (run.ROOT / loop.TWINS).read_text()
    assert not re.search(r"\bm=", text)
    assert not re.search(r"(?im)^\s*\.options?\b", text)


def test_twins_hold_no_xspice_element():
    text = (run.ROOT / loop.TWINS).read_text()
    assert re.search(r"(?im)^\s*ctime\s", text)
    assert not re.search(r"(?im)^\s*a\w*\s", text)
    assert not re.search(r"(?im)^\s*\.model\s+\w+\s+(adc_bridge|dac_bridge|d_\w+)\b", text)


# ---------------------------------------------------------------- divider latency

def test_latency_reads_each_output_edge_from_the_input_edge_before_it():
    ring = 1e-9 + 0.5e-9 * np.arange(40)
    d2 = ring[1::2] + 31e-12
    assert measure.latency(ring, d2) == pytest.approx(31e-12, abs=1e-15)
    assert measure.latency(ring, ring[::2] + 420e-12) == pytest.approx(420e-12, abs=1e-15)


def test_latency_skips_edges_before_the_start_and_needs_two():
    ring = 1e-9 + 0.5e-9 * np.arange(40)
    early = np.concatenate(([0.2e-9, 0.4e-9], ring[6::2] + 20e-12))
    assert measure.latency(ring, early, 0.9e-9) == pytest.approx(20e-12, abs=1e-15)
    with pytest.raises(measure.MeasureError):
        measure.latency(ring, np.array([0.5e-9, ring[5] + 5e-12]))


# ---------------------------------------------------------------- start of a run

def test_initial_error_reads_the_first_edge_after_release():
    reference = edges(14, 0.0, start=loop.RELEASE - 2 * PERIOD + 1e-9)
    feedback = reference + np.where(reference > loop.RELEASE, 7e-12, -300e-12)
    assert loop.initial_error(reference, feedback) == pytest.approx(7e-12, abs=1e-15)
    assert loop.initial_error(reference, reference - 12e-12) == pytest.approx(-12e-12, abs=1e-15)


@pytest.mark.parametrize("initial, settled", [(29e-12, -6e-12), (-31e-12, 4e-12)])
def test_starting_displacement_is_the_first_error_less_the_settled_phase(initial, settled):
    assert loop.starting_displacement(initial, settled) == pytest.approx(initial - settled, abs=1e-16)


@pytest.mark.parametrize("initial, settled", [(20e-12, -6e-12), (-10e-12, 15e-12), (5e-12, 5e-12)])
def test_starting_displacement_fails_a_run_with_too_little_to_correct(initial, settled):
    with pytest.raises(measure.MeasureError):
        loop.starting_displacement(initial, settled)


def test_initial_error_needs_a_divider_edge_at_release():
    reference = edges(14, 0.0, start=loop.RELEASE + 1e-9)
    with pytest.raises(measure.MeasureError):
        loop.initial_error(reference, reference[5:] + 5e-12)


def held(left):
    time = np.linspace(loop.RELEASE - 3e-9, loop.RELEASE + 1e-9, 2001)
    return time, np.where(time < loop.RELEASE, CAL["v_preset"] + left, 0.2)


@pytest.mark.parametrize("left", [1.5e-3, -0.7e-3])
def test_held_left_reads_the_last_nanosecond(left):
    assert loop.held_left(*held(left), CAL["v_preset"]) == pytest.approx(left, abs=1e-9)


@pytest.mark.parametrize("left", [3e-3, -3e-3])
def test_held_left_fails_a_hold_that_did_not_take(left):
    with pytest.raises(measure.MeasureError):
        loop.held_left(*held(left), CAL["v_preset"])


def test_held_left_needs_samples_before_release():
    time = np.linspace(loop.RELEASE, loop.RELEASE + 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        loop.held_left(time, np.full(time.size, CAL["v_preset"]), CAL["v_preset"])


# ---------------------------------------------------------------- settling step

def stalling(monkeypatch, tmp_path, stalls):
    """settle() with runs that stall ("Timestep too small") at each step in stalls."""
    steps = []

    def run(corner, name, cal, ratio, delay, closed, stop, levels, step, held=None, extra=()):
        steps.append((name, step))
        if step in stalls:
            (tmp_path / f"{name}.log").write_text("Timestep too small")
            raise measure.MeasureError(f"ngspice failed on {name}: Timestep too small")
        time = np.linspace(0, 20e-9, 2001)
        d2 = 0.35 * (np.sin(2 * np.pi * 1e9 * time) > 0)
        waves = {"vctrl": np.zeros(time.size), "d2": d2, "xcore.c1top": np.zeros(time.size)}
        return edges(12, 30e-12, start=1e-9), edges(12, 0.0, start=loop.RELEASE - 2e-9), time, waves, 10.0

    monkeypatch.setattr(loop, "loop_run", run)
    corner = type("Corner", (), {"folder": tmp_path, "vdd": 0.7})()
    return steps, lambda: loop.settle(corner, CAL, 8, (), 1e-7, 3e-12)


def test_settle_keeps_the_longer_step(monkeypatch, tmp_path):
    steps, settle = stalling(monkeypatch, tmp_path, ())
    assert settle()[-1] == 3e-12
    assert steps == [("settle", 3e-12)]


def test_settle_reruns_a_stall_at_the_transistor_step(monkeypatch, tmp_path):
    steps, settle = stalling(monkeypatch, tmp_path, (3e-12,))
    assert settle()[-1] == loop.STEP
    assert steps == [("settle", 3e-12), ("settle", loop.STEP)]
    assert (tmp_path / "settle_stalled.log").exists()


def test_settle_fails_a_stall_at_the_transistor_step(monkeypatch, tmp_path):
    _, settle = stalling(monkeypatch, tmp_path, (3e-12, loop.STEP))
    with pytest.raises(measure.MeasureError):
        settle()


# ---------------------------------------------------------------- release

def source_edges(text):
    """Rising edge times of a reference_source pwl, from its points at 0 V followed
    by a point at the supply."""
    points = re.findall(r"(\S+) (0|\{vdd\})", text[text.index("(") + 1:-1])
    return np.array([float(time) for (time, level), (_, after) in zip(points, points[1:])
                     if level == "0" and after == "{vdd}"])


def test_reference_source_delays_every_edge_from_e1_on():
    rising = source_edges(loop.reference_source(40e-9))
    nominal = loop.FIRST_EDGE + PERIOD * np.arange(rising.size)
    assert rising[:2] == pytest.approx(nominal[:2], abs=1e-15)
    assert rising[1] == pytest.approx(loop.RESTART, abs=1e-15)
    assert rising[2:] - nominal[2:] == pytest.approx(np.full(rising.size - 2, loop.STEP_ERROR), abs=1e-15)
    assert rising[-1] > 40e-9


def release_waves(restart=0.37e-9, vco_period=0.5e-9, first_pair=-60e-12, skew=30e-12):
    """Reference, divider and waves of a release at E0 with the ring restarting
    restart after vco_en rises and F1 first_pair from E1."""
    time = np.linspace(0, 14e-9, 140001)
    e0 = loop.RESTART + skew
    reference = np.concatenate((e0 - PERIOD * np.arange(1, 0, -1), e0 + np.array([0.0]),
                                e0 + loop.STEP_ERROR + PERIOD * np.arange(1, 3)))
    enable = e0 + 40e-12
    run = 0.7 * (time > enable)
    phase = np.clip(time - enable - restart, 0, None) / vco_period
    ring = np.where(time > enable + restart - vco_period / 2, 0.7 * (np.sin(2 * np.pi * phase) > 0), 0.0)
    ring[(time > enable + restart - 0.01e-9) & (time < enable + restart)] = 0.0
    ring[(time >= enable + restart) & (time < enable + restart + vco_period / 2)] = 0.7
    feedback = np.array([reference[2] + first_pair, reference[3] + first_pair])
    return reference, feedback, time, run, ring


@pytest.mark.parametrize("restart, first_pair", [(0.37e-9, -60e-12), (0.21e-9, 45e-12)])
def test_restart_figures_read_latency_frequency_and_first_pair(restart, first_pair):
    reference, feedback, time, run, ring = release_waves(restart, first_pair=first_pair)
    figures = loop.restart_figures(reference, feedback, time, run, ring, 0.35)
    assert figures["restart_ps"] == pytest.approx(restart * 1e12, abs=0.5)
    assert figures["ring_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert figures["first_pair_error_ps"] == pytest.approx(first_pair * 1e12, abs=0.01)
    assert figures["release_offset_ps"] == pytest.approx((first_pair + loop.STEP_ERROR) * 1e12, abs=0.01)


def test_restart_figures_fail_without_a_restart_or_an_e0():
    reference, feedback, time, run, ring = release_waves()
    with pytest.raises(measure.MeasureError):
        loop.restart_figures(reference, feedback, time, np.zeros(time.size), ring, 0.35)
    with pytest.raises(measure.MeasureError):
        loop.restart_figures(reference[3:], feedback, time, run, ring, 0.35)
    with pytest.raises(measure.MeasureError):
        loop.restart_figures(reference, feedback, time, run, np.zeros(time.size), 0.35)


# ---------------------------------------------------------------- settled state

def settling_end(error=-8e-12):
    reference = edges(20, 0.0, start=250e-9)
    feedback = reference + error
    time = np.linspace(249e-9, 335e-9, 8601)
    waves = {"vctrl": 0.41 + 1e-4 * (time - 249e-9) / 86e-9, "xcore.c1top": np.full(time.size, 0.405)}
    return reference, feedback, time, waves


def test_settled_state_reads_both_plates_before_the_last_edge():
    reference, feedback, time, waves = settling_end()
    plates, settled = loop.settled_state(reference, feedback, time, waves)
    at = reference[-1] - loop.PUMP_IDLE
    assert plates["vctrl"] == pytest.approx(0.41 + 1e-4 * (at - 249e-9) / 86e-9, abs=1e-9)
    assert plates["c1top"] == pytest.approx(0.405, abs=1e-9)
    assert settled == pytest.approx(-8e-12, abs=1e-15)


def test_settled_state_skips_an_edge_left_without_its_divider_edge():
    reference, feedback, time, waves = settling_end(12e-12)
    _, settled = loop.settled_state(reference, feedback[:-1], time, waves)
    assert settled == pytest.approx(12e-12, abs=1e-15)


def test_settled_state_fails_without_a_phase_error():
    reference, _, time, waves = settling_end()
    with pytest.raises(measure.MeasureError):
        loop.settled_state(reference, reference[:1] + 2e-9, time, waves)


@pytest.mark.parametrize("settled, start", [(-20e-12, 20e-12), (-2e-12, 38e-12), (0.0, 40e-12), (9e-12, -31e-12)])
def test_displacement_crosses_zero_by_the_stated_step(settled, start):
    assert loop.displaced(settled) == pytest.approx(start, abs=1e-15)
    assert abs(loop.displaced(settled) - settled) == pytest.approx(loop.DISPLACEMENT, rel=1e-9, abs=0)


# ---------------------------------------------------------------- transistor run length

@pytest.mark.parametrize("delay", [0.3e-9, 2.1e-9, 3.95e-9])
def test_transistor_stop_holds_the_cycles_after_release(delay):
    stop = loop.transistor_stop(delay)
    reference = delay + PERIOD * np.arange(40)
    after = reference[(reference >= loop.RELEASE) & (reference <= stop)]
    assert after.size == loop.TRANSISTOR_CYCLES + 1
    assert stop - after[-1] == pytest.approx(PERIOD / 4)


# ---------------------------------------------------------------- verdict of the transistor run

def corrected(start=32e-12, settled=-8e-12, cycles=14):
    """Reference edges from before release and divider edges whose error decays from
    start towards settled."""
    reference = edges(cycles, 0.0, start=loop.RELEASE + 1e-9)
    decay = np.exp(-np.arange(cycles) / 4)
    return reference, reference + settled + (start - settled) * decay


def test_verdict_passes_a_corrected_displacement():
    reference, feedback = corrected()
    checks = loop.transistor_verdict(reference, feedback, 3e-15, 40e-12)
    assert checks == {"edges": 10, "worst_error_ps": pytest.approx(32.0), "inside": 1, "sign_ok": 1, "locked": 1}
    reference, feedback = corrected(-28e-12, 12e-12)
    assert loop.transistor_verdict(reference, feedback, -2e-15, -40e-12)["locked"] == 1


@pytest.mark.parametrize("charge, displacement", [(-3e-15, 40e-12), (2e-15, -40e-12), (0.0, 40e-12)])
def test_verdict_fails_a_charge_of_the_wrong_sign(charge, displacement):
    reference, feedback = corrected()
    checks = loop.transistor_verdict(reference, feedback, charge, displacement)
    assert checks["sign_ok"] == 0 and checks["locked"] == 0 and checks["inside"] == 1


def test_verdict_fails_a_run_that_leaves_the_window():
    reference, feedback = corrected()
    feedback[5] += 70e-12
    checks = loop.transistor_verdict(reference, feedback, 3e-15, 40e-12)
    assert checks["inside"] == 0 and checks["locked"] == 0
    assert checks["worst_error_ps"] == pytest.approx((feedback[5] - reference[5]) * 1e12)


def test_verdict_fails_a_missing_divider_edge():
    reference, feedback = corrected()
    checks = loop.transistor_verdict(reference, np.delete(feedback, 4), 3e-15, 40e-12)
    assert checks["edges"] == 9 and checks["inside"] == 0 and checks["locked"] == 0


def test_verdict_needs_the_cycles():
    reference, feedback = corrected(cycles=8)
    with pytest.raises(measure.MeasureError):
        loop.transistor_verdict(reference, feedback, 3e-15, 40e-12)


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


# ---------------------------------------------------------------- held plates at the start

HELD = {"vctrl": 0.3307, "c1top": 0.3307}


def test_plates_lost_passes_plates_that_start_where_held():
    waves = {"vctrl": np.array([0.3309, 0.32]), "xcore.c1top": np.array([0.3302, 0.34])}
    assert loop.plates_lost(waves, HELD) is None


@pytest.mark.parametrize("vctrl, c1top, lost", [(0.3139, 0.3307, "vctrl"), (0.3307, 0.3139, "c1top"),
                                                (0.3337, 0.3307, "vctrl")])
def test_plates_lost_names_a_plate_that_left_its_level(vctrl, c1top, lost):
    waves = {"vctrl": np.array([vctrl]), "xcore.c1top": np.array([c1top])}
    assert loop.plates_lost(waves, HELD).startswith(lost)


@pytest.mark.parametrize("waves", [{"vctrl": np.array([0.3307])}, {"vctrl": np.array([0.3307]), "xcore.c1top": np.array([])}])
def test_plates_lost_fails_a_missing_plate(waves):
    assert "no c1top" in loop.plates_lost(waves, HELD)


def test_a_run_that_lost_its_held_start_is_run_with_the_next_aid(monkeypatch, tmp_path):
    corner = type("Corner", (), {"folder": tmp_path})()
    aids = []

    def ngspice(corner, name, text, stop=None):
        aids.append(text)
        (tmp_path / f"{name}.log").write_text("Note: Transient op finished successfully\n")
        run.CPU_SECONDS.append(2.0)
        return "log", 2.0

    monkeypatch.setattr(run, "ngspice", ngspice)
    starts = iter(["vctrl starts at 0.3139 V against 0.3307 V", None])
    log, seconds = run.ngspice_with_aids(corner, "held", lambda aid: aid, ("first", "second", "third"),
                                         start_held=lambda: next(starts))
    assert aids == ["first", "second"] and seconds == 4.0
    assert "not held" in (tmp_path / "held_no_operating_point_0.log").read_text()


def test_a_run_that_never_holds_its_start_fails(monkeypatch, tmp_path):
    corner = type("Corner", (), {"folder": tmp_path})()

    def ngspice(corner, name, text, stop=None):
        (tmp_path / f"{name}.log").write_text("")
        run.CPU_SECONDS.append(1.0)
        return "log", 1.0

    monkeypatch.setattr(run, "ngspice", ngspice)
    with pytest.raises(measure.MeasureError):
        run.ngspice_with_aids(corner, "held", lambda aid: aid, ("first", "second"), start_held=lambda: "lost")
