import pytest

import wires
from run_loop import ROOT

CASES = ROOT / "tests" / "cases" / "wires"
RESET_LONG = {"name": "pfd_reset_long", "min": None, "max": 80, "stretch": False}
RESET_SHORT = {"name": "pfd_reset_short", "min": 40, "max": None, "stretch": False}
BANDWIDTH = {"name": "bandwidth", "min": 6, "max": 20, "stretch": False}


def test_margin_has_the_sign_of_a_miss():
    assert wires.margin(RESET_LONG, 76.9) == pytest.approx(3.1)
    assert wires.margin(RESET_LONG, 89.9) == pytest.approx(-9.9)
    assert wires.margin(RESET_SHORT, 45.0) == pytest.approx(5.0)
    assert wires.margin(RESET_SHORT, 38.0) == pytest.approx(-2.0)


def test_margin_of_a_window_is_to_the_nearer_limit():
    assert wires.margin(BANDWIDTH, 10.0) == pytest.approx(4.0)
    assert wires.margin(BANDWIDTH, 18.0) == pytest.approx(2.0)
    assert wires.margin(BANDWIDTH, 21.0) == pytest.approx(-1.0)


def test_worst_value_in_both_orders():
    assert wires.worst(RESET_LONG, [56.8, 76.9]) == 76.9
    assert wires.worst(RESET_LONG, [76.9, 56.8]) == 76.9
    assert wires.worst(BANDWIDTH, [10.4, 11.3, 18.5]) == 18.5
    assert wires.worst(BANDWIDTH, [18.5, 7.0, 11.3]) == 7.0


def test_reads_a_run_at_the_corner_load():
    values = wires.read_values(CASES / "reference.csv", "0.15 fF")
    assert values[("pfd_reset_long", "ss_hot")] == [76.8894]
    assert values[("bandwidth", "tt")] == [11.276, 10.4284]


def test_reads_a_run_at_doubled_load():
    values = wires.read_values(CASES / "doubled.csv", "0.3 fF", 0.3e-15)
    assert values[("pfd_reset_long", "ss_hot")] == [89.9361]


def test_a_run_at_the_wrong_load_fails():
    with pytest.raises(wires.WireError):
        wires.read_values(CASES / "doubled.csv", "0.15 fF")
    with pytest.raises(wires.WireError):
        wires.read_values(CASES / "reference.csv", "0.3 fF", 0.3e-15)
    with pytest.raises(wires.WireError):
        wires.read_values(CASES / "doubled.csv", "0.45 fF", 0.45e-15)


@pytest.mark.parametrize("name", ["missing.csv", "no_number.csv", "garbled.csv"])
def test_a_bad_reference_fails(name):
    with pytest.raises(wires.WireError):
        wires.read_values(CASES / name, "0.15 fF")


def test_a_row_without_a_reference_figure_fails(tmp_path):
    folder = tmp_path / "pfd_tt" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text((CASES / "doubled.csv").read_text())
    record = {"bench": "pfd", "corner": "tt", "folder": str(tmp_path / "pfd_tt"), "log": "", "last": ""}
    row = dict(RESET_LONG, bench="pfd", corners=["tt"], unit="ps")
    reference = wires.read_values(CASES / "reference.csv", "0.15 fF")
    entries, _ = wires.collect([record], [row], reference, {}, 0.15e-15, 0.3e-15)
    assert entries[0]["after_margin"] == pytest.approx(80 - 65.8317)
    with pytest.raises(wires.WireError, match="no figure"):
        wires.collect([record], [row], {}, {}, 0.15e-15, 0.3e-15)


def test_every_bench_with_corners_is_planned():
    chosen, rows, left_out = wires.plan(wires.load_config())
    assert "logic" in left_out and "logic" not in chosen
    assert chosen["pfd"] == ["tt", "ss_hot", "ff_cold"]
    assert chosen["pump_mismatch"] == ["tt", "ss_hot", "ff_cold"]
    assert chosen["vcomp_mismatch"] == ["tt"]
    assert wires.corner_load(wires.load_config()) == pytest.approx(0.15e-15)


def test_a_row_kept_for_a_crossing_keeps_its_settings(tmp_path):
    nominal = tmp_path / "nominal.csv"
    nominal.write_text("row,where,value,unit,netlist\n"
                       "clock_edge_cold,ss_hot temp=0,17.68,ps,schematic\n"
                       "vpre_sink_passives_low,ss_hot cap_scale=0.85 res_scale=0.8,2.51,mV,schematic\n")
    doubled = tmp_path / "doubled.csv"
    doubled.write_text("row,where,value,unit,netlist\n"
                       "clock_edge_cold,ss_hot temp=0 wire_cap=3e-16,18.9,ps,schematic\n")
    before = wires.read_values(nominal, "0.15 fF")
    assert before[("clock_edge_cold", "ss_hot temp=0")] == [17.68]
    assert before[("vpre_sink_passives_low", "ss_hot cap_scale=0.85 res_scale=0.8")] == [2.51]
    assert wires.read_values(doubled, "0.3 fF", 3e-16)[("clock_edge_cold", "ss_hot temp=0")] == [18.9]
    _, rows, _ = wires.plan(wires.load_config())
    kept = {row["name"]: row["corners"] for row in rows}
    assert kept["vpre_sink_passives_low"] == ["ss_hot cap_scale=0.85 res_scale=0.8"]
