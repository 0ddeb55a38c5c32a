# ============================================================================
# test_results_tables.py  Rows of the datasheet tables from a sign-off run
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import results_tables  # noqa: E402
from results_tables import TableError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MAX = {"name": "range_low", "figure": "blocks.f_low_ghz", "max": 3, "unit": "GHz"}
MIN = {"name": "band_overlap", "figure": "blocks.band_overlap_pct", "min": 30, "unit": "%"}


def test_values_are_read_by_row_and_corner():
    values = results_tables.read_values(CASES / "results_values.csv")
    assert values["range_low"]["ss"] == (2.4524, "GHz", "schematic")
    assert sorted(values["band_overlap"]) == ["ff", "ss", "tt"]


@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_is_the_largest_under_a_maximum_and_the_least_over_a_minimum(order):
    highs = {"tt": 2.3119, "ss": 2.4524, "ff": 2.0423}
    lows = {"tt": 46.4, "ss": 43.481, "ff": 54.454}
    assert results_tables.worst(MAX, {key: highs[key] for key in order}) == ("ss", 2.4524)
    assert results_tables.worst(MIN, {key: lows[key] for key in order}) == ("ss", 43.481)


def test_margin_sign():
    assert results_tables.margin(MAX, 2.4524) == pytest.approx(0.5476)
    assert results_tables.margin(MAX, 3.5) == pytest.approx(-0.5)
    assert results_tables.margin(MIN, 43.481) == pytest.approx(13.481)
    assert results_tables.margin(MIN, 20.0) == pytest.approx(-10.0)


def test_rows_mark_pending_and_unmet():
    values = results_tables.read_values(CASES / "results_values.csv")
    lines = results_tables.row_lines({"spec": [MAX, dict(MIN, min=50)]}, values, {"pll:spec:band_overlap"})
    assert results_tables.status(lines[0]) == "met"
    assert lines[0]["figure"] == "2.452 GHz (tt 2.312, ss 2.452, ff 2.042)"
    assert results_tables.status(lines[1]) == "unmet, pending"


def test_row_without_values_says_so():
    lines = results_tables.row_lines({"spec": [MAX]}, {}, set())
    assert results_tables.status(lines[0]) == "no value"


@pytest.mark.parametrize("text", ["row,where,value,unit,netlist\nrange_low,tt,abc,GHz,schematic\n",
                                  "row,where,value,unit,netlist\nrange_low,tt,1,GHz,schematic\nrange_low,tt,2,GHz,schematic\n",
                                  "row,value\nrange_low,1\n",
                                  "row,where,value,unit,netlist\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        results_tables.read_values(path)


def test_missing_values_or_log_fail(tmp_path):
    with pytest.raises(TableError):
        results_tables.read_values(tmp_path / "values.csv")
    with pytest.raises(TableError):
        results_tables.read_figures(tmp_path / "command.log")


def test_figures_cell_and_missing_figure():
    figures = results_tables.read_figures(CASES / "results_command.log")
    assert results_tables.corner_cell(figures, ["icp_up_c16_ua", "icp_dn_c16_ua"], 2) == "36.80, 36.79"
    assert results_tables.corner_cell(figures, ["no_such_figure"], 2) == "not printed"


def test_readme_markers():
    block = results_tables.BEGIN + "\nnew\n" + results_tables.END
    text = "a\n" + results_tables.BEGIN + "\nold\n" + results_tables.END + "\nb\n"
    assert results_tables.replace_between(text, block) == "a\n" + block + "\nb\n"
    with pytest.raises(TableError):
        results_tables.replace_between("no markers", block)
