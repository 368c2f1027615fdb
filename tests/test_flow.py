import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def case(name):
    return (CASES / name).read_text()


def known():
    return case("route.log"), case("figures.rpt"), case("power_typical.rpt")


def test_known_reports():
    figures = flow_run.summarise(*known())
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(0.128724)
    assert figures["hold_slack_ns"] == pytest.approx(0.018715)
    assert figures["setup_slack_fast_ns"] == pytest.approx(0.494226)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.054309)
    assert figures["cell_area_um2"] == pytest.approx(207.298)
    assert figures["power_typical_uw"] == pytest.approx(191.55)


def test_violations_left_by_the_router():
    route = case("route.log").replace("Number of violations = 0.", "Number of violations = 12.")
    route = route.replace("Found 0 net violations.", "Found 2 net violations.")
    assert flow_run.parse_route_log(route) == 14


@pytest.mark.parametrize("slow, fast, worst", [
    ("-12.500", "30.000", -0.0125),
    ("30.000", "-12.500", -0.0125),
    ("40.000", "25.000", 0.025),
])
def test_worst_corner_either_order(slow, fast, worst):
    text = case("figures.rpt").replace("slow 128.724", f"slow {slow}").replace("fast 494.226", f"fast {fast}")
    assert flow_run.summarise(case("route.log"), text, case("power_typical.rpt"))["setup_slack_ns"] == \
        pytest.approx(worst)


def test_time_unit_is_applied():
    text = case("figures.rpt").replace("time 1ps", "time 1ns")
    setup, _, _ = flow_run.parse_figures(text)
    assert setup["slow"] == pytest.approx(128.724)


@pytest.mark.parametrize("title", ["units", "worst slack max by corner", "worst slack min by corner",
                                   "cell area"])
def test_missing_section_fails(title):
    text = case("figures.rpt").replace(title, "something else")
    with pytest.raises(flow_run.FlowError, match=title):
        flow_run.parse_figures(text)


@pytest.mark.parametrize("old, new", [
    ("slow 128.724", "slow 12x.724"),
    ("fast 18.715", "fast nan"),
    ("207.298 um^2", "207,298 um^2"),
    ("time 1ps", "time 1us"),
])
def test_garbled_figures_fail(old, new):
    text = case("figures.rpt").replace(old, new)
    assert text != case("figures.rpt")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_figures(text)


def test_unconstrained_corner_fails():
    text = case("figures.rpt").replace("fast 18.715", "fast 1000000000000000019884624838656.000")
    with pytest.raises(flow_run.FlowError, match="no constrained path"):
        flow_run.parse_figures(text)


def test_missing_corner_fails():
    text = case("figures.rpt").replace("fast 494.226\n", "")
    with pytest.raises(flow_run.FlowError, match="fast"):
        flow_run.parse_figures(text)


@pytest.mark.parametrize("old, new", [
    ("Number of violations", "Number of shorts"),
    ("Found 0 net violations", "Found no net violations"),
])
def test_route_log_without_counts_fails(old, new):
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_route_log(case("route.log").replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("1.9155e-04 100.0%", "1.9l55e-04 100.0%"),
    ("Total ", "Sum "),
    ("(Watts)", "(mW)"),
])
def test_garbled_power_fails(old, new):
    text = case("power_typical.rpt").replace(old, new)
    assert text != case("power_typical.rpt")
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_power(text)
