import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402
import vcomp  # noqa: E402

VDD = 0.7


def clock_wave(periods, step=1e-9):
    time = np.arange(0, vcomp.HIGH + periods * vcomp.PERIOD, step)
    phase = (time - vcomp.HIGH) % vcomp.PERIOD
    clk = np.where((time >= vcomp.HIGH) & (phase < vcomp.HIGH), VDD, 0.0)
    return time, clk


def out_wave(time, levels):
    """out that takes levels[k] 2 ns after the k-th rising edge and is low before the first."""
    out = np.zeros_like(time)
    for index, level in enumerate(levels):
        out[time >= vcomp.HIGH + index * vcomp.PERIOD + 2e-9] = level
    return out


# parsing
def test_offsets_read_from_echoes():
    found = spicerun.figures("offset0_mv = 0.25\noffset1_mv = 0.2\noffset2_mv = 0.125\nunresolved = 0\n")
    assert vcomp.offsets(found) == [0.25, 0.2, 0.125]


def test_offset_missing_level_fails():
    with pytest.raises(measure.MeasureError):
        vcomp.offsets({"offset0_mv": 0.1, "offset1_mv": 0.2})


def test_offset_at_search_edge_fails():
    edge = vcomp.SEARCH_MV * (1 - 2.0 ** -vcomp.SEARCH_STEPS)
    with pytest.raises(measure.MeasureError):
        vcomp.offsets({"offset0_mv": edge, "offset1_mv": edge, "offset2_mv": edge})


def test_offset_at_narrow_window_edge_fails():
    edge = 0.1 + vcomp.NARROW_MV * (1 - 2.0 ** -vcomp.NARROW_STEPS)
    with pytest.raises(measure.MeasureError):
        vcomp.offsets({"offset0_mv": 0.1, "offset1_mv": 0.1, "offset2_mv": edge})


# offset figures
def test_worst_seed_read_as_one_sigma():
    table = [[0.2, 0.1, 0.0], [-0.9, -0.8, -0.7], [0.3, 0.4, 0.5]]
    assert vcomp.offset_figures(table)["offset_worst_mv"] == pytest.approx(2.7)


def test_three_sigma_at_worst_level():
    rng = np.random.default_rng(7)
    draws = rng.normal(0, 1, 20)
    table = np.column_stack([0.3 * draws, 0.5 * draws, 0.4 * draws])
    result = vcomp.offset_figures(table)
    assert result["offset_3sigma_mv"] == pytest.approx(3 * 0.5 * np.std(draws, ddof=1))


def test_offset_table_shape_checked():
    with pytest.raises(measure.MeasureError):
        vcomp.offset_figures([[0.1, 0.2, 0.3]])
    with pytest.raises(measure.MeasureError):
        vcomp.offset_figures([[0.1, 0.2], [0.3, 0.4]])


def test_own_draws():
    good = [{name: seed + index / 10 for index, (name, _) in enumerate(vcomp.PROBES)} for seed in (1, 2)]
    vcomp.own_draws(good)
    shared = [{name: 0.5 for name, _ in vcomp.PROBES}]
    with pytest.raises(measure.MeasureError):
        vcomp.own_draws(shared)
    off = [{name: 0.0 for name, _ in vcomp.PROBES}]
    with pytest.raises(measure.MeasureError):
        vcomp.own_draws(off)


# decisions
def test_plan_covers_both_signs_at_each_level():
    plan = vcomp.decision_plan()
    assert len(plan) == len(vcomp.LEVELS) * len(vcomp.DECISION_SIGNS)
    for level in vcomp.LEVELS:
        assert {expected for each, _, expected in plan if each == level} == {0, 1}


def test_right_decisions_count_zero():
    plan = vcomp.decision_plan()
    time, clk = clock_wave(len(plan))
    out = out_wave(time, [VDD * expected for _, _, expected in plan])
    assert vcomp.decisions(time, out, clk, VDD, plan) == (0, 0.0)


def test_planted_wrong_decision_counts_one():
    plan = vcomp.decision_plan()
    levels = [VDD * expected for _, _, expected in plan]
    levels[5] = VDD - levels[5]
    time, clk = clock_wave(len(plan))
    assert vcomp.decisions(time, out_wave(time, levels), clk, VDD, plan)[0] == 1


def test_unresolved_output_counts_wrong():
    plan = vcomp.decision_plan()
    levels = [VDD * expected for _, _, expected in plan]
    levels[2] = VDD / 2
    time, clk = clock_wave(len(plan))
    assert vcomp.decisions(time, out_wave(time, levels), clk, VDD, plan)[0] == 1


def test_too_few_edges_fails():
    plan = vcomp.decision_plan()
    time, clk = clock_wave(len(plan) - 2)
    with pytest.raises(measure.MeasureError):
        vcomp.decisions(time, np.zeros_like(time), clk, VDD, plan)


# power and kickback
def test_power_of_a_steady_current():
    time, clk = clock_wave(6)
    supply = np.full(time.size, -5e-6)
    assert vcomp.power_uw(time, supply, clk, VDD) == pytest.approx(3.5, rel=1e-6)


def test_off_power_of_a_known_leak():
    found = spicerun.figures("off_supply_a = -2e-07\noff_out_v = 0.001\n")
    assert vcomp.off_state(found, VDD) == pytest.approx(0.14, rel=1e-9)


def test_off_with_out_high_fails():
    with pytest.raises(measure.MeasureError):
        vcomp.off_state({"off_supply_a": -2e-7, "off_out_v": 0.69}, VDD)


def test_off_supply_that_is_fed_fails():
    with pytest.raises(measure.MeasureError):
        vcomp.off_state({"off_supply_a": 2e-7, "off_out_v": 0.0}, VDD)


def test_off_missing_figure_fails():
    with pytest.raises(measure.MeasureError):
        vcomp.off_state({"off_supply_a": -2e-7}, VDD)


def test_kick_peak_and_charge():
    time = np.linspace(0, vcomp.PERIOD, 25601)
    start = 1e-9
    current = np.zeros_like(time)
    pulse = (time >= 2e-9) & (time < 3e-9)
    current[pulse] = 50e-9
    current[(time >= 130e-9) & (time < 131e-9)] = -50e-9
    value = 0.35 + np.where((time >= 2.5e-9) & (time < 130e-9), 50e-6, 0.0)
    move, charge = vcomp.kick(np.append(time, 2 * vcomp.PERIOD), np.append(value, 0.35),
                              np.append(current, 0.0), start)
    assert move == pytest.approx(0.05, rel=1e-6)
    assert charge == pytest.approx(0.05, rel=0.02)


def test_kick_leakage_is_not_charge():
    time = np.linspace(0, 2 * vcomp.PERIOD, 5001)
    value = 0.35 - 1e-12 * time / 20e-12
    move, charge = vcomp.kick(time, value, np.full(time.size, 1e-12), 0.0)
    assert charge == pytest.approx(0, abs=1e-9)
    assert move == pytest.approx(1e-12 * vcomp.PERIOD / 20e-12 * 1e3, rel=1e-3)


def test_kick_window_must_fit():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        vcomp.kick(time, np.zeros_like(time), np.zeros_like(time), 0.0)
