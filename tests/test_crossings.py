# ----------------------------------------------------------------------------
# test_crossings.py: the crossings table's reading of make crossings' run folders
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
TWO = ["ss_cold", "ff_hot_low"]

spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.fixture(scope="module")
def rows():
    return crossings.margins.read_rows()


def test_the_project_crossings_are_four():
    names = [name for name, _ in crossings.read_corners()]
    assert names == ["ss_cold", "ff_hot_low", "ss_fast_passives", "ff_slow_passives"]


def test_corner_descriptions():
    corners = crossings.read_corners(CASES / "two_corners.toml")
    assert corners[1] == ("ff_hot_low", "ff, 0.665 V, 100 C, rscale 0.85, cscale 0.9")


def test_reads_each_corner_and_point_apart():
    found = crossings.read_out(CASES / "out_a", TWO)
    assert found["ss_cold"]["cp"]["temp_0"]["mismatch_max_pct"] == "0.8"
    assert found["ff_hot_low"]["cp"]["temp_100"]["mismatch_max_pct"] == "2.5"
    assert found["ff_hot_low"]["vco_gain"][""]["kvco_band8_mid_ghz_per_v"] == "2.2"
    assert crossings.cell(found["ss_cold"], "cp") == ("temp 0: mismatch_max_pct 0.8, leak_off_na 0.1; "
                                                      "temp 100: mismatch_max_pct 1.2, leak_off_na 0.1")


def test_row_takes_its_worst_point_in_either_order(rows):
    values = crossings.read_row_values(CASES / "out_a" / "spec" / "values.csv", rows)
    assert values["pump_match", "ss_cold"] == [0.8, 1.2]            # worst last
    assert values["pump_match", "ff_hot_low"] == [2.5, 0.5]         # worst first
    assert crossings.row_cell(values["pump_match", "ss_cold"], rows["pump_match"]) == "1.2 %, met"
    assert crossings.row_cell(values["pump_match", "ff_hot_low"], rows["pump_match"]) == "2.5 %, MISSED"


def test_table_keeps_each_crossing_in_its_column(rows):
    corners = crossings.read_corners(CASES / "two_corners.toml")
    lines, missing = crossings.table(corners, crossings.read_out(CASES / "out_a", TWO),
                                     crossings.read_row_values(CASES / "out_a" / "spec" / "values.csv", rows), rows)
    assert missing == ["ss_cold: vco_gain"]
    at = lines.index("   * - band_dac, vco_gm, ring5 (vco_gain)")
    assert lines[at + 1] == "     - no figures"
    assert lines[at + 2].startswith("     - kvco_band2_mid_ghz_per_v 1.1, kvco_band8_mid_ghz_per_v 2.2")
    at = lines.index("   * - row pump_match (at most 2 %)")
    assert lines[at + 1:at + 3] == ["     - 1.2 %, met", "     - 2.5 %, MISSED"]


def test_a_later_folder_stands_for_a_mended_bench(rows):
    found = crossings.read_outs([CASES / "out_a", CASES / "out_b"], TWO)
    assert found["ss_cold"]["vco_gain"][""]["kvco_band8_mid_ghz_per_v"] == "2.4"
    assert found["ff_hot_low"]["vco_gain"][""]["kvco_band8_mid_ghz_per_v"] == "2.2"
    values = crossings.read_row_values([CASES / "out_a" / "spec" / "values.csv",
                                        CASES / "out_b" / "spec" / "values.csv"], rows)
    assert values["pump_match", "ff_hot_low"] == [1.0]
    assert values["pump_match", "ss_cold"] == [0.8, 1.2]


@pytest.mark.parametrize("name", ["out_missing", "out_bad", "out_nolog"])
def test_bad_folder_fails(name):
    with pytest.raises(crossings.CrossingError):
        crossings.read_out(CASES / name, TWO)


@pytest.mark.parametrize("name", ["out_missing", "out_bad"])
def test_bad_values_fail(rows, name):
    with pytest.raises(crossings.CrossingError):
        crossings.read_row_values(CASES / name / "spec" / "values.csv", rows)
