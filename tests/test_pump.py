import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import pump  # noqa: E402
import pump_mismatch  # noqa: E402
import spicerun  # noqa: E402

VOLTS = np.round(np.arange(0.25, 0.4501, 0.01), 3)


def write_sweeps(folder, up, down, volts=VOLTS, idle=0.0):
    """wrdata files as the bench leaves them: current into out in each state, idle added to all."""
    np.savetxt(folder / "idle.txt", np.column_stack([volts, np.full(len(volts), idle)]))
    np.savetxt(folder / "up.txt", np.column_stack([volts, idle + np.asarray(up)]))
    np.savetxt(folder / "dn.txt", np.column_stack([volts, idle - np.asarray(down)]))


def figures_from(folder):
    return pump.sweep_figures(*pump.sweep_currents(folder))


# planted offset
def test_planted_ten_percent_reads_ten(tmp_path):
    write_sweeps(tmp_path, np.full(VOLTS.size, 52.5e-6), np.full(VOLTS.size, 47.5e-6))
    assert figures_from(tmp_path)["mismatch_pct"] == pytest.approx(10, abs=1)


def test_planted_offset_either_side(tmp_path):
    write_sweeps(tmp_path, np.full(VOLTS.size, 47.5e-6), np.full(VOLTS.size, 52.5e-6))
    assert figures_from(tmp_path)["mismatch_pct"] == pytest.approx(10, abs=1)


# known answers
def test_matched_pump_reads_zero(tmp_path):
    write_sweeps(tmp_path, np.full(VOLTS.size, 50e-6), np.full(VOLTS.size, 50e-6))
    result = figures_from(tmp_path)
    assert result["mismatch_pct"] == pytest.approx(0, abs=1e-9)
    assert result["icp_ua"] == pytest.approx(50, rel=1e-6)


def test_icp_at_lock_point(tmp_path):
    slope = 100e-6 * (VOLTS - 0.25)
    write_sweeps(tmp_path, 40e-6 + slope, 40e-6 + slope)
    assert figures_from(tmp_path)["icp_ua"] == pytest.approx(50, rel=1e-6)


def test_bias_ratio():
    assert pump.bias_ratio(50, 10) == pytest.approx(5)
    assert pump.bias_ratio(80, 10) == pytest.approx(8)


def test_ripple_peak_to_peak():
    time = np.linspace(0, 8e-9, 4001)
    value = 0.35 + 0.5e-3 * np.sin(2 * np.pi * time / pump.REFERENCE_PERIOD)
    assert pump.ripple_mv(time, value) == pytest.approx(1.0, rel=0.01)


def test_ripple_reads_last_cycle_only():
    time = np.linspace(0, 8e-9, 4001)
    value = np.where(time < 4e-9, 0.30, 0.35) + 0.1e-3 * np.sin(2 * np.pi * time / pump.REFERENCE_PERIOD)
    assert pump.ripple_mv(time, value) == pytest.approx(0.2, rel=0.02)


# worst point and worst seed, in both orders
@pytest.mark.parametrize("index", [0, -1])
def test_worst_point_at_either_end(tmp_path, index):
    up = np.full(VOLTS.size, 50e-6)
    up[index] = 53e-6
    up[VOLTS.size // 2] = 51e-6
    write_sweeps(tmp_path, up, np.full(VOLTS.size, 50e-6))
    assert figures_from(tmp_path)["mismatch_pct"] == pytest.approx(300 / 51.5, rel=1e-6)


def test_worst_seed_both_orders():
    assert pump_mismatch.worst([(1, 1.0), (2, 4.0), (3, 2.0)]) == (4.0, 2)
    assert pump_mismatch.worst([(1, 4.0), (2, 1.0), (3, 2.0)]) == (4.0, 1)
    assert pump_mismatch.worst([(1, 1.0), (2, 2.0), (3, 4.0)]) == (4.0, 3)


def draws(rows):
    names = [name for name, _ in pump_mismatch.PROBES]
    return [dict(zip(names, row)) for row in rows]


def test_own_draws_accepts_distinct_values():
    count = len(pump_mismatch.PROBES)
    pump_mismatch.own_draws(draws([np.arange(1, count + 1) * 0.1, np.arange(1, count + 1) * -0.2]))


def test_idle_current_is_taken_out(tmp_path):
    write_sweeps(tmp_path, np.full(VOLTS.size, 50e-6), np.full(VOLTS.size, 50e-6), idle=0.2e-6)
    result = figures_from(tmp_path)
    assert result["mismatch_pct"] == pytest.approx(0, abs=1e-6)
    assert result["icp_ua"] == pytest.approx(50, rel=1e-6)


# a pump that steers the wrong way fails the row rather than the bench
def test_up_parked_on_out_reads_large(tmp_path):
    # UP on out while idle and off it while asserted: a negative UP step
    write_sweeps(tmp_path, np.full(VOLTS.size, -50e-6), np.full(VOLTS.size, 50e-6), idle=50e-6)
    assert figures_from(tmp_path)["mismatch_pct"] == pytest.approx(200, rel=1e-6)


def test_down_reversed_reads_large(tmp_path):
    write_sweeps(tmp_path, np.full(VOLTS.size, 50e-6), np.full(VOLTS.size, -50e-6))
    assert figures_from(tmp_path)["mismatch_pct"] == pytest.approx(200, rel=1e-6)


# bad input
@pytest.mark.parametrize("name", ["up.txt", "dn.txt", "idle.txt"])
def test_missing_sweep_fails(tmp_path, name):
    write_sweeps(tmp_path, np.full(VOLTS.size, 50e-6), np.full(VOLTS.size, 50e-6))
    (tmp_path / name).unlink()
    with pytest.raises(spicerun.BenchError, match="missing"):
        pump.sweep_currents(tmp_path)


def test_no_pump_current_fails(tmp_path):
    write_sweeps(tmp_path, np.zeros(VOLTS.size), np.zeros(VOLTS.size))
    with pytest.raises(measure.MeasureError, match="no pump current"):
        figures_from(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    write_sweeps(tmp_path, np.full(VOLTS.size, 50e-6), np.full(VOLTS.size, 50e-6))
    (tmp_path / "dn.txt").write_text("0.25 -5e-05\n0.26 run aborted\n")
    with pytest.raises(spicerun.BenchError, match="garbled"):
        pump.sweep_currents(tmp_path)


def test_sweeps_over_different_points_fail(tmp_path):
    write_sweeps(tmp_path, np.full(VOLTS.size, 50e-6), np.full(VOLTS.size, 50e-6))
    np.savetxt(tmp_path / "dn.txt", np.column_stack([VOLTS + 0.005, np.full(VOLTS.size, -50e-6)]))
    with pytest.raises(measure.MeasureError, match="different"):
        pump.sweep_currents(tmp_path)


def test_sweep_short_of_lock_point_fails():
    volts = np.array([0.25, 0.3])
    with pytest.raises(measure.MeasureError, match="0.35"):
        pump.sweep_figures(volts, np.full(2, 50e-6), np.full(2, 50e-6))


def test_zero_branch_current_fails():
    with pytest.raises(measure.MeasureError):
        pump.bias_ratio(50, 0)


def test_short_ripple_fails():
    time = np.linspace(0, 2e-9, 100)
    with pytest.raises(measure.MeasureError):
        pump.ripple_mv(time, np.full(time.size, 0.35))


def test_ripple_with_nan_fails():
    time = np.linspace(0, 8e-9, 400)
    value = np.full(time.size, 0.35)
    value[-5] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.ripple_mv(time, value)


def test_shared_draw_fails():
    count = len(pump_mismatch.PROBES)
    row = np.arange(1, count + 1) * 0.1
    row[1] = row[0]
    with pytest.raises(measure.MeasureError, match="share"):
        pump_mismatch.own_draws(draws([row]))


def test_zero_draw_fails():
    count = len(pump_mismatch.PROBES)
    with pytest.raises(measure.MeasureError, match="no offset"):
        pump_mismatch.own_draws(draws([np.zeros(count)]))


def test_repeated_seed_fails():
    count = len(pump_mismatch.PROBES)
    row = np.arange(1, count + 1) * 0.1
    with pytest.raises(measure.MeasureError, match="seeds"):
        pump_mismatch.own_draws(draws([row, row]))


def test_no_seed_fails():
    with pytest.raises(measure.MeasureError):
        pump_mismatch.worst([])


# supply power
def pulsed_supply(static=200e-6, pulse=50e-6, width=80e-12, cycles=8, surge=1e-3):
    """Source current of the pump supply: static draw, one pulse a cycle, a start-up surge in cycle 0."""
    period = pump.REFERENCE_PERIOD
    time = np.arange(0, cycles * period + 1e-13, 2e-12)
    phase = np.mod(time - 1e-9, period)
    current = static + np.where((time >= 1e-9) & (phase < width), pulse, 0.0)
    current = np.where(time < period, surge, current)
    return time, -current


def test_supply_power_known_answer():
    time, current = pulsed_supply()
    expected = 0.7 * (200e-6 + 50e-6 * 80e-12 / pump.REFERENCE_PERIOD) * 1e6
    assert pump.supply_power_uw(time, current, 0.7) == pytest.approx(expected, rel=2e-3)


def test_supply_power_read_from_the_ripple_file(tmp_path):
    time, current = pulsed_supply()
    np.savetxt(tmp_path / "ripple.txt", np.column_stack([time, np.full(time.size, 0.35), time, current]))
    time, (_, supply) = spicerun.read_table(tmp_path / "ripple.txt", 2)
    assert pump.supply_power_uw(time, supply, 0.7) == pytest.approx(140.7, rel=2e-3)


def test_supply_power_of_wrong_sign_fails():
    time, current = pulsed_supply()
    with pytest.raises(measure.MeasureError, match="power"):
        pump.supply_power_uw(time, -current, 0.7)


def test_short_supply_run_fails():
    time, current = pulsed_supply(cycles=3)
    with pytest.raises(measure.MeasureError, match="shorter"):
        pump.supply_power_uw(time, current, 0.7)


def test_ripple_file_without_supply_fails(tmp_path):
    time, _ = pulsed_supply()
    np.savetxt(tmp_path / "ripple.txt", np.column_stack([time, np.full(time.size, 0.35)]))
    with pytest.raises(spicerun.BenchError, match="garbled"):
        spicerun.read_table(tmp_path / "ripple.txt", 2)


def test_supply_with_nan_fails():
    time, current = pulsed_supply()
    current[-3] = np.nan
    with pytest.raises(measure.MeasureError):
        pump.supply_power_uw(time, current, 0.7)
