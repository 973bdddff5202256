# ----------------------------------------------------------------------------
# test_flow.py: report parsing of the flow bench
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from flow import (FIGURES_FILE, METRICS_FILE, ROUTE_DRC, ROUTE_LOG, BenchError, parse_figures,
                  parse_metrics, read_run, route_violations, timing)

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def run_folder(root, figures="figures_slow_first.rpt", metrics="report_complete.json",
               route="route_clean.log", drc=None):
    """A flow work folder laid out as ORFS leaves it, from the case files."""
    for case, name in ((figures, FIGURES_FILE), (metrics, METRICS_FILE), (route, ROUTE_LOG), (drc, ROUTE_DRC)):
        if case is None:
            continue
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, path)
    return root


# ---------------------------------------------------------------- timing

def test_worst_corner_slack_in_ns():
    figures, corners = timing(parse_figures(text("figures_slow_first.rpt")))
    assert figures["setup_slack_ns"] == pytest.approx(-0.0125)
    assert figures["hold_slack_ns"] == pytest.approx(0.00875)
    assert figures["window_slack_ns"] == pytest.approx(0.064)
    assert figures["window_setup_slack_ns"] == pytest.approx(0.064)
    assert corners["fast"]["hold_path"].startswith("pulse_check.up_sync[0]")
    assert corners["slow"]["setup_slack_ps"] == pytest.approx(-12.5)


def test_worst_corner_with_sections_swapped():
    figures, corners = timing(parse_figures(text("figures_fast_first.rpt")))
    assert figures["setup_slack_ns"] == pytest.approx(-0.040)
    assert figures["hold_slack_ns"] == pytest.approx(-0.003)
    assert figures["window_slack_ns"] == pytest.approx(0.064)
    assert corners["fast"]["setup_path"].endswith("counter_a.count[0]$_DFFE_PP0P_/D")


def test_derate_is_the_smaller_side():
    figures, _ = timing(parse_figures(text("figures_slow_first.rpt")))
    assert figures["derate_late_pct"] == pytest.approx(5.0)
    assert figures["derate_early_pct"] == pytest.approx(4.8)
    assert figures["derate_pct"] == pytest.approx(4.8)
    figures, _ = timing(parse_figures(text("figures_fast_first.rpt")))
    assert figures["derate_pct"] == pytest.approx(5.0)


def test_power_is_the_larger_corner():
    figures, _ = timing(parse_figures(text("figures_slow_first.rpt")))
    assert figures["power_uw"] == pytest.approx(1406.25)


def test_missing_derate_section_fails():
    with pytest.raises(BenchError, match="derate"):
        parse_figures(text("figures_no_derate.rpt"))


def test_missing_corner_fails():
    only_slow = text("figures_slow_first.rpt").split("[corner fast]")[0]
    with pytest.raises(BenchError, match="fast"):
        parse_figures(only_slow)


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="hold_slack_ps"):
        timing(parse_figures(text("figures_garbled.rpt")))
    with pytest.raises(BenchError, match="garbled"):
        parse_figures("setup_slack_ps 1.0\n" + text("figures_slow_first.rpt"))
    with pytest.raises(BenchError, match="twice"):
        parse_figures(text("figures_slow_first.rpt") + "\n[derate]\nlate_pct 5.0\n")


# ---------------------------------------------------------------- metrics

def test_area_cells_and_utilisation():
    figures = parse_metrics(text("report_complete.json"))
    assert figures == pytest.approx({"area_um2": 452.36, "cells": 4012, "utilisation_pct": 43.75})


def test_missing_or_garbled_metrics_fail():
    with pytest.raises(BenchError, match="area"):
        parse_metrics(text("report_no_area.json"))
    with pytest.raises(BenchError, match="JSON"):
        parse_metrics(text("report_garbled.json"))


# ---------------------------------------------------------------- routing

def test_last_violation_count_is_taken():
    assert route_violations(text("route_clean.log"), None) == 0
    assert route_violations(text("route_three.log"), text("route_three_drc.rpt")) == 3


def test_count_must_match_the_drc_report():
    with pytest.raises(BenchError, match="lists 3"):
        route_violations(text("route_clean.log"), text("route_three_drc.rpt"))
    with pytest.raises(BenchError, match="no DRC report"):
        route_violations(text("route_three.log"), None)


def test_unfinished_or_garbled_route_fails():
    with pytest.raises(BenchError, match="final violation count"):
        route_violations(text("route_unfinished.log"), None)
    with pytest.raises(BenchError, match="garbled"):
        route_violations(text("route_garbled.log"), None)


# ---------------------------------------------------------------- whole run

def test_whole_run_is_read(tmp_path):
    figures, _ = read_run(run_folder(tmp_path, route="route_three.log", drc="route_three_drc.rpt"))
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(-0.0125)
    assert figures["cells"] == 4012


def test_run_without_figures_fails(tmp_path):
    with pytest.raises(BenchError, match="6_figures.rpt"):
        read_run(run_folder(tmp_path, figures=None))


def test_run_with_a_section_missing_fails(tmp_path):
    with pytest.raises(BenchError, match="derate"):
        read_run(run_folder(tmp_path, figures="figures_no_derate.rpt"))


def test_garbled_run_fails(tmp_path):
    with pytest.raises(BenchError):
        read_run(run_folder(tmp_path, figures="figures_garbled.rpt"))
