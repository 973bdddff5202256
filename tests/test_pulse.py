# ----------------------------------------------------------------------------
# test_pulse.py: known answers for the out_buf pulse widths and reader
# ----------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

from out_buf import (RUNT_FRACTION, SETTLE_S, STANDBY_SIGNALS, STOP_S, edge_times, judge_standby,  # noqa: E402
                     open_stops, pulse_widths, read_run, restart_delays, ring_period, ring_stops, stop_cycles)
from wimtoc.measure import MeasureError, read_wrdata  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

HALF_PERIOD = 125e-12
CLOCK_EDGES = [k * HALF_PERIOD for k in range(1, 32)]
RUNT_EDGES  = [1.2e-9, 1.325e-9, 1.45e-9, 1.49e-9, 1.615e-9, 1.74e-9]
CLEAN_EDGES = [1.3e-9 + k * HALF_PERIOD for k in range(6)]


def square(edges, stop, high=0.7, edge=10e-12, step=1e-12):
    """Waveform that starts low and toggles at each time in edges, with linear edges."""
    times, values = [], []
    count = int(round(stop / step))
    for i in range(count + 1):
        t = i * step
        level = 0.0
        for e in edges:
            if t >= e + edge:
                level = high - level
            elif t > e:
                level = level + (high - 2 * level) * (t - e) / edge
                break
        times.append(t)
        values.append(level)
    return times, values


# ---------------------------------------------------------------- known widths

def test_widths_and_one_runt():
    # High 125 ps, low 125 ps, high 40 ps (the runt), low 125 ps, high 125 ps.
    edges = [100e-12, 225e-12, 350e-12, 390e-12, 515e-12, 640e-12]
    times, values = square(edges, 900e-12)
    pulses = pulse_widths(times, values, 0.35)

    assert [level for level, _ in pulses] == [1, 0, 1, 0, 1]
    expected = [125e-12, 125e-12, 40e-12, 125e-12, 125e-12]
    for (_, width), want in zip(pulses, expected):
        assert width == pytest.approx(want, abs=0.5e-12)

    runts = [w for _, w in pulses if w < RUNT_FRACTION * 125e-12]
    assert len(runts) == 1
    assert runts[0] == pytest.approx(40e-12, abs=0.5e-12)


def test_partial_ends_are_not_pulses():
    times, values = square([100e-12], 400e-12)
    assert pulse_widths(times, values, 0.35) == []


# ---------------------------------------------------------------- malformed input

def test_empty_input_raises():
    with pytest.raises(ValueError):
        pulse_widths([], [], 0.35)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        pulse_widths([0.0, 2e-12, 1e-12], [0.0, 0.7, 0.0], 0.35)
    with pytest.raises(ValueError):
        pulse_widths([0.0, 1e-12], [0.0], 0.35)
    with pytest.raises(ValueError):
        pulse_widths([0.0, 1e-12, 2e-12], [0.0, math.nan, 0.7], 0.35)


# ---------------------------------------------------------------- waveform reader

def wrdata_rows(stop=STOP_S):
    """Rows as ngspice wrdata writes them for the clock and two copies, a time column
    before each signal."""
    traces = [square(edges, stop) for edges in (CLOCK_EDGES, RUNT_EDGES, CLEAN_EDGES)]
    times = traces[0][0]
    return [" ".join(f"{times[i]:.9e} {values[i]:.6e}" for _, values in traces) for i in range(len(times))]


def write(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return path


def test_reader_gives_each_copy_its_pulses(tmp_path):
    time, waves = read_run(write(tmp_path / "run.txt", wrdata_rows()), 2)
    assert len(waves) == 3
    assert time[0] >= SETTLE_S and time[0] < SETTLE_S + 2e-12
    assert time[-1] == pytest.approx(STOP_S)

    clock = pulse_widths(time, waves[0], 0.35)
    assert all(width == pytest.approx(HALF_PERIOD, abs=0.5e-12) for _, width in clock)
    runts = [[width for _, width in pulse_widths(time, wave, 0.35) if width < RUNT_FRACTION * HALF_PERIOD]
             for wave in waves[1:]]
    assert len(runts[0]) == 1 and runts[0][0] == pytest.approx(40e-12, abs=0.5e-12)
    assert runts[1] == []


def test_reader_fails_on_a_garbled_line(tmp_path):
    rows = wrdata_rows()
    rows[1500] = rows[1500].replace("e-", "x-", 1)
    with pytest.raises(MeasureError):
        read_run(write(tmp_path / "run.txt", rows), 2)


def test_reader_fails_on_a_short_row(tmp_path):
    rows = wrdata_rows()
    rows[2500] = rows[2500].rsplit(" ", 1)[0]
    with pytest.raises(MeasureError):
        read_run(write(tmp_path / "run.txt", rows), 2)


def test_reader_fails_on_the_wrong_copy_count(tmp_path):
    with pytest.raises(MeasureError):
        read_run(write(tmp_path / "run.txt", wrdata_rows()), 3)


def test_reader_fails_on_an_empty_or_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_run(write(tmp_path / "run.txt", []), 2)
    with pytest.raises(MeasureError):
        read_run(tmp_path / "absent.txt", 2)


def test_reader_fails_on_a_run_that_stopped_early(tmp_path):
    with pytest.raises(MeasureError):
        read_run(write(tmp_path / "run.txt", wrdata_rows(stop=3e-9)), 2)


# ---------------------------------------------------------------- standby

def standby_case(name):
    time, waves = read_wrdata(os.path.join(CASES, f"out_buf_standby_{name}.txt"), len(STANDBY_SIGNALS))
    return list(time), [list(wave) for wave in waves]


def test_standby_clean_case():
    figures = judge_standby(*standby_case("clean"), 0.35)
    assert figures["period"] == pytest.approx(400e-12, abs=1e-12)
    assert figures["runts"] == 0
    assert figures["edges_oe_low"] == 0
    assert figures["open_stops"] == 0
    assert figures["stop_cycles"] == 4
    # restarts of 100 ps then 150 ps
    assert figures["restart"] == pytest.approx(150e-12, abs=1e-12)


def test_standby_faulty_case():
    figures = judge_standby(*standby_case("faulty"), 0.35)
    assert figures["runts"] == 1
    assert figures["edges_oe_low"] == 2
    assert figures["open_stops"] == 1
    assert figures["stop_cycles"] == 6
    # restarts of 200 ps then 150 ps
    assert figures["restart"] == pytest.approx(200e-12, abs=1e-12)


def test_edges_are_split_by_direction():
    times, values = square([100e-12, 300e-12, 500e-12], 700e-12)
    rising, falling = edge_times(times, values, 0.35)
    assert rising == pytest.approx([105e-12, 505e-12], abs=0.5e-12)
    assert falling == pytest.approx([305e-12], abs=0.5e-12)


def test_ring_stops_include_the_run_ends():
    edges = [400e-12 + k * 100e-12 for k in range(10)] + [3000e-12 + k * 100e-12 for k in range(4)]
    times, values = square(edges, 4000e-12)
    stops = ring_stops(times, values, 0.35, 200e-12)
    starts = [start for start, _ in stops]
    assert len(stops) == 3
    assert starts[0] == 0
    assert starts[1] == pytest.approx(1305e-12, abs=0.5e-12)
    assert stops[1][1] == pytest.approx(3005e-12, abs=0.5e-12)
    assert stops[2][1] == pytest.approx(4000e-12)


def test_open_stop_counts_a_gate_open_at_the_last_edge():
    times = [k * 1e-12 for k in range(1001)]
    stops = [(300e-12, 700e-12)]
    closed_early = [0.7 if t < 150e-12 else 0.0 for t in times]
    open_late = [0.7 if t < 250e-12 else 0.0 for t in times]
    assert open_stops(times, closed_early, 0.35, stops, 200e-12) == 0
    assert open_stops(times, open_late, 0.35, stops, 200e-12) == 1


def test_stop_cycles_take_each_request_to_its_own_stop():
    rising = [k * 1e-9 for k in range(1, 10)] + [k * 1e-9 for k in range(20, 23)]
    stops = [(9.5e-9, 19.9e-9), (22.5e-9, 25e-9)]
    assert stop_cycles(rising, [6.5e-9, 20.5e-9], stops) == [3, 2]
    assert stop_cycles(rising, [20.5e-9, 6.5e-9], stops) == [2, 3]
    with pytest.raises(ValueError):
        stop_cycles(rising, [23e-9], stops)


def test_restart_delays_in_both_orders():
    rising = [1.1e-9, 1.5e-9, 5.25e-9]
    assert restart_delays(rising, [1.0e-9, 5.0e-9]) == pytest.approx([0.1e-9, 0.25e-9])
    assert restart_delays(rising, [5.0e-9, 1.0e-9]) == pytest.approx([0.25e-9, 0.1e-9])
    with pytest.raises(ValueError):
        restart_delays(rising, [6e-9])


def test_ring_period_needs_edges():
    assert ring_period([0, 1e-9, 2e-9, 2.2e-9, 3.2e-9]) == pytest.approx(1e-9)
    with pytest.raises(ValueError):
        ring_period([0, 1e-9])


def test_standby_without_an_entry_fails():
    time, waves = standby_case("clean")
    waves[6] = [0.7] * len(time)
    with pytest.raises(ValueError):
        judge_standby(time, waves, 0.35)


def test_standby_with_a_dead_output_fails():
    time, waves = standby_case("clean")
    waves[1] = [0.0] * len(time)
    with pytest.raises(ValueError):
        judge_standby(time, waves, 0.35)


def test_standby_reader_fails_on_garbled_or_short_cases(tmp_path):
    rows = open(os.path.join(CASES, "out_buf_standby_clean.txt")).read().splitlines()
    garbled = list(rows)
    garbled[40] = garbled[40].replace("e-", "x-", 1)
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "garbled.txt", garbled), len(STANDBY_SIGNALS))
    short = list(rows)
    short[40] = short[40].rsplit(" ", 1)[0]
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "short.txt", short), len(STANDBY_SIGNALS))
