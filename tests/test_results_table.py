import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402

ROWS = {
    "phase": {"name": "phase", "max": 10, "unit": "deg", "about": "transistors: settled phase error"},
    "bandwidth": {"name": "bandwidth", "min": 2.5, "max": 5.5, "unit": "MHz", "about": "model: narrow bandwidth"},
    "overlap": {"name": "overlap", "min": 30, "unit": "%", "about": "transistors: overlap"},
}


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_worst_is_nearest_its_limit_in_either_order():
    assert results_table.worst(ROWS["phase"], [2.0, 7.5, 3.0]) == 7.5
    assert results_table.worst(ROWS["phase"], [7.5, 2.0]) == 7.5
    assert results_table.worst(ROWS["overlap"], [41.0, 33.0]) == 33.0
    assert results_table.worst(ROWS["overlap"], [33.0, 41.0]) == 33.0
    assert results_table.worst(ROWS["bandwidth"], [3.2, 5.2, 4.0]) == 5.2
    assert results_table.worst(ROWS["bandwidth"], [2.6, 5.2]) == 2.6


def test_table_by_corner_with_source_and_open_rows(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["phase,tt,0.7,deg,schematic", "phase,slow,2.6,deg,schematic", "phase,fast,0.3,deg,schematic",
                          "bandwidth,tt temp=-40,3.5,MHz,schematic", "bandwidth,tt temp=125,5.4,MHz,schematic",
                          "overlap,slow temp=-40,24.0,%,schematic", "overlap,slow temp=125,29.0,%,schematic"])
    text = results_table.table(ROWS, results_table.read_values(values), {"overlap"}).splitlines()
    assert text[2] == "| phase | at most 10 | deg | 0.7 | 2.6 | 0.3 | schematic |  |"
    assert text[3] == "| bandwidth | 2.5 to 5.5 | MHz | 5.4 |  |  | model |  |"
    assert text[4] == "| overlap | at least 30 | % |  | 24 |  | schematic | listed |"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    write_values(bad, ["phase,tt,lots,deg,schematic"])
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)
    bad.write_text("name,value\nphase,1\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(bad)


def test_source_of_each_kind_of_row():
    assert results_table.source({"figure": "logic.failures", "about": "self-checking bench"}) == "RTL"
    assert results_table.source({"figure": "model.relock_us", "about": "model: relock"}) == "model"
    assert results_table.source({"figure": "pfd.pfd_reset_ps", "about": "schematic: UP and DN"}) == "schematic"
    settled = "settling run, fitted ring and dividers"
    assert results_table.source({"figure": "loop.lock_deg", "about": "transistors: settled phase error"}) == settled
    assert results_table.source({"figure": "loop.lock_mean_ps", "about": "settling run: mean error"}) == settled
    assert results_table.source({"figure": "loop.tr_lock_deg", "about": "schematic, transistor run"}) == "schematic"


def test_pending_rows_take_third_field(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open rows\nmostrel:spec:model_match  reason here\nflow  not built yet\n\n")
    assert results_table.pending_rows(path) == {"model_match"}


def test_chosen_rows_in_their_order_and_unknown_row_fails(tmp_path):
    values = tmp_path / "values.csv"
    write_values(values, ["phase,tt,0.7,deg,schematic", "overlap,tt temp=-40,33.0,%,schematic"])
    found = results_table.read_values(values)
    lines = results_table.table(ROWS, found, set(), ["overlap", "phase"]).splitlines()
    assert lines[2].startswith("| overlap |") and lines[3].startswith("| phase |") and len(lines) == 4
    with pytest.raises(results_table.TableError):
        results_table.table(ROWS, found, set(), ["jitter"])
