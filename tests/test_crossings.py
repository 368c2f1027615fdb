import json

import pytest

import crossings

CORNERS = {
    "ss_hot": {"name": "ss_hot", "process": "ss", "vdd": 0.665, "temp": 100,
               "params": {"res_scale": 1.2, "cap_scale": 1.15, "wire_cap": 0.15e-15}},
}
ROWS = [
    {"name": "low", "figure": "pfd.reset_ps", "min": 40, "unit": "ps"},
    {"name": "high", "figure": "pfd.reset_ps", "max": 80, "unit": "ps"},
    {"name": "typical_only", "figure": "pfd.power_uw", "max": 10, "corners": ["tt"], "reason": "set at tt"},
    {"name": "cold_case", "figure": "pfd.reset_ps", "max": 70, "at": {"temp": 0}, "corners": ["ss_hot"]},
    {"name": "other", "figure": "pump.mismatch_pct", "max": 5},
]


def header(vdd=0.665, temp=0.0, res=1.2, cap=1.15):
    # signoff writes the corner first and the crossing's values after it
    return (f".temp 100\n.param vdd=0.665\n.param res_scale=1.2\n.param cap_scale=1.15\n"
            f".temp {temp}\n.param vdd={vdd}\n.param res_scale={res}\n.param cap_scale={cap}\n")


def finished_run(tmp_path, values, text=None, command=True, where="ss_hot temp=0.0", folder_name="ss_hot_temp_0.0"):
    out = tmp_path / "out"
    folder = out / "spec" / "pfd" / folder_name
    folder.mkdir(parents=True)
    (folder / ("header.spice" if command else "run.sp")).write_text(text if text is not None else header())
    (folder / ("command.log" if command else "run.log")).write_text("reset_ps = 50\n")
    path = out / "spec" / "values.csv"
    lines = [] if path.is_file() else ["row,where,value,unit,netlist"]
    lines += [f"{name},{where},{value},ps,schematic" for name, value in values.items()]
    with open(path, "a") as handle:
        handle.write("\n".join(lines) + "\n")
    return out


def entry():
    return {"bench": "pfd", "corner": "ss_hot", "at": {"temp": 0},
            "settings": crossings.settings(CORNERS["ss_hot"], {"temp": 0}), "error": ""}


# limits
@pytest.mark.parametrize("row, value, verdict", [
    (ROWS[0], 40.0, "pass"), (ROWS[0], 39.9, "fail"), (ROWS[1], 80.0, "pass"), (ROWS[1], 80.1, "fail"),
    ({"name": "band", "figure": "x.y", "min": 6, "max": 20}, 5.9, "fail"),
    ({"name": "band", "figure": "x.y", "min": 6, "max": 20}, 20.1, "fail"),
    ({"name": "band", "figure": "x.y", "min": 6, "max": 20}, 12.0, "pass"),
    (ROWS[0], None, "fail"), (ROWS[0], float("nan"), "fail"),
])
def test_judge(row, value, verdict):
    assert crossings.judge(row, value) == verdict


def test_limit_text():
    assert crossings.limit_text(ROWS[0]) == "at least 40 ps"
    assert crossings.limit_text(ROWS[1]) == "at most 80 ps"
    assert crossings.limit_text({"min": 6, "max": 20, "unit": "MHz"}) == "6 to 20 MHz"


# rows that apply
def test_rows_for_cold_crossing():
    names = [row["name"] for row in crossings.rows_for(ROWS, "pfd", "ss_hot", {"temp": 0})]
    assert names == ["low", "high", "cold_case"]


def test_rows_for_other_crossing_leaves_the_cold_case_out():
    names = [row["name"] for row in crossings.rows_for(ROWS, "pfd", "ss_hot", {"res_scale": 0.8})]
    assert names == ["low", "high"]


def test_settings_put_the_crossing_over_the_corner():
    values = crossings.settings(CORNERS["ss_hot"], {"res_scale": 0.8, "cap_scale": 0.85})
    assert values == {"vdd": 0.665, "temp": 100.0, "res_scale": 0.8, "cap_scale": 0.85}


def test_settings_missing_parameter_fails():
    corner = {"name": "bare", "vdd": 0.7, "temp": 25}
    with pytest.raises(crossings.CrossingError):
        crossings.settings(corner, {})


# the run's header
def test_last_definition_wins():
    assert crossings.run_conditions(header()) == {"temp": 0.0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.15}


def test_garbled_parameter_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.run_conditions(".param res_scale=abc\n")


# a finished run
def test_met_and_missed_rows(tmp_path):
    out = finished_run(tmp_path, {"low": 90.0, "high": 90.0})
    done = entry()
    crossings.evaluate(done, ROWS[:2], "", out)
    assert [row["verdict"] for row in done["rows"]] == ["pass", "fail"]
    assert done["error"] == ""


def test_missing_figure_fails_with_signoff_reason(tmp_path):
    out = finished_run(tmp_path, {"low": 50.0})
    done = entry()
    crossings.evaluate(done, ROWS[:2], "row high, not measured: 1 of 1 runs gave no value\n", out)
    assert [row["verdict"] for row in done["rows"]] == ["pass", "fail"]
    assert "gave no value" in done["rows"][1]["note"]


def test_settings_that_did_not_reach_the_run_fail(tmp_path):
    out = finished_run(tmp_path, {"low": 50.0, "high": 50.0}, text=header(temp=100.0))
    done = entry()
    crossings.evaluate(done, ROWS[:2], "", out)
    assert [row["verdict"] for row in done["rows"]] == ["fail", "fail"]
    assert "temp" in done["error"]


def test_run_of_another_row_is_left_out(tmp_path):
    # a row with its own settings adds a run at another point, listed first here
    finished_run(tmp_path, {"low": 10.0, "high": 10.0}, text=header(temp=100.0, res=0.8),
                 where="ss_hot res_scale=0.8 temp=100.0", folder_name="ss_hot_res_scale_0.8")
    out = finished_run(tmp_path, {"low": 50.0, "high": 50.0})
    done = entry()
    crossings.evaluate(done, ROWS[:2], "", out)
    assert [row["value"] for row in done["rows"]] == [50.0, 50.0]
    assert done["error"] == ""


def test_missing_run_folder_fails(tmp_path):
    done = entry()
    crossings.evaluate(done, ROWS[:2], "", tmp_path / "nothing")
    assert all(row["verdict"] == "fail" for row in done["rows"])


def test_garbled_values_fail(tmp_path):
    out = finished_run(tmp_path, {"low": "abc"})
    with pytest.raises(crossings.CrossingError):
        crossings.evaluate(entry(), ROWS[:2], "", out)


def test_signoff_error_fails_every_row(tmp_path):
    out = finished_run(tmp_path, {"low": 50.0, "high": 50.0})
    done = entry()
    done["error"] = "SIGNOFF ERROR: the deck of bench pfd never uses {res_scale}"
    crossings.evaluate(done, ROWS[:2], "", out)
    assert all(row["verdict"] == "fail" for row in done["rows"])


# the page
def test_render_lists_failures_and_missing_runs(tmp_path):
    out = finished_run(tmp_path, {"low": 30.0, "high": 50.0})
    done = entry() | {"crossing": "ss_cold", "commit": "abc", "command": "signoff sim", "cpu_s": 1.0}
    crossings.evaluate(done, ROWS[:2], "", out)
    page = crossings.render({("ss_cold", "pfd"): done}, CORNERS | {"ff_cold": {
        "name": "ff_cold", "process": "ff", "vdd": 0.735, "temp": 0,
        "params": {"res_scale": 0.8, "cap_scale": 0.85}}})
    assert "generated by ``benches/crossings.py``" in page
    assert "- ss_cold, pfd, low: 30 ps against at least 40 ps (commit abc)" in page
    assert "Not run: ss_cold ring" in page


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text("{not json")
    with pytest.raises(crossings.CrossingError):
        crossings.load_results(path)
    path.write_text(json.dumps([]))
    assert crossings.load_results(path) == {}


# the project's own configuration
def test_every_bench_has_rows_at_every_crossing():
    corners, rows = crossings.load_config(crossings.ROOT / crossings.CONFIG)
    for name, (corner, at, _) in crossings.CROSSINGS.items():
        assert corner in corners
        for bench in crossings.BENCHES:
            assert crossings.rows_for(rows, bench, corner, at), f"{bench} at {name}"


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.load_config(tmp_path / "nokit.toml")
