import importlib.util

import pytest

import wires
from run_loop import ROOT

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

CORNERS = ["tt", "ss_hot", "ff_cold"]


def row(name, low=None, high=None, corners=CORNERS, bench="pfd"):
    return {"name": name, "bench": bench, "min": low, "max": high, "unit": "ps", "corners": corners,
            "stretch": False}


def test_worst_figure_and_margin_in_both_orders():
    reset = row("pfd_reset_long", high=80)
    for order in ([56.8, 76.9], [76.9, 56.8]):
        values = {("pfd_reset_long", corner): order for corner in CORNERS}
        main, crossings = results.entries([reset], values, CORNERS, {})
        assert crossings == []
        assert main[0][1]["ss_hot"] == (76.9, pytest.approx(3.1))


def test_a_miss_is_marked_and_a_pending_miss_says_so():
    assert results.cell((89.9, -9.9), False) == "89.9 (-9.9), missed"
    assert results.cell((89.9, -9.9), True) == "89.9 (-9.9), missed, pending"
    assert results.cell((45.0, 5.0), False) == "45 (5)"


def test_missing_figure_fails_unless_pending():
    reset = row("pfd_reset_long", high=80)
    values = {("pfd_reset_long", "tt"): [50.0], ("pfd_reset_long", "ss_hot"): [60.0]}
    with pytest.raises(wires.WireError, match="no figure at ff_cold"):
        results.entries([reset], values, CORNERS, {})
    main, _ = results.entries([reset], values, CORNERS, {"pfd_reset_long": "not met yet"})
    assert main[0][1]["ff_cold"] is None


def test_crossing_rows_stand_apart():
    cold = row("clock_edge_cold", high=25, corners=["ss_hot temp=0"])
    values = {("clock_edge_cold", "ss_hot temp=0"): [17.7]}
    main, crossings = results.entries([cold], values, CORNERS, {})
    assert main == [] and crossings[0][1]["ss_hot temp=0"] == (17.7, pytest.approx(7.3))


def test_figure_of_an_unknown_row_fails():
    values = {("pfd_reset_long", corner): [50.0] for corner in CORNERS}
    values[("pfd_reset_lnog", "tt")] = [50.0]
    with pytest.raises(wires.WireError, match="pfd_reset_lnog"):
        results.entries([row("pfd_reset_long", high=80)], values, CORNERS, {})


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\npfd_reset_long,tt,fast\n")
    assert results.main([str(path), "--run", "a run", "--out", str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
