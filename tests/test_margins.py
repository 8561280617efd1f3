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


# Results of one sign-off run
TEMP_ROW = dict(name="range_high", figure="osc.cover_high_ghz", min=4.0, unit="GHz")
MODEL_ROW = dict(name="phase_margin", figure="model.pm_deg", min=50, unit="deg")
STRETCH_ROW = dict(name="tight", figure="model.bw_high_mhz", max=11.3, unit="MHz", stretch=True)
PENDING_ROW = dict(name="pump_mismatch", figure="pump.mismatch_pct", max=4, unit="%")
FLOW_ROW = dict(name="setup_slack", figure="flow.setup_slack_ns", min=0, unit="ns")


def test_results_cells_by_corner_and_temperature():
    records = [dict(row="range_high", where="ss temp=125", value="4.27"),
               dict(row="range_high", where="ss temp=-40", value="4.37"),
               dict(row="range_high", where="tt temp=-40", value="5.18")]
    cells = margins.results_table([TEMP_ROW], records)[1]
    assert cells[2] == "5.18"
    assert cells[3] == "4.37 / 4.27"
    assert cells[4] == ""
    assert cells[5] == "``osc``, schematic"
    assert cells[6] == "met"


def test_results_status_of_misses():
    records = [dict(row="phase_margin", where="ff", value="48"), dict(row="phase_margin", where="tt", value="49"),
               dict(row="tight", where="ff", value="14.7"), dict(row="pump_mismatch", where="ss", value="5.37")]
    lines = margins.results_table([MODEL_ROW, STRETCH_ROW, PENDING_ROW, FLOW_ROW], records, {"pump_mismatch", "setup_slack"})
    assert lines[1][5] == "``model``, model"
    assert lines[1][6] == "missed at tt, ff"
    assert lines[2][0] == "tight (stretch)" and lines[2][6] == "stretch, missed at ff"
    assert lines[3][6] == "missed at ss (pending)"
    assert lines[4][5] == "``flow``, routed logic layout" and lines[4][6] == "not built (pending)"


def test_read_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("leyrelock:spec:pump_mismatch   5.37% at ss\ndatasheet   not written\n\nleyrelock:mutants  x\n")
    assert margins.read_pending(path) == {"pump_mismatch"}
    with pytest.raises(FileNotFoundError):
        margins.read_pending(tmp_path / "missing")


def test_markdown_table_and_splice():
    lines = [["Row", "tt", "Run"], ["power", "1.73", "``loop``, schematic"]]
    text = margins.markdown(lines)
    assert text == ["| Row | tt | Run |", "|---|---|---|", "| power | 1.73 | `loop`, schematic |"]
    readme = "# Title\n<!-- begin generated: results -->\nold\n<!-- end generated: results -->\nTail\n"
    result = margins.splice(readme, "results", text, markdown=True)
    assert "| power | 1.73 | `loop`, schematic |" in result and "old" not in result and result.endswith("Tail\n")


def test_own_rows_are_marked():
    own = dict(TEMP_ROW, name="window_margin", own=True)
    lines = margins.results_table([TEMP_ROW, own], [])
    assert lines[1][0] == "range_high" and lines[2][0] == "window_margin (own)"
    names = {row["name"]: row["own"] for row in margins.rows()}
    assert names["range_high"] is False and names["window_margin"] is True
