# ----------------------------------------------------------------------------
# test_logic_bench.py: verdict and count parsing of the logic bench
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from logic import CASES as RUN_CASES
from logic import CLOSED, POWER_UPS, RESET, ROOT, BenchError, case_lines, parse_unknowns, parse_verdict, tally, total_unknowns

CASES = Path(__file__).resolve().parent / "cases"


def text(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- verdicts

def test_passing_case_reads_pass():
    assert parse_verdict(text("logic_case_pass.txt"), "cold_n8") == (True, "")


def test_failing_case_keeps_its_reason():
    passed, reason = parse_verdict(text("logic_case_fail.txt"), "ref_lost_return")
    assert not passed
    assert reason == "lor rose 11 fb_clk cycles after the lost edge"


def test_missing_verdict_fails():
    with pytest.raises(BenchError, match="no verdict"):
        parse_verdict(text("logic_case_missing.txt"), "cold_n8")


def test_garbled_verdict_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_verdict(text("logic_case_garbled.txt"), "cold_n8")


def test_duplicated_verdict_fails():
    with pytest.raises(BenchError, match="2 verdicts"):
        parse_verdict(text("logic_case_duplicate.txt"), "standby_wake_n8")


def test_verdict_of_another_case_fails():
    with pytest.raises(BenchError, match="cold_n8"):
        parse_verdict(text("logic_case_pass.txt"), "cold_n16")


def test_pass_with_reason_and_fail_without_fail():
    with pytest.raises(BenchError):
        parse_verdict("CASE cold_n8 PASS but slow\n", "cold_n8")
    with pytest.raises(BenchError):
        parse_verdict("CASE cold_n8 FAIL\n", "cold_n8")


# ---------------------------------------------------------------- unknown outputs

def test_unknown_count_is_read():
    assert parse_unknowns(text("logic_reset_unknown.txt")) == 6080
    assert parse_unknowns("INFO samples 1520\nunknown_outputs = 0\n") == 0


def test_garbled_or_missing_unknown_count_fails():
    with pytest.raises(BenchError, match="garbled"):
        parse_unknowns(text("logic_reset_garbled.txt"))
    with pytest.raises(BenchError):
        parse_unknowns("INFO samples 1520\n")
    with pytest.raises(BenchError):
        parse_unknowns("unknown_outputs = 0\nunknown_outputs = 3\n")


def test_power_ups_are_summed():
    clean = "INFO samples 1009\nunknown_outputs = 0\n"
    assert total_unknowns([text("logic_reset_unknown.txt"), text("logic_reset_standby.txt")]) == 6080 + 1508
    assert total_unknowns([text("logic_reset_standby.txt"), text("logic_reset_unknown.txt")]) == 6080 + 1508
    assert total_unknowns([clean, text("logic_reset_standby.txt")]) == 1508
    assert total_unknowns([clean, clean]) == 0


def test_garbled_or_missing_power_up_fails():
    with pytest.raises(BenchError, match="garbled"):
        total_unknowns([text("logic_reset_standby.txt"), text("logic_reset_garbled.txt")])
    with pytest.raises(BenchError):
        total_unknowns([text("logic_reset_standby.txt"), "INFO samples 1009\n"])
    with pytest.raises(BenchError):
        total_unknowns([])


def test_reset_test_has_a_standby_power_up():
    bench = (ROOT / RESET).read_text()
    standby = [arguments for arguments in POWER_UPS.values() if "+standby_power_up" in arguments]
    assert len(POWER_UPS) == 2 and len(standby) == 1
    assert '$test$plusargs("standby_power_up")' in bench


# ---------------------------------------------------------------- tally

def test_tally_counts_in_both_orders():
    rows = [("cold_n8", True, ""), ("ring_low_1p0", False, "lock rose 1 times"), ("cold_n16", False, "x")]
    assert tally(rows) == (1, 2)
    assert tally(rows[::-1]) == (1, 2)
    assert tally([("cold_n8", True, ""), ("cold_n10", True, ""), ("nsel_change", False, "y")]) == (2, 1)
    assert tally([("nsel_change", False, "y"), ("cold_n8", True, ""), ("cold_n10", True, "")]) == (2, 1)


def test_duplicated_case_fails():
    with pytest.raises(BenchError, match="cold_n8"):
        tally([("cold_n8", True, ""), ("cold_n16", True, ""), ("cold_n8", False, "z")])


def test_case_lines_carry_the_reason():
    assert case_lines([("cold_n8", True, ""), ("ring_low_1p0", False, "lock rose 1 times")]) == [
        "cold_n8 PASS", "ring_low_1p0 FAIL lock rose 1 times"]


# ---------------------------------------------------------------- case list

def test_every_listed_case_is_in_the_testbench():
    import model
    bench = re.findall(r'case_name == "(\w+)"', (ROOT / CLOSED).read_text())
    assert len(bench) == len(set(bench))
    assert set(RUN_CASES) <= set(bench)
    assert set(bench) == set(RUN_CASES) | set(model.CASES)
