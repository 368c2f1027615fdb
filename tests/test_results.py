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


def test_figure_of_merit_known_answer():
    assert results.merit_db(4.42, 0.640) == pytest.approx(-229.03, abs=0.01)
    assert results.merit_db(2 * 4.42, 0.640) - results.merit_db(4.42, 0.640) == pytest.approx(6.02, abs=0.01)
    assert results.merit_db(4.42, 2 * 0.640) - results.merit_db(4.42, 0.640) == pytest.approx(3.01, abs=0.01)
    with pytest.raises(wires.WireError):
        results.merit_db(0.0, 0.640)


def loop_logs(folder, powers):
    for corner, text in powers.items():
        path = folder / "loop" / corner
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)


def test_figure_of_merit_takes_the_worst_jitter_and_each_corner_power(tmp_path):
    loop_logs(tmp_path, {"tt": "locked = 1\npower_mw = 0.640\n", "ss_hot": "power_mw = 0.557\n"})
    for order in ([4.42, 3.0], [3.0, 4.42]):
        values = {("jitter_corners", "tt"): order, ("jitter_corners", "ss_hot"): [4.77]}
        found = results.merit(values, tmp_path, ["tt", "ss_hot"])
        assert found[0] == ("tt", 4.42, 0.640, pytest.approx(-229.03, abs=0.01))
        assert found[1][2] == 0.557


def test_figure_of_merit_fails_on_a_missing_or_garbled_log(tmp_path):
    values = {("jitter_corners", "tt"): [4.42]}
    with pytest.raises(wires.WireError, match="cannot read"):
        results.merit(values, tmp_path, ["tt"])
    loop_logs(tmp_path, {"tt": "power_mw = lots\n"})
    with pytest.raises(wires.WireError, match="not a number"):
        results.merit(values, tmp_path, ["tt"])
    (tmp_path / "loop" / "tt" / "command.log").write_text("power_mw = 0.6\npower_mw = 0.7\n")
    with pytest.raises(wires.WireError, match="2 power_mw lines"):
        results.merit(values, tmp_path, ["tt"])
    with pytest.raises(wires.WireError, match="no jitter at ss_hot"):
        results.merit(values, tmp_path, ["ss_hot"])
