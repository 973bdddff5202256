# ----------------------------------------------------------------------------
# test_oscillator.py: stepped oscillator runs and preset codes
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from wimtoc import circuit, measure, oscillator


# ---------------------------------------------------------------- schedule

def test_segments_settle_longer_after_a_band_step():
    settings = [(0, 0.20), (0, 0.25), (1, 0.25), (1, 0.50)]
    spans = oscillator._segments(settings, [1e-9, 2e-9, 3e-9, 4e-9])
    settles = [first - start for start, first, _ in spans]
    assert settles == pytest.approx([oscillator.START, oscillator.SETTLE, oscillator.BAND_SETTLE, oscillator.BAND_SETTLE])
    assert [last - first for _, first, last in spans] == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9])
    assert all(spans[index + 1][0] == pytest.approx(spans[index][2]) for index in range(3))


def test_steps_switch_each_value_at_its_segment():
    spans = [(0.0, 1e-9, 2e-9), (2e-9, 3e-9, 4e-9), (4e-9, 5e-9, 6e-9)]
    line = oscillator._steps("vctrl", [0.2, 0.3, 0.5], spans)
    points = [float(value) for value in re.search(r"pwl\((.*)\)", line)[1].split()]
    times, values = points[0::2], points[1::2]
    assert np.interp(1.5e-9, times, values) == pytest.approx(0.2)
    assert np.interp(3.5e-9, times, values) == pytest.approx(0.3)
    assert np.interp(5.5e-9, times, values) == pytest.approx(0.5)


def test_band_bits_follow_the_code():
    spans = [(0.0, 1e-9, 2e-9), (2e-9, 3e-9, 4e-9)]
    text = oscillator._band_bits([5, 10], spans)
    first = {bit: "{vdd}" in re.search(rf"vband{bit} band{bit} 0 pwl\(\S+ (\S+)", text)[1] for bit in range(4)}
    assert first == {0: True, 1: False, 2: True, 3: False}
    last = {bit: text.splitlines()[bit].split()[-1].rstrip(")") == "{vdd}" for bit in range(4)}
    assert last == {0: False, 1: True, 2: False, 3: True}


# ---------------------------------------------------------------- frequency and settling

def test_frequency_over_even_periods_cancels_alternation():
    # a divide-by-2 load: periods of 0.49 and 0.51 ns alternate, mean 0.5 ns
    edges = np.cumsum([0.0] + [0.49e-9, 0.51e-9] * 3 + [0.49e-9])
    assert oscillator._frequency(edges, 5) == pytest.approx(2e9, rel=1e-9)
    assert measure.frequency(edges) != pytest.approx(2e9, rel=1e-3)


def test_frequency_without_enough_edges_is_nan():
    assert math.isnan(oscillator._frequency(np.array([0.0, 1e-9, 2e-9]), 5))
    assert math.isnan(oscillator._frequency(np.array([]), 5))


def test_settled_compares_periods_of_the_same_parity():
    edges = np.cumsum([0.0, 0.40e-9, 0.60e-9, 0.41e-9, 0.60e-9, 0.42e-9])
    first, last = oscillator._settled(edges)
    assert first == pytest.approx(1 / 0.40e-9)
    assert last == pytest.approx(1 / 0.42e-9)
    first, last = oscillator._settled(edges[:-1])
    assert last == pytest.approx(1 / 0.41e-9)


def test_expected_scales_with_band_units_from_the_nearest_band():
    assert oscillator.expected_at(8, {}) == oscillator.F_GUESS
    assert oscillator.expected_at(12, {4: 2e9, 8: 3e9}) == pytest.approx(3e9 * 16 / 12)
    assert oscillator.expected_at(2, {4: 2e9, 8: 3e9}) == pytest.approx(2e9 * 6 / 8)


def test_probe_interpolates_on_the_current_scale():
    # five fine ring units over vctrl 0.20 to 0.50 V with R_deg four 5 kohm units in parallel
    assert oscillator._units((0, 0.20)) == pytest.approx(2)
    assert oscillator._units((0, 0.50)) == pytest.approx(7)
    assert oscillator._units((3, 0.35)) == pytest.approx(7.5)


# ---------------------------------------------------------------- preset codes

@pytest.mark.parametrize("k, code", [(-16, 0), (-1, 15), (0, 16), (5, 21), (16, 32)])
def test_preset_code_is_k_plus_16(k, code):
    assert circuit.preset_code(k) == code


@pytest.mark.parametrize("k", [-17, 17])
def test_preset_code_outside_the_span_fails(k):
    with pytest.raises(ValueError):
        circuit.preset_code(k)


def test_preset_hold_drives_the_word_and_keeps_the_pump_off():
    text = circuit.preset_hold(-3, rsel=2)
    levels = {bit: "{vdd}" in re.search(rf"^vpreset{bit} .*$", text, re.M)[0] for bit in range(6)}
    assert sum(1 << bit for bit, high in levels.items() if high) == 13
    assert re.search(r"^vcp_en\s+cp_en 0 0$", text, re.M)
    assert re.search(r"^vpre_en\s+pre_en 0 \{vdd\}$", text, re.M)
    assert "xvcref   pre_en preset5 preset4 preset3 preset2 preset1 preset0 cp_en vctrl" in text
    assert "vrsel1 rsel1 0 {vdd}" in text and "vrsel0 rsel0 0 {0}" in text


# ---------------------------------------------------------------- stalled runs

def stalling_runs(monkeypatch, tmp_path, stalls):
    """oscillator._run with ngspice stalling on its first stalls attempts; returns the
    (step, gear) of every attempt."""
    attempts = []

    def ngspice(corner, name, text, stop=None):
        step = float(re.search(r"^\.tran (\S+)", text, re.M)[1])
        attempts.append((step, ".option method=gear" in text))
        (tmp_path / f"{name}.log").write_text("log")
        if len(attempts) <= stalls:
            raise measure.MeasureError(f"ngspice failed on {name}: Timestep too small")
        time = np.linspace(0, stop, 20001)
        wave = 0.7 * (np.sin(2 * np.pi * 2e9 * time) > 0)
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([time, wave, time, -1e-3 + 0 * time, time, 0.47 + 0 * time]))
        return "", 1.0

    monkeypatch.setattr(oscillator.run, "ngspice", ngspice)
    monkeypatch.setattr(oscillator.run, "deck", lambda corner, name, body, temp=None: body)
    corner = type("Corner", (), {"folder": tmp_path, "vdd": 0.7})()
    return attempts, lambda: oscillator._run(corner, "osc", [(2, 0.35)], None, [5e-9], 2e-12, 4)


def test_a_stalled_run_is_repeated_at_a_shorter_step_then_with_gear(monkeypatch, tmp_path):
    attempts, run = stalling_runs(monkeypatch, tmp_path, 2)
    frequencies, _, _ = run()
    assert attempts == [(2e-12, False), (1.5e-12, False), (2e-12, True)]
    assert frequencies[0] == pytest.approx(2e9, rel=1e-3)
    assert (tmp_path / "osc_stalled_0.log").exists() and (tmp_path / "osc_stalled_1.log").exists()


def test_a_run_that_stalls_every_time_fails(monkeypatch, tmp_path):
    attempts, run = stalling_runs(monkeypatch, tmp_path, 3)
    with pytest.raises(measure.MeasureError):
        run()
    assert len(attempts) == 3
