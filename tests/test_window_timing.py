# ----------------------------------------------------------------------------
# test_window_timing.py: count windows sampled with flip-flop timing
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import logic
import model
from wimtoc import liberty
from wimtoc.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
TABLE = CASES / "logic_table_tt.txt"

# At N = 16 the locked ring runs at 4.0 GHz, so d2 falls 250 ps after the rising edge that
# div_prog's latency (53.1 ps in the table) puts ahead of fb_clk, and the reference.
HALF_D2_PS   = 250.0
DIV_PROG_PS  = 53.1


# ---------------------------------------------------------------- closed loop

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    out = tmp_path_factory.mktemp("window_timing")
    rtl, sources = logic.design_sources()
    return out, logic.compile_bench(out, "closed_loop", rtl + sources + [logic.ROOT / logic.CLOSED])


def margin(bench, name, lines):
    out, image = bench
    table = out / f"{name}.txt"
    table.write_text(TABLE.read_text() + "\n" + "\n".join(lines) + "\n")
    text = logic.simulate(out, image, name, ["+case=cold_n16", f"+table={table}", "+end_us=4"])
    passed, reason = logic.parse_verdict(text, "cold_n16")
    notes = model.case_notes(text)
    return passed, reason, (model.single(notes, "WINDOW_MARGIN_PS", name) if "WINDOW_MARGIN_PS" in notes else None)


def timing(clock_to_out_ps, setup_ps, hold_ps=15.0):
    return [f"window_clock_to_out_s 0 {clock_to_out_ps}e-12", f"window_setup_s 0 {setup_ps}e-12",
            f"window_hold_s 0 {hold_ps}e-12"]


def test_the_margin_is_half_a_d2_period_less_the_path(bench):
    passed, reason, found = margin(bench, "nominal", timing(40.0, 6.0))
    assert passed, reason
    # the first windows after the release still carry some 20 ps of its phase error
    assert HALF_D2_PS - DIV_PROG_PS - 40.0 - 6.0 - 30.0 < found < HALF_D2_PS - DIV_PROG_PS - 40.0 - 6.0 + 5.0


def test_the_margin_falls_by_a_longer_clock_to_out_and_setup(bench):
    _, _, base = margin(bench, "base", timing(40.0, 6.0))
    _, _, later = margin(bench, "later", timing(90.0, 6.0))
    _, _, setup = margin(bench, "setup", timing(40.0, 12.0))
    assert base - later == pytest.approx(50.0, abs=0.5)
    assert base - setup == pytest.approx(6.0, abs=0.5)


def test_bits_inside_the_setup_window_give_a_negative_margin(bench):
    _, _, found = margin(bench, "inside", timing(HALF_D2_PS - DIV_PROG_PS - 3.0, 6.0))
    assert found < 0.0


def test_the_counters_take_the_delayed_bits(bench):
    # bits that reach the d2 flip-flops five reference periods late leave every window
    # open at its read, so no calibration count is right and the loop never locks
    passed, _, _ = margin(bench, "past_read", timing(20000.0, 6.0))
    assert not passed


def test_a_table_without_the_timing_leaves_the_windows_untimed(bench):
    passed, reason, found = margin(bench, "untimed", [])
    assert passed, reason
    assert found is None


# ---------------------------------------------------------------- liberty

LIBRARY = """
library (demo) {
  time_unit : "1ps";
  cell (DFFHQNx1_ASAP7_75t_L) {
    pin (QN) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("10, 40");
          index_2 ("0.72, 1.44");
          values ( \\
            "20, 30", \\
            "40, 50" \\
          );
        }
        cell_fall (delay_template) {
          index_1 ("10, 40");
          index_2 ("0.72, 1.44");
          values ("10, 12", "44, 46");
        }
      }
    }
  }
  cell (DFFLQNx1_ASAP7_75t_L) {
    pin (D) {
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("1, 2", "3, 17");
        }
        fall_constraint (constraint_template) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("1, 2", "3, 4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("5, 6", "7, 8");
        }
        fall_constraint (constraint_template) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("5, 6", "7, 9");
        }
      }
    }
  }
}
"""


def test_liberty_takes_the_later_of_rise_and_fall_at_the_point():
    clock_to_out, setup, hold = liberty.window_timing(LIBRARY, transition=40.0, load=1.44)
    assert clock_to_out == pytest.approx(50e-12)
    assert setup == pytest.approx(9e-12)
    assert hold == pytest.approx(17e-12)


def test_liberty_interpolates_between_points_in_both_indices():
    found = liberty.table(liberty._groups(LIBRARY, "cell_rise")[0])
    assert liberty.lookup(found, 25.0, 0.72) == pytest.approx(30.0)
    assert liberty.lookup(found, 10.0, 1.08) == pytest.approx(25.0)
    assert liberty.lookup(found, 25.0, 1.08) == pytest.approx(35.0)


def test_liberty_in_nanoseconds_scales():
    clock_to_out, _, _ = liberty.window_timing(LIBRARY.replace('"1ps"', '"1ns"'), transition=40.0, load=1.44)
    assert clock_to_out == pytest.approx(50e-9)


@pytest.mark.parametrize("text, message", [
    (LIBRARY.replace("setup_falling", "setup_rising"), "no setup_falling arc"),
    (LIBRARY.replace('values ("5, 6", "7, 8");', 'values ("5, 6", "7");'), "3 values"),
    (LIBRARY.replace("cell (DFFLQNx1_ASAP7_75t_L)", "cell (nokit_dff)"), "0 cells"),
    (LIBRARY.replace('time_unit : "1ps";', ""), "time_unit"),
    (LIBRARY[:len(LIBRARY) // 2], "not closed"),
])
def test_a_garbled_or_short_liberty_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        liberty.window_timing(text, transition=40.0, load=1.44)


def test_a_point_outside_the_grid_fails():
    with pytest.raises(MeasureError, match="outside"):
        liberty.window_timing(LIBRARY, transition=80.0, load=1.44)


def test_the_kit_libraries_read_at_every_corner():
    found = {corner: liberty.window_timing(liberty.corner_library(corner)) for corner in ("ss", "tt", "ff")}
    assert found["ss"][0] > found["tt"][0] > found["ff"][0] > 20e-12
    assert all(0 < setup < 30e-12 and 0 < hold < 40e-12 for _, setup, hold in found.values())
    with pytest.raises(MeasureError, match="no library"):
        liberty.corner_library("nokit")
