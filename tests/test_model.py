# ----------------------------------------------------------------------------
# test_model.py: known answers of the real-number core in Icarus
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).parent / "cases"
TABLE  = CASES / "logic_table_tt.txt"
SWING  = CASES / "model_table_three_temperatures.txt"
BLOCKS = ["wimtoc_table", "ref_source", "ref_buf", "vco", "div2", "div_prog", "pfd", "cp", "vc_ref", "lpf",
          "out_buf", "wimtoc_core"]


def table(path=TABLE):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            key, index, value = fields
            values[key, int(index)] = float(value)
    return values


C1, C2 = table()["c1_f@25", 0], table()["c2_f@25", 0]
R1     = {code: table()["r1_ohm@25", code] for code in (0, 3)}


def derived(tmp_path, name, keep=lambda key, index: True, source=SWING, extra=()):
    """A table written from source with the rows that keep refuses left out and extra rows added."""
    lines = []
    for line in source.read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if not fields or keep(fields[0], int(fields[1])):
            lines.append(line)
    path = tmp_path / name
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def between(values, key, index, low, high, celsius):
    """Linear in temperature between the rows of key at low and high C."""
    start, end = values[f"{key}@{low}", index], values[f"{key}@{high}", index]
    return start + (end - start) * (celsius - low) / (high - low)


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's tests")
    image = tmp_path_factory.mktemp("model") / "smoke.vvp"
    sources = [str(ROOT / "model" / f"{block}.sv") for block in BLOCKS] + [str(ROOT / "tests/model_smoke_tb.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return image


def run(image, check, path=TABLE, celsius=None):
    arguments = [] if celsius is None else [f"+temp_c={celsius}"]
    done = subprocess.run(["vvp", "-n", str(image), f"+table={path}", f"+check={check}", *arguments],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def figures(image, check, path=TABLE, celsius=None):
    code, log = run(image, check, path, celsius)
    assert code == 0 and "done = 1" in log and "ERROR" not in log, log
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M):
        found.setdefault(name, []).append(value)
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


def plates(vctrl, c1top, current, seconds, resistance, steps=20000):
    """Both plates after a constant current into vctrl, by RK4 on the two node equations."""
    def slope(state):
        flow = (state[0] - state[1]) / resistance
        return ((current - flow) / C2, flow / C1)

    state, step = (vctrl, c1top), seconds / steps
    for _ in range(steps):
        k1 = slope(state)
        k2 = slope(tuple(s + step / 2 * k for s, k in zip(state, k1)))
        k3 = slope(tuple(s + step / 2 * k for s, k in zip(state, k2)))
        k4 = slope(tuple(s + step * k for s, k in zip(state, k3)))
        state = tuple(s + step / 6 * (a + 2 * b + 2 * c + d) for s, a, b, c, d in zip(state, k1, k2, k3, k4))
    return state


# ---------------------------------------------------------------- ring and dividers

def test_ring_at_band_8_and_v_c_runs_at_the_table_frequency(simulation):
    values, found = table(), figures(simulation, "ring")
    assert float(found["vctrl_v"]) == pytest.approx(values["v_c@25", 0], abs=1e-5)
    assert float(found["ring_hz"]) == pytest.approx(values["f_c@25", 8], rel=1e-3)
    assert float(found["frequency_hz"]) == pytest.approx(values["f_c@25", 8], rel=1e-3)


@pytest.mark.parametrize("check, ratio", [("divider8", 8), ("divider16", 16)])
def test_dividers_divide_by_n_from_the_clear(simulation, check, ratio):
    values, found = table(), figures(simulation, check)
    assert int(found["first_fb_edge"]) == ratio
    assert int(found["ring_edges_per_fb"]) == ratio
    assert int(found["ring_edges_per_fb_next"]) == ratio
    lag = (values["div2_latency_s", 0] + values["div_prog_latency_s", 0]) * 1e12
    assert float(found["first_fb_lag_ps"]) == pytest.approx(lag, abs=0.01)


# ---------------------------------------------------------------- pfd and pump

@pytest.mark.parametrize("check, up, dn", [("pfd_late", 100.0, 0.0), ("pfd_early", 0.0, 100.0)])
def test_pfd_pulses_are_the_offset_plus_the_reset_pulse(simulation, check, up, dn):
    reset = table()["pfd_reset_s", 0] * 1e12
    found = figures(simulation, check)
    assert float(found["up_ps"]) == pytest.approx(up + reset, abs=0.01)
    assert float(found["dn_ps"]) == pytest.approx(dn + reset, abs=0.01)


def test_pump_current_is_trim_steps_with_the_sign_of_up(simulation):
    step, mismatch = table()["pump_step_a@25", 0], table()["pump_mismatch@25", 0]
    found = figures(simulation, "pump")
    assert float(found["up_a"]) == pytest.approx(26 * step * (1 + mismatch / 2), rel=1e-6)
    assert float(found["dn_a"]) == pytest.approx(-26 * step * (1 - mismatch / 2), rel=1e-6)
    assert float(found["disabled_a"]) == 0.0


def test_both_sides_on_leave_the_measured_mismatch(simulation, tmp_path):
    # UP 2 % stronger than DN: both on leave 2 % of the trim current into vctrl
    step = table()["pump_step_a@25", 0]
    path = derived(tmp_path, "mismatch.txt", lambda key, index: key != "pump_mismatch@25", TABLE,
                   ["pump_mismatch@25 0 0.02"])
    found = figures(simulation, "pump", path)
    assert float(found["both_a"]) == pytest.approx(26 * step * 0.02, rel=1e-6)
    assert float(found["up_a"]) == pytest.approx(26 * step * 1.01, rel=1e-6)
    assert float(found["dn_a"]) == pytest.approx(-26 * step * 0.99, rel=1e-6)


def test_each_side_of_the_pump_stops_past_its_own_headroom(simulation):
    step, mismatch = table()["pump_step_a@25", 0], table()["pump_mismatch@25", 0]
    found = figures(simulation, "pump")
    assert float(found["dn_below_a"]) == 0.0
    assert float(found["up_below_a"]) == pytest.approx(26 * step * (1 + mismatch / 2), rel=1e-6)
    assert float(found["up_above_a"]) == 0.0
    assert float(found["dn_above_a"]) == pytest.approx(-26 * step * (1 - mismatch / 2), rel=1e-6)


def test_a_pump_pushing_past_the_headroom_stops_there(simulation):
    values, found = table(), figures(simulation, "headroom")
    assert float(found["up_limit_v"]) == pytest.approx(values["vctrl_max_v@25", 0], abs=1e-9)
    assert float(found["dn_limit_v"]) == pytest.approx(values["vctrl_min_v@25", 0], abs=1e-9)
    # one 10 ps filter tick at the top trim, the limit seen on the next update
    tick = 63 * values["pump_step_a@25", 0] / C2 * 10e-12
    assert 0.0 <= float(found["up_most_v"]) - values["vctrl_max_v@25", 0] <= tick
    assert 0.0 <= values["vctrl_min_v@25", 0] - float(found["dn_least_v"]) <= tick


# ---------------------------------------------------------------- filter and preset

@pytest.mark.parametrize("check, rsel, current, seconds", [("filter", 0, 10e-6, 2e-9), ("filter16", 3, -4e-6, 3e-9)])
def test_filter_step_matches_the_node_equations(simulation, check, rsel, current, seconds):
    found = figures(simulation, check)
    start = float(found["start_vctrl_v"]), float(found["start_c1top_v"])
    assert start == pytest.approx((0.30, 0.30), abs=1e-6)
    vctrl, c1top = plates(*start, current, seconds, R1[rsel])
    assert float(found["vctrl_v"]) == pytest.approx(vctrl, abs=2e-6)
    assert float(found["c1top_v"]) == pytest.approx(c1top, abs=2e-6)
    assert (C1 * (c1top - start[1]) + C2 * (vctrl - start[0])) == pytest.approx(current * seconds, rel=1e-6, abs=0)


def test_preset_ends_are_16_steps_either_side_of_v_c(simulation):
    values, found = table(), figures(simulation, "preset")
    span = 16 * values["preset_step_v@25", 0]
    assert float(found["low_v"]) == pytest.approx(values["v_c@25", 0] - span, abs=1e-5)
    assert float(found["high_v"]) == pytest.approx(values["v_c@25", 0] + span, abs=1e-5)


# ---------------------------------------------------------------- sources and output

def test_reference_edges_follow_period_and_delay(simulation):
    found = figures(simulation, "source")
    assert [float(edge) for edge in found["source_rise_ps"]] == pytest.approx([1000, 5000, 9000, 13100, 17100],
                                                                            abs=0.01)


@pytest.mark.parametrize("check, edge", [("gate_open", "3"), ("gate_shut", "none")])
def test_output_gate_opens_after_two_falling_edges(simulation, check, edge):
    assert figures(simulation, check)["first_ck_edge"] == edge


# ---------------------------------------------------------------- table

def test_the_table_reads(simulation):
    figures(simulation, "table")


@pytest.mark.parametrize("path, message", [
    (CASES / "model_table_garbled.txt", "is not 'key index value'"),
    (CASES / "no_such_table.txt", "cannot open"),
])
def test_a_bad_table_fails(simulation, path, message):
    code, log = run(simulation, "table", path)
    assert code != 0 and message in log, log
    assert "done = 1" not in log


@pytest.mark.parametrize("rows, message", [
    ([("ref_buf_delay_s", 0)], "has no ref_buf_delay_s 0"),
    ([("v_c@100", 0)], "has no v_c@100 0"),
    ([("pump_step_a@0", 0)], "has no pump_step_a@0 0"),
    ([("vctrl_max_v@100", 0)], "has no vctrl_max_v@100 0"),
    ([("f_c@0", 12), ("f_c@25", 12), ("f_c@100", 12)], "holds points of band 12 but not its f_c"),
    ([("f_c@100", 12)], "holds f_c 12 at 2 of its 3 temperatures"),
    ([("f_low@0", 5)], "holds f_low 5 at 2 of its 3 temperatures"),
    ([("temperature", 1)], "has temperature 2 but no temperature 1"),
])
def test_a_missing_row_fails_at_any_temperature(simulation, tmp_path, rows, message):
    path = derived(tmp_path, "missing.txt", lambda name, number: (name, number) not in rows)
    code, log = run(simulation, "table", path)
    assert code != 0 and message in log, log
    assert "done = 1" not in log


# ---------------------------------------------------------------- temperature

def test_the_three_temperature_table_reads(simulation):
    for celsius in (0, 25, 60, 100):
        figures(simulation, "table", SWING, celsius)


def test_two_temperatures_interpolate_in_their_own_order(simulation, tmp_path):
    # The rows of 25 C are dropped and the temperature list is written backwards, so 25 C
    # lies a quarter of the way from 0 C. Weighted from the wrong end, V_c would be 75 %
    # of the way and land 6 mV off.
    values = table(SWING)
    path = derived(tmp_path, "two.txt", lambda name, number: name != "temperature" and not name.endswith("@25"),
                   extra=["temperature  1  100", "temperature  0  0"])
    centre = between(values, "v_c", 0, 0, 100, 25)
    assert abs(centre - between(values, "v_c", 0, 0, 100, 75)) > 5e-3
    found = figures(simulation, "ring", path, 25)
    assert float(found["vctrl_v"]) == pytest.approx(centre, abs=1e-5)
    assert float(found["ring_hz"]) == pytest.approx(between(values, "f_c", 8, 0, 100, 25), rel=1e-3)
    step = between(values, "pump_step_a", 0, 0, 100, 25) * (1 + between(values, "pump_mismatch", 0, 0, 100, 25) / 2)
    assert float(figures(simulation, "pump", path, 25)["up_a"]) == pytest.approx(26 * step, rel=1e-6)


def test_a_band_outside_the_table_loads_and_stops_a_ring_run_on_it(simulation, tmp_path):
    path = derived(tmp_path, "no_band_8.txt", lambda name, number: not (name.startswith("f_") and number == 8))
    code, log = run(simulation, "table", path)
    assert code == 0 and "done = 1" in log, log
    code, log = run(simulation, "ring", path)
    assert code != 0 and "ring run on band 8, which the table does not hold" in log, log


def test_temperatures_out_of_order_fail(simulation, tmp_path):
    path = derived(tmp_path, "descending.txt", lambda name, number: name != "temperature",
                   extra=["temperature  0  100", "temperature  1  0", "temperature  2  25"])
    code, log = run(simulation, "table", path)
    assert code != 0 and "do not ascend" in log, log


@pytest.mark.parametrize("path, celsius, message", [
    (SWING, 101, "is outside"),
    (SWING, -1, "is outside"),
    (TABLE, 26, "holds 25 C only"),
])
def test_a_temperature_outside_the_table_fails(simulation, path, celsius, message):
    code, log = run(simulation, "table", path, celsius)
    assert code != 0 and message in log, log
    assert "done = 1" not in log


def test_ring_and_preset_follow_the_temperature_during_a_run(simulation):
    values, found = table(SWING), figures(simulation, "warming", SWING, 25)
    assert [float(v) for v in found["vctrl_v"]] == pytest.approx([values["v_c@25", 0], values["v_c@100", 0]], abs=1e-5)
    assert [float(f) for f in found["ring_hz"]] == pytest.approx([values["f_c@25", 8], values["f_c@100", 8]], rel=1e-3)
    assert [float(a) for a in found["up_a"]] == pytest.approx(
        [26 * values[f"pump_step_a@{temp}", 0] * (1 + values[f"pump_mismatch@{temp}", 0] / 2) for temp in (25, 100)],
        rel=1e-6)


def test_a_released_ring_on_a_band_without_a_curve_is_flagged(simulation, tmp_path):
    values = table(SWING)
    path = derived(tmp_path, "flat.txt", lambda name, number: not (number == 8 and name.split("@")[0] in
                                                                   ("f_020", "f_low", "f_high", "f_050")))
    code, log = run(simulation, "uncovered", path, 25)
    assert code == 0 and "done = 1" in log, log
    found = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    assert float(found["held_vctrl_v"]) < values["v_c@25", 0] - 0.05
    assert float(found["held_frequency_hz"]) == pytest.approx(values["f_c@25", 8], rel=1e-6)
    assert (found["uncovered_before"], found["uncovered_after"]) == ("0", "1")
    assert "ring released on band 8, which has no tuning curve" in log


# ---------------------------------------------------------------- band table bench

def test_band_table_is_monotonic_in_band_and_vctrl():
    values = table()
    levels = ["f_020@25", "f_low@25", "f_c@25", "f_high@25", "f_050@25"]
    for band in range(16):
        row = [values[level, band] for level in levels]
        assert row == sorted(row) and len(set(row)) == len(row)
        if band:
            assert all(values[level, band] > values[level, band - 1] for level in levels)
    assert 0.20 < values["v_low@25", 0] < values["v_c@25", 0] < values["v_high@25", 0] < 0.50


# ---------------------------------------------------------------- restart latency

RESTART_ROWS = ["restart_s@0 5 300e-12", "restart_s@0 12 150e-12", "restart_s@25 6 310e-12",
                "restart_s@25 11 160e-12", "restart_s@100 7 320e-12", "restart_s@100 9 170e-12"]


def test_a_single_restart_figure_holds_on_every_band(simulation):
    found = figures(simulation, "restart", TABLE, 25)
    assert float(found["restart_ps"]) == pytest.approx(table()["restart_s", 0] * 1e12, abs=0.01)


@pytest.mark.parametrize("celsius, expected", [
    (25, 310.0),                          # band 8: band 6 is nearer than band 11
    (100, 320.0),                         # bands 7 and 9 tie: the lower one
    (50, 310.0 + 10.0 * 25 / 75),         # linear between 25 and 100 C
    (0, 300.0),                           # band 5 (3 away) before band 12 (4 away)
])
def test_the_restart_comes_from_the_nearest_band_at_each_temperature(simulation, tmp_path, celsius, expected):
    path = derived(tmp_path, "restart_rows.txt", lambda key, index: key != "restart_s", extra=RESTART_ROWS)
    found = figures(simulation, "restart", path, celsius)
    assert float(found["restart_ps"]) == pytest.approx(expected, abs=0.01)


def test_a_temperature_without_restart_rows_fails(simulation, tmp_path):
    path = derived(tmp_path, "restart_gap.txt", lambda key, index: key != "restart_s",
                   extra=[row for row in RESTART_ROWS if not row.startswith("restart_s@100")])
    code, log = run(simulation, "restart", path, 25)
    assert code != 0 or "has no restart_s@100" in log
    assert "has no restart_s@100" in log
