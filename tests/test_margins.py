"""Results files and row margins"""

import pytest

from leyrelock import margins, offcorner

MAX_ROW = dict(name="spur", max=-33, unit="dBc")
MIN_ROW = dict(name="range_high", min=4.0, unit="GHz")


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# Read a results file
def test_read_results_skips_comments(tmp_path):
    path = write(tmp_path, "# generated\ncase,row,where,value,unit,netlist\nw,spur,tt wire=2.0,-80.5,dBc,schematic\n")
    records = offcorner.read_results(path)
    assert [(r["row"], float(r["value"])) for r in records] == [("spur", -80.5)]


def test_read_results_rejects_garbled(tmp_path):
    with pytest.raises(ValueError):
        offcorner.read_results(write(tmp_path, "case,row,where,value,unit,netlist\nw,spur,tt,,dBc,schematic\n"))
    with pytest.raises(ValueError):
        offcorner.read_results(write(tmp_path, "case,row,where,value,unit,netlist\nw,spur,tt,-8O,dBc,schematic\n"))
    with pytest.raises(ValueError):
        offcorner.read_results(write(tmp_path, "# only a comment\n"))
    with pytest.raises(FileNotFoundError):
        offcorner.read_results(tmp_path / "missing.csv")


# Pick the worst value in both orders
def test_worst_of_max_row_in_both_orders():
    values = [(-80.0, "tt"), (-60.0, "ff")]
    assert margins.worst(MAX_ROW, values) == (-60.0, "ff")
    assert margins.worst(MAX_ROW, values[::-1]) == (-60.0, "ff")


def test_worst_of_min_row_in_both_orders():
    values = [(4.6, "ss"), (5.5, "tt")]
    assert margins.worst(MIN_ROW, values) == (4.6, "ss")
    assert margins.worst(MIN_ROW, values[::-1]) == (4.6, "ss")


def test_worst_of_row_without_values():
    assert margins.worst(MAX_ROW, []) is None


# Sign of the margin
def test_margin_sign():
    assert margins.margin(MAX_ROW, -60.0) == pytest.approx(27.0)
    assert margins.margin(MAX_ROW, -30.0) == pytest.approx(-3.0)
    assert margins.margin(MIN_ROW, 4.6) == pytest.approx(0.6)
    assert margins.margin(MIN_ROW, 3.8) == pytest.approx(-0.2)
    with pytest.raises(ValueError):
        margins.margin(dict(name="bare"), 1.0)


# Table of both runs
def test_table_change_of_margin():
    base = [dict(row="range_high", where="ss temp=125", value="4.4")]
    doubled = [dict(row="range_high", where="ss temp=125 wire=2.0", value="4.2"),
               dict(row="range_high", where="tt temp=125 wire=2.0", value="5.0")]
    lines = margins.table([MIN_ROW], base, doubled)
    cells = lines[1]
    assert cells[2] == "4.4 (ss temp=125)"
    assert cells[3] == "4.2 (ss temp=125 wire=2.0)"
    assert cells[6].startswith("-0.2")
    assert "(-50%)" in cells[6]


def test_table_row_without_figure():
    lines = margins.table([MAX_ROW], [], [])
    assert lines[1][2] == "no figure" and lines[1][6] == ""


# Generated section of the datasheet
def test_splice_replaces_section_only():
    text = "Head\n\n.. begin generated: margins\nold\n.. end generated: margins\n\nTail\n"
    result = margins.splice(text, "margins", ["new"])
    assert result.startswith("Head") and result.endswith("\n\nTail\n")
    assert "new" in result and "old" not in result
    with pytest.raises(ValueError):
        margins.splice("no markers", "margins", ["new"])


def test_crossing_table_columns():
    records = [dict(case="a", row="spur", where="ss temp=-40", value="-70"),
               dict(case="a", row="spur", where="ss temp=-40 x", value="-50"),
               dict(case="b", row="spur", where="ff vdd=0.665", value="-30")]
    lines = margins.crossing_table([MAX_ROW, MIN_ROW], records, ["a", "b", "c"])
    assert len(lines) == 2
    assert lines[1][2] == "-50 (margin 17)"
    assert lines[1][3] == "-30 (margin -3)"
    assert lines[1][4] == "no figure"
