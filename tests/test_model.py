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
BLOCKS = ["wimtoc_table", "ref_source", "ref_buf", "vco", "div2", "div_prog", "pfd", "cp", "vc_ref", "lpf",
          "out_buf", "wimtoc_core"]
C1, C2 = 20e-12, 0.4e-12
R1     = {0: 5.23e3, 3: 7.39e3}


def table(path=TABLE):
    values = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, index, value = line.split()
            values[key, int(index)] = float(value)
    return values


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the model's tests")
    image = tmp_path_factory.mktemp("model") / "smoke.vvp"
    sources = [str(ROOT / "model" / f"{block}.sv") for block in BLOCKS] + [str(ROOT / "tests/model_smoke_tb.sv")]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return image


def run(image, check, path=TABLE):
    done = subprocess.run(["vvp", "-n", str(image), f"+table={path}", f"+check={check}"],
                          capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def figures(image, check):
    code, log = run(image, check)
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
    assert float(found["vctrl_v"]) == pytest.approx(values["v_c", 0], abs=1e-5)
    assert float(found["ring_hz"]) == pytest.approx(values["f_c", 8], rel=1e-3)
    assert float(found["frequency_hz"]) == pytest.approx(values["f_c", 8], rel=1e-3)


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
    step = table()["pump_step_a", 0]
    found = figures(simulation, "pump")
    assert float(found["up_a"]) == pytest.approx(26 * step, rel=1e-5)
    assert float(found["dn_a"]) == pytest.approx(-26 * step, rel=1e-5)
    assert float(found["both_a"]) == 0.0
    assert float(found["disabled_a"]) == 0.0


# ---------------------------------------------------------------- filter and preset

@pytest.mark.parametrize("check, rsel, current, seconds", [("filter", 0, 10e-6, 2e-9), ("filter16", 3, -4e-6, 3e-9)])
def test_filter_step_matches_the_node_equations(simulation, check, rsel, current, seconds):
    found = figures(simulation, check)
    start = float(found["start_vctrl_v"]), float(found["start_c1top_v"])
    assert start == pytest.approx((0.30, 0.30), abs=1e-6)
    vctrl, c1top = plates(*start, current, seconds, R1[rsel])
    assert float(found["vctrl_v"]) == pytest.approx(vctrl, abs=2e-6)
    assert float(found["c1top_v"]) == pytest.approx(c1top, abs=2e-6)
    assert (C1 * (c1top - start[1]) + C2 * (vctrl - start[0])) == pytest.approx(current * seconds, rel=1e-6)


def test_preset_ends_are_16_steps_either_side_of_v_c(simulation):
    values, found = table(), figures(simulation, "preset")
    span = 16 * values["preset_step_v", 0]
    assert float(found["low_v"]) == pytest.approx(values["v_c", 0] - span, abs=1e-5)
    assert float(found["high_v"]) == pytest.approx(values["v_c", 0] + span, abs=1e-5)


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
    (CASES / "model_table_missing_key.txt", "has no"),
    (CASES / "model_table_garbled.txt", "is not 'key index value'"),
    (CASES / "no_such_table.txt", "cannot open"),
])
def test_a_bad_table_fails(simulation, path, message):
    code, log = run(simulation, "table", path)
    assert code != 0 and message in log, log
    assert "done = 1" not in log


# ---------------------------------------------------------------- band table bench

def test_band_table_guesses_pass_through_the_bands_bench_ends():
    import model_table
    assert model_table.guess(0, 0.20) == pytest.approx(model_table.BAND0_LOW, rel=1e-9)
    assert model_table.guess(15, 0.50) == pytest.approx(model_table.BAND15_HIGH, rel=1e-9)
    assert model_table.guess(3, 0.35) < model_table.guess(4, 0.35) < model_table.guess(4, 0.40)


def test_band_table_is_monotonic_in_band_and_vctrl():
    values = table()
    levels = ["f_020", "f_low", "f_c", "f_high", "f_050"]
    for band in range(16):
        row = [values[level, band] for level in levels]
        assert row == sorted(row) and len(set(row)) == len(row)
        if band:
            assert all(values[level, band] > values[level, band - 1] for level in levels)
    assert 0.20 < values["v_low", 0] < values["v_c", 0] < values["v_high", 0] < 0.50
