# ----------------------------------------------------------------------------
# test_model_bench.py: parsing and figures of the model bench
# ----------------------------------------------------------------------------

import math

import pytest

import model
import model_table
from wimtoc.measure import MeasureError

R1, C1, C2 = 5.23e3, 20e-12, 0.4e-12


def admittance(frequency, r1=R1, c1=C1, c2=C2):
    s = 2j * math.pi * frequency
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def admittance_log(codes=model_table.RSEL_CODES, scale=1.0):
    lines = []
    for code in codes:
        for label, frequency in (("low", model_table.F_LOW), ("mid", model_table.F_MID), ("high", model_table.F_HIGH)):
            value = admittance(frequency, r1=R1 * (1 + 0.1 * code) * scale)
            lines.append(f"ADMITTANCE {code} {label} {value.real:.9e} {value.imag:.9e}")
    return "\n".join(lines)


# ---------------------------------------------------------------- table

def test_table_values_reads_keys_and_comments():
    values = model.table_values("# banner\nv_c@25  0  0.351  # preset\nf_c@0  12  4.4e9\n")
    assert values == {("v_c@25", 0): 0.351, ("f_c@0", 12): 4.4e9}


@pytest.mark.parametrize("text", ["v_c@25 0\n", "v_c@25 x 0.35\n", "v_c@25 0 volts\n",
                                  "v_c@25 0 0.35\nv_c@25 0 0.36\n", "v_c@25 0 0.35 0.36\n"])
def test_a_garbled_table_fails(text):
    with pytest.raises(model.BenchError):
        model.table_values(text)


# ---------------------------------------------------------------- filter

def test_filter_values_recover_a_series_r_c_with_its_ripple_capacitor():
    found = model_table.filter_values(admittance_log())
    for code in model_table.RSEL_CODES:
        r1, c1, c2 = found[code]
        assert r1 == pytest.approx(R1 * (1 + 0.1 * code), rel=1e-4)
        assert c1 == pytest.approx(C1, rel=1e-4, abs=0)
        assert c2 == pytest.approx(C2, rel=1e-4, abs=0)


def test_filter_values_fail_on_a_missing_point():
    with pytest.raises(MeasureError, match="missing"):
        model_table.filter_values(admittance_log(codes=(0, 1, 2)))


def test_filter_values_fail_on_a_negative_resistance():
    with pytest.raises(MeasureError):
        model_table.filter_values(admittance_log(scale=-1.0))


# ---------------------------------------------------------------- notes

LOOP_TEXT = ("INFO LOOP cold TEMP_C 0 RATIO 8 BAND 2 TRIM 27 DIFF 80 RSEL 0 VCTRL_V 0.35 "
             "KVCO_HZ_PER_V 2.6e9 ICP_A 3.0e-5 R1_OHM 5230 C1_F 2e-11 C2_F 4e-13 FREF_HZ 2.5e8")


def case_text(cold=1.9, relock=0.45, violations=0, loop=LOOP_TEXT, extra="", margin=150.0):
    return "\n".join([f"INFO COLD_LOCK_US {cold}", f"INFO LOCK_TIME_US {cold}", f"INFO RELOCK_TIME_US {relock}",
                      loop, f"INFO VIOLATIONS {violations}", f"INFO WINDOW_MARGIN_PS {margin}", extra])


def test_loop_points_read_every_field():
    (label, point), = model.loop_points(model.case_notes(LOOP_TEXT), "case")
    assert label == "cold"
    assert point["RATIO"] == 8 and point["ICP_A"] == 3.0e-5 and point["KVCO_HZ_PER_V"] == 2.6e9


@pytest.mark.parametrize("text", [LOOP_TEXT.replace(" ICP_A 3.0e-5", ""),
                                  LOOP_TEXT.replace("3.0e-5", "30u"),
                                  LOOP_TEXT + " EXTRA"])
def test_a_garbled_loop_note_fails(text):
    with pytest.raises(model.BenchError):
        model.loop_points(model.case_notes(text), "case")


def test_response_of_the_plan_loop():
    (_, point), = model.loop_points(model.case_notes(LOOP_TEXT), "case")
    bandwidth, peaking = model.response(point)
    assert bandwidth == pytest.approx(11.9, abs=0.06)
    assert 0.5 < peaking < 2.0


def test_a_repeated_or_missing_single_note_fails():
    with pytest.raises(model.BenchError):
        model.single(model.case_notes("INFO VIOLATIONS 0\nINFO VIOLATIONS 1"), "VIOLATIONS", "case")
    with pytest.raises(model.BenchError):
        model.single(model.case_notes("INFO LOOP x"), "VIOLATIONS", "case")


# ---------------------------------------------------------------- figures

def results(**changes):
    found = {}
    for name in model.CASES:
        text = changes.get(name, case_text())
        found[name] = (True, "", model.case_notes(text))
    return found


def test_figures_take_the_worst_times_in_both_orders():
    names = [name for name in model.RELOCK_CASES if name in model.COLD_CASES]
    first = results(**{names[0]: case_text(cold=2.2, relock=0.58), names[-1]: case_text(cold=1.5, relock=0.30)})
    second = results(**{names[0]: case_text(cold=1.5, relock=0.30), names[-1]: case_text(cold=2.2, relock=0.58)})
    for found in (model.figures(first), model.figures(second)):
        assert found["cold"][0] == 2.2
        assert found["relock"][0] == 0.58


def test_figures_take_the_least_window_margin_in_both_orders():
    first = results(cold_n8=case_text(margin=93.8), swing_up_n16=case_text(margin=-12.5))
    second = results(cold_n8=case_text(margin=-12.5), swing_up_n16=case_text(margin=93.8))
    assert model.figures(first)["margin"] == (-12.5, "swing_up_n16")
    assert model.figures(second)["margin"] == (-12.5, "cold_n8")


def test_a_lock_case_without_a_window_margin_fails():
    with pytest.raises(model.BenchError, match="WINDOW_MARGIN_PS"):
        model.figures(results(swing_down_n8=case_text().replace("INFO WINDOW_MARGIN_PS 150.0", "")))
    with pytest.raises(model.BenchError, match="WINDOW_MARGIN_PS"):
        model.figures(results(cold_n16=case_text(margin="150 ps")))
    untimed = results(ref_outside_bands=case_text().replace("INFO WINDOW_MARGIN_PS 150.0", ""))
    assert model.figures(untimed)["margin"][0] == 150.0


def test_figures_sum_violations_and_read_the_failure_case():
    found = results(cold_n8=case_text(violations=2), swing_up_n16=case_text(violations=1))
    found[model.FAIL_CASE] = (False, "no calibration failure flagged", found[model.FAIL_CASE][2])
    figures = model.figures(found)
    assert figures["violations"] == 3
    assert figures["flagged"] == 0
    assert model.figures(results())["flagged"] == 1


def test_bandwidth_is_the_value_nearest_a_limit():
    wide = LOOP_TEXT.replace("ICP_A 3.0e-5", "ICP_A 4.5e-5")
    narrow = LOOP_TEXT.replace("ICP_A 3.0e-5", "ICP_A 1.2e-5")
    figures = model.figures(results(cold_n8=case_text(loop=wide), cold_n16=case_text(loop=narrow)))
    narrow_bandwidth = model.response(model.loop_points(model.case_notes(narrow), "c")[0][1])[0]
    wide_bandwidth = model.response(model.loop_points(model.case_notes(wide), "c")[0][1])[0]
    expected = min((narrow_bandwidth, wide_bandwidth), key=lambda value: min(value - 6, 15 - value))
    assert figures["bandwidth"] == pytest.approx(expected)


def test_figures_fail_on_a_missing_case_or_a_missing_relock():
    found = results()
    del found["swing_up_n8"]
    with pytest.raises(model.BenchError, match="not run"):
        model.figures(found)
    broken = results(swing_down_n16="INFO COLD_LOCK_US 1.9\n" + LOOP_TEXT + "\nINFO VIOLATIONS 0")
    with pytest.raises(model.BenchError, match="relock"):
        model.figures(broken)


def test_the_report_says_plainly_when_the_band_move_never_relocked(capsys):
    untimed = results()
    model.report(model.figures(untimed), untimed)
    out = capsys.readouterr().out
    assert "band move at wake, band_move_n8: no relock after a band move, so no time (model)" in out
    assert "band_move_relock_us" not in out
    timed = results(band_move_n8=case_text(extra="INFO BAND_MOVE_RELOCK_US 0.66"))
    model.report(model.figures(timed), timed)
    out = capsys.readouterr().out
    assert "relock in 0.6600 us, beyond the 0.6 us relock limit" in out and "band_move_relock_us = 0.6600" in out


# ---------------------------------------------------------------- short bench

def short_results(**changes):
    return {name: (True, "", model.case_notes(changes.get(name, case_text()))) for name in model.SHORT_CASES}


def test_the_short_bench_takes_the_bandwidth_nearest_a_limit_in_both_orders():
    doubled = LOOP_TEXT.replace("ICP_A 3.0e-5", "ICP_A 6.0e-5")
    doubled_bandwidth = model.response(model.loop_points(model.case_notes(doubled), "c")[0][1])[0]
    plan_bandwidth = model.response(model.loop_points(model.case_notes(LOOP_TEXT), "c")[0][1])[0]
    assert doubled_bandwidth > 15 > plan_bandwidth > 6
    for order in ((doubled, LOOP_TEXT), (LOOP_TEXT, doubled)):
        found = model.short_figures(short_results(cold_n8=case_text(loop=order[0]), cold_n16=case_text(loop=order[1])))
        assert found["bandwidth"] == pytest.approx(doubled_bandwidth)


def test_the_short_bench_takes_the_later_cold_start():
    found = model.short_figures(short_results(cold_n8=case_text(cold=2.3), cold_n16=case_text(cold=1.7)))
    assert found["cold"] == (2.3, "cold_n8")


def test_the_short_bench_fails_without_a_case_or_a_lock():
    found = short_results()
    del found["cold_n16"]
    with pytest.raises(model.BenchError, match="not run"):
        model.short_figures(found)
    with pytest.raises(model.BenchError, match="never locked"):
        model.short_figures(short_results(cold_n16="INFO VIOLATIONS 0"))
