"""Short tests of doc/results.py: the results tables from signoff's values.csv."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results", ROOT / "doc/results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

VALUES = """row,where,value,unit,netlist
gain,typ vicm=0.2,100.5,V/V,layout
gain,slow vicm=0.6,88.0,V/V,layout
gain,fast vicm=0.2,95.0,V/V,layout
power,typ,37.5,uW,schematic
own,typ,0.5,,schematic
"""
ROWS = [{"name": "gain", "figure": "staircase.gain_vv", "min": 90, "max": 110, "unit": "V/V"},
        {"name": "power", "figure": "power.p_uw", "max": 48, "unit": "uW"},
        {"name": "thd", "figure": "model.thd_dbc", "max": -50, "unit": "dBc"},
        {"name": "own", "figure": "other.x", "max": 1, "unit": ""}]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_a_row_missed_at_one_corner_is_missed_and_its_spread_is_shown(tmp_path):
    lines = results.table(ROWS, results.read_values(write(tmp_path, VALUES)), set()).splitlines()
    gain = [line for line in lines if line.startswith("| gain (staircase) |")][0]
    cells = [cell.strip() for cell in gain.strip("|").split("|")]
    assert cells[4:9] == ["88", "100.5", "100.5", "88", "95"]
    assert cells[-1] == "missed" and cells[-2] == "extracted stage 1"
    power = [line for line in lines if line.startswith("| power (power) |")][0]
    assert power.rstrip("|").split("|")[-1].strip() == "met"
    # a bench that the table does not know keeps values.csv's own netlist word
    own = [line for line in lines if line.startswith("| own (other) |")][0]
    assert "| schematic | met |" in own


def test_pending_and_absent_rows_say_so(tmp_path):
    text = results.table(ROWS, results.read_values(write(tmp_path, VALUES)), {"gain", "thd"})
    assert "| gain (staircase) |" in text and "open (signoff/pending)" in text
    assert [line for line in text.splitlines() if line.startswith("| thd (model) |")][0].endswith("open: no figure |")


@pytest.mark.parametrize("low, high", [(1.0, 2.0), (2.0, 1.0)])
def test_span_is_the_same_in_either_order(low, high):
    assert results.span([low, high]) == "1 to 2"


def test_limits_hold_at_their_edges_only():
    row = {"min": 90, "max": 110}
    assert results.holds(row, 90) and results.holds(row, 110)
    assert not results.holds(row, 89.99) and not results.holds(row, 110.01)
    assert not results.holds({"max": -50}, -49.9) and results.holds({"max": -50}, -50.1)


def test_a_missing_or_garbled_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, "row,where,value\ngain,typ,1\n"))
    with pytest.raises(results.ResultsError):
        results.read_values(write(tmp_path, VALUES.replace("37.5", "nope")))


def test_a_document_without_its_markers_fails(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("no markers\n")
    with pytest.raises(results.ResultsError):
        results.replace_between(doc, "table")
    doc.write_text(f"a\n{results.BEGIN}\nold\n{results.END}\nb\n")
    results.replace_between(doc, "new")
    assert doc.read_text() == f"a\n{results.BEGIN}\nnew\n{results.END}\nb\n"


def test_the_pending_list_gives_its_spec_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# head\ncolamp:spec:settle_s1    why\nmodel    not built\ncolamp:liberty:x  y\n")
    assert results.pending_rows(path) == {"settle_s1"}
