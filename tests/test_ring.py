import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

VCTRL = np.array(ring.VCTRL)
MIDDLE = ring.MIDDLE


def exponential_bands(kv=1.4, step=0.1, bands=16, bottom=1e9):
    """Bands of constant gain kv, each a fixed ratio above the last."""
    middle = bottom * (1 + step) ** np.arange(bands)
    return np.outer(middle, np.exp(kv * (VCTRL - 0.35)))


def test_overlap_known_value():
    freq = exponential_bands(kv=1.4, step=0.1)
    up, down = np.exp(1.4 * 0.1), np.exp(-1.4 * 0.1)
    expected = (up - 1.1 * down) / 0.1 * 100
    assert ring.overlap_pct(freq) == pytest.approx(expected, rel=1e-9)


def test_overlap_picks_the_worst_pair_in_either_order():
    freq = exponential_bands()
    tight = freq.copy()
    tight[5:] *= 1.1
    tight_high = freq.copy()
    tight_high[12:] *= 1.1
    base = ring.overlap_pct(freq)
    assert ring.overlap_pct(tight) < base
    assert ring.overlap_pct(tight_high) == pytest.approx(ring.overlap_pct(tight))


def test_overlap_negative_when_bands_leave_a_gap():
    freq = exponential_bands(kv=0.2, step=0.2)
    assert ring.overlap_pct(freq) < 0


def test_overlap_rejects_bands_out_of_order():
    freq = exponential_bands()[::-1]
    with pytest.raises(measure.MeasureError):
        ring.overlap_pct(freq)


def test_kv_known_value_and_sign():
    freq = exponential_bands(kv=1.4)
    kv = ring.kv_segments(freq)
    assert kv.shape == (16, 4)
    assert np.allclose(kv, 1.4)
    assert np.allclose(ring.kv_segments(freq[:, ::-1]), -1.4)


def test_kv_spread_worst_band_in_either_order():
    freq = exponential_bands(kv=1.4)
    bent = freq.copy()
    bent[3] = 1e9 * np.exp(np.cumsum([0, 0.05 * 1.0, 0.05 * 1.5, 0.05 * 2.0, 0.05 * 1.2]))
    assert ring.kv_spread(freq) == pytest.approx(1.0)
    assert ring.kv_spread(bent) == pytest.approx(2.0)
    assert ring.kv_spread(bent[::-1]) == pytest.approx(2.0)


def test_kv_spread_rejects_a_falling_band():
    freq = exponential_bands()
    freq[7] = freq[7, ::-1]
    with pytest.raises(measure.MeasureError):
        ring.kv_spread(freq)


def test_reach_known_value():
    freq = exponential_bands(kv=1.4)
    expected = (1 - np.exp(-0.14)) * 100
    assert ring.reach_pct(freq) == pytest.approx(expected)


def test_reach_takes_the_short_side_and_skips_end_bands():
    freq = exponential_bands(kv=1.4)
    short_up = freq.copy()
    short_up[4, -1] = short_up[4, MIDDLE] * 1.05
    short_down = freq.copy()
    short_down[9, 0] = short_down[9, MIDDLE] * 0.96
    assert ring.reach_pct(short_up) == pytest.approx(5.0)
    assert ring.reach_pct(short_down) == pytest.approx(4.0)
    ends = freq.copy()
    ends[0, -1] = ends[0, MIDDLE]
    ends[-1, 0] = ends[-1, MIDDLE]
    assert ring.reach_pct(ends) == pytest.approx(ring.reach_pct(freq))



def test_shift_sign_and_scale():
    assert ring.shift_pct(0.95e9, 1.05e9, 1e9) == pytest.approx(10.0)
    assert ring.shift_pct(1.05e9, 0.95e9, 1e9) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        ring.shift_pct(0.0, 1e9, 1e9)


def test_worst_shift_takes_the_largest_magnitude_in_either_order():
    assert ring.worst_shift_pct([0.5, -1.8, 1.2]) == pytest.approx(1.8)
    assert ring.worst_shift_pct([1.2, -1.8, 0.5][::-1]) == pytest.approx(1.8)
    assert ring.worst_shift_pct([-0.4, 2.5]) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError):
        ring.worst_shift_pct([])
    with pytest.raises(measure.MeasureError):
        ring.worst_shift_pct([1.0, np.nan])


def test_top_step_known_value_and_worst_pair():
    freq = exponential_bands(step=0.1)
    assert ring.top_step_pct(freq) == pytest.approx(10.0)
    wide = freq.copy()
    wide[15:] *= 1.1
    assert ring.top_step_pct(wide) == pytest.approx(21.0)
    wide_low = freq.copy()
    wide_low[1:] *= 1.1
    assert ring.top_step_pct(wide_low) == pytest.approx(21.0)
    with pytest.raises(measure.MeasureError):
        ring.top_step_pct(freq[::-1])


def test_reach_required_adds_half_the_step_one_count_and_both_shifts():
    required = ring.reach_required_pct(20.0, 1.5, 2.5)
    assert required == pytest.approx(10.0 + 100 / 64 + 2.5 + 1.5)
    assert ring.reach_required_pct(10.0, 0.0, 0.0) == pytest.approx(5.0 + 1.5625)
    with pytest.raises(measure.MeasureError):
        ring.reach_required_pct(20.0, -1.5, 2.5)


def test_nearest_point():
    freq = exponential_bands()
    band, point = ring.nearest(freq, freq[9, 3] * 1.001)
    assert (band, point) == (9, 3)


def test_lock_point_known_band_and_vctrl():
    freq = exponential_bands(kv=1.4, step=0.1)
    target = freq[9, MIDDLE] * np.exp(1.4 * 0.03)
    band, vctrl = ring.lock_point(freq, target)
    assert band == 9
    assert vctrl == pytest.approx(0.38, abs=1e-9)
    below = freq[9, MIDDLE] * np.exp(-1.4 * 0.03)
    assert ring.lock_point(freq, below) == (9, pytest.approx(0.32, abs=1e-9))


def test_lock_point_picks_the_band_nearest_at_mid_range_from_either_side():
    freq = exponential_bands(kv=1.4, step=0.1)
    just_above_9 = freq[9, MIDDLE] * 1.04
    assert ring.lock_point(freq, just_above_9)[0] == 9
    just_below_10 = freq[10, MIDDLE] / 1.04
    assert ring.lock_point(freq, just_below_10)[0] == 10


def test_lock_point_fails_outside_every_band():
    freq = exponential_bands()
    with pytest.raises(measure.MeasureError):
        ring.lock_point(freq, freq[-1, -1] * 1.01)
    with pytest.raises(measure.MeasureError):
        ring.lock_point(freq, freq[0, 0] * 0.99)


def square(duty, frequency=4e9, cycles=20, points=400, low=0.0, high=0.7, delay=37e-12):
    """Clock with sloped edges of 5 % of the period, high for the given share of each period."""
    period = 1 / frequency
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1
    edge = 0.05
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty) / edge, 0, 1)
    level = np.where(phase < duty, rise, 1 - fall)
    return time, low + (high - low) * level


def test_duty_known_value():
    time, clock = square(0.40)
    assert ring.duty_pct(time, clock, 0.35) == pytest.approx(40.0, abs=0.2)
    time, clock = square(0.55, frequency=2e9)
    assert ring.duty_pct(time, clock, 0.35) == pytest.approx(55.0, abs=0.2)


def test_duty_of_swapped_edges_is_the_complement():
    time, clock = square(0.40)
    assert ring.duty_pct(time, 0.7 - clock, 0.35) == pytest.approx(60.0, abs=0.2)


def test_duty_skips_the_settling_time():
    time, clock = square(0.40)
    early = time < 1e-9
    clock = np.where(early, 0.7 - clock, clock)
    assert ring.duty_pct(time, clock, 0.35, start=1.2e-9) == pytest.approx(40.0, abs=0.2)
    with pytest.raises(measure.MeasureError):
        ring.duty_pct(time, clock, 0.35)


@pytest.mark.parametrize("garble", ["flat", "few", "nan", "backwards", "short"])
def test_duty_fails_on_garbled_input(garble):
    time, clock = square(0.5)
    if garble == "flat":
        clock = np.full_like(time, 0.2)
    elif garble == "few":
        time, clock = time[:1000], clock[:1000]
    elif garble == "nan":
        clock = clock.copy()
        clock[500] = np.nan
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "short":
        clock = clock[:-1]
    with pytest.raises(measure.MeasureError):
        ring.duty_pct(time, clock, 0.35)


def test_duty_fails_on_a_glitch_in_either_half_period():
    time, clock = square(0.5)
    for glitch, level in (((time > 1.30e-9) & (time < 1.32e-9), 0.0), ((time > 1.43e-9) & (time < 1.45e-9), 0.7)):
        with pytest.raises(measure.MeasureError):
            ring.duty_pct(time, np.where(glitch, level, clock), 0.35)


@pytest.mark.parametrize("bad", [
    np.ones((16, 4)),
    np.ones(80),
    np.full((16, 5), np.nan),
    -np.ones((16, 5)),
])
def test_garbled_tables_fail(bad):
    with pytest.raises(measure.MeasureError):
        ring.overlap_pct(bad)
    with pytest.raises(measure.MeasureError):
        ring.reach_pct(bad)


def test_csv_layout(tmp_path):
    freq = exponential_bands()
    path = tmp_path / "ring.csv"
    ring.write_csv(path, freq)
    lines = path.read_text().splitlines()
    assert lines[0] == "band,vctrl_v,freq_ghz"
    assert len(lines) == 1 + 16 * 5
    band, vctrl, value = lines[1 + 5 * 2 + 4].split(",")
    assert (band, vctrl) == ("2", "0.45")
    assert float(value) == pytest.approx(freq[2, 4] / 1e9, rel=1e-4)


def write_run(folder, name, time, ring_diff, current, clock=None, buffer=None):
    clock = np.zeros_like(time) if clock is None else clock
    buffer = np.zeros_like(time) if buffer is None else buffer
    columns = [time, ring_diff / 2, time, -ring_diff / 2, time, clock, time, current, time, buffer]
    np.savetxt(folder / f"{name}.txt", np.column_stack(columns))


def test_read_run_frequency_and_power(tmp_path):
    time = np.linspace(0, 5e-9, 5001)
    ring_diff = 0.35 * np.sin(2 * np.pi * 2e9 * time)
    current = np.full_like(time, -1e-3)
    write_run(tmp_path, "run", time, ring_diff, current)
    frequency, power = ring.read_run(tmp_path, "run", 0.7)
    assert frequency == pytest.approx(2e9, rel=1e-3)
    assert power == pytest.approx(0.7e-3, rel=1e-6)


def test_read_run_times_the_ring_after_its_start(tmp_path):
    time = np.linspace(0, 8e-9, 16001)
    # 1 GHz for the first 4 ns, then 2 GHz, with the phase continuous at the change
    phase = np.where(time < 4e-9, 1e9 * time, 4.0 + 2e9 * (time - 4e-9))
    write_run(tmp_path, "start", time, 0.35 * np.sin(2 * np.pi * phase), np.full_like(time, -1e-3))
    late, _ = ring.read_run(tmp_path, "start", 0.7, after=4e-9)
    assert late == pytest.approx(2e9, rel=2e-3)
    whole, _ = ring.read_run(tmp_path, "start", 0.7)
    assert whole < 1.8e9
    with pytest.raises(measure.MeasureError):
        ring.read_run(tmp_path, "start", 0.7, after=7.5e-9)


def test_read_run_fails_on_a_stopped_ring(tmp_path):
    time = np.linspace(0, 5e-9, 501)
    write_run(tmp_path, "stuck", time, np.full_like(time, 0.3), np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        ring.read_run(tmp_path, "stuck", 0.7)
    assert not ring.oscillates(tmp_path, "stuck")


def test_oscillates_needs_late_edges(tmp_path):
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.35 * np.sin(2 * np.pi * 4e9 * time)
    write_run(tmp_path, "dies", time, np.where(time < 1e-9, wave, 0.3), np.zeros_like(time))
    assert not ring.oscillates(tmp_path, "dies")
    write_run(tmp_path, "runs", time, wave, np.zeros_like(time))
    assert ring.oscillates(tmp_path, "runs")


def test_read_duty_takes_clk_and_both_supplies(tmp_path):
    time, clock = square(0.45, cycles=40)
    ring_diff = 0.35 * np.sin(2 * np.pi * 4e9 * time)
    write_run(tmp_path, "duty", time, ring_diff, np.full_like(time, -2e-3), clock, np.full_like(time, -1e-3))
    duty, ring_power, buffer_power = ring.read_duty(tmp_path, "duty", 0.7, start=2e-9)
    assert duty == pytest.approx(45.0, abs=0.2)
    assert ring_power == pytest.approx(1.4e-3, rel=1e-6)
    assert buffer_power == pytest.approx(0.7e-3, rel=1e-6)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ring.spicerun.BenchError):
        ring.read_run(tmp_path, "absent", 0.7)
    (tmp_path / "garbled.txt").write_text("1 2 3\nfour five six\n")
    with pytest.raises(ring.spicerun.BenchError):
        ring.read_run(tmp_path, "garbled", 0.7)
    time = np.linspace(0, 1e-9, 11)
    np.savetxt(tmp_path / "narrow.txt", np.column_stack([time, time, time, time]))
    with pytest.raises(ring.spicerun.BenchError):
        ring.read_duty(tmp_path, "narrow", 0.7)


class FakeCorner:
    vdd = 0.7

    def __init__(self, folder):
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(".subckt tavlok_ring a b\n.ends\n")

    def preamble(self):
        return "* corner\n"


def test_deck_sets_temperature_only_for_runs_that_give_one(tmp_path):
    corner = FakeCorner(tmp_path)
    plain = ring.deck(corner, {"outp": 0}, [("run", 0.35, 3, 0.7, 1e-9, 1e-12)])
    assert "option temp" not in plain
    assert "alter Vband0 dc = 0.7" in plain and "alter Vband2 dc = 0" in plain
    hot = ring.deck(corner, {"outp": 0}, [("cold", 0.35, 3, 0.7, 1e-9, 1e-12, 0.0),
                                           ("hot", 0.35, 3, 0.7, 1e-9, 1e-12, 100.0)])
    assert hot.index("option temp=0") < hot.index("wrdata cold.txt") < hot.index("option temp=100")


def test_deck_needs_the_divider_in_the_netlist(tmp_path):
    corner = FakeCorner(tmp_path)
    run = [("duty", 0.35, 8, 0.7, 1e-9, 1e-12)]
    with pytest.raises(spicerun.BenchError, match="tavlok_div2"):
        ring.deck(corner, {}, run, divider=True)
    corner.netlist.write_text(".subckt tavlok_div2 ck ckb rst_n q qb vdd vss\n.ends\n")
    assert "Xdiv2 ckdiv clk" in ring.deck(corner, {}, run, divider=True)


def test_duty_runs_skip_the_operating_point(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.netlist.write_text(".subckt tavlok_div2 ck ckb rst_n q qb vdd vss\n.ends\n")
    run = [("duty", 0.35, 8, 0.7, 1e-9, 1e-12)]
    assert " uic" in ring.deck(corner, {}, run, divider=True)
    assert " uic" not in ring.deck(corner, {}, run)


OP_PRINT = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
n.xring.nfs0#di = 6.9999972941e-01
xring.bp10 = 6.9999999892e-01
xring.p1 = 1.9176161784e-01
xring.vfil = 4.2352085488e-01
xring.vtop = 3.9221578583e-01
vdd = 7.0000000000e-01
"""


def test_bias_levels_keep_the_bias_nodes_only():
    levels = ring.bias_levels(OP_PRINT)
    assert levels == {"xring.vfil": pytest.approx(0.42352085488), "xring.vtop": pytest.approx(0.39221578583)}


def test_bias_levels_fail_without_vtop_or_on_a_garbled_value():
    with pytest.raises(measure.MeasureError, match="vtop"):
        ring.bias_levels(OP_PRINT.replace("xring.vtop", "xring.vtip"))
    with pytest.raises(measure.MeasureError, match="vfil"):
        ring.bias_levels(OP_PRINT.replace("4.2352085488e-01", "4.23x"))


def test_duty_runs_start_the_bias_from_the_given_levels(tmp_path):
    corner = FakeCorner(tmp_path)
    corner.netlist.write_text(".subckt tavlok_div2 ck ckb rst_n q qb vdd vss\n.ends\n")
    run = [("duty", 0.35, 8, 0.7, 1e-9, 1e-12)]
    text = ring.deck(corner, {"xring.p1": 0}, run, divider=True, bias="v(vdd)=0.7 v(xring.vfil)=0.423")
    assert ".ic v(xring.p1)=0.0 v(vdd)=0.7 v(xring.vfil)=0.423" in text
    assert "v(xring.vfil)" not in ring.deck(corner, {"xring.p1": 0}, run)
