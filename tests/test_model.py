import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import check_vco  # noqa: E402
import run_loop  # noqa: E402
import trajectory  # noqa: E402
from run_loop import measure, spicerun  # noqa: E402

spec = importlib.util.spec_from_file_location("pll", ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pll)

TREF = 4e-9
TJUMP = 20.6e-9
STEP = 100e-12


def step_edges(offsets_after, step=STEP, lead=5):
    """Reference edges with a phase step after `lead` cycles, and feedback edges at the given offsets."""
    count = lead + len(offsets_after)
    grid = 1.6e-9 + TREF * np.arange(count)
    ref = grid + np.where(grid > TJUMP, step, 0.0)
    offsets = np.concatenate((np.zeros(lead), np.asarray(offsets_after) * 1e-12))
    return ref, ref + offsets


RESPONSE = [-100, -60, -30, -10, 15, 10, 7, 4, 2, 1] + [0] * 20


def test_loop_settles_at_known_edge():
    ref, fb = step_edges(RESPONSE)
    figures = run_loop.loop_figures(ref, fb, TJUMP, TREF, STEP)
    # +10 moves 5 ps from +15, past 0.1 % of 4 ns, so settling starts at +7, the seventh edge after the step
    assert figures["settle_ns"] == pytest.approx((ref[5 + 6] - TJUMP) * 1e9)
    assert figures["overshoot_pct"] == pytest.approx(15.0)
    assert figures["phase_error_ps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["start_error_ps"] == pytest.approx(0.0, abs=1e-9)


def test_loop_figures_follow_step_sign_and_size():
    ref, fb = step_edges([-value for value in RESPONSE], step=-STEP)
    assert run_loop.loop_figures(ref, fb, TJUMP, TREF, -STEP)["overshoot_pct"] == pytest.approx(15.0)
    ref, fb = step_edges([2 * value for value in RESPONSE], step=2 * STEP)
    figures = run_loop.loop_figures(ref, fb, TJUMP, TREF, 2 * STEP)
    assert figures["overshoot_pct"] == pytest.approx(15.0)
    ref, fb = step_edges(RESPONSE, step=2 * STEP)
    assert run_loop.loop_figures(ref, fb, TJUMP, TREF, 2 * STEP)["overshoot_pct"] == pytest.approx(7.5)


def test_overshoot_takes_the_larger_peak_in_either_order():
    first = [-100, -40, 15, 0, -5, 8, 0] + [0] * 15
    second = [-100, -40, 8, 0, -5, 15, 0] + [0] * 15
    for response in (first, second):
        ref, fb = step_edges(response)
        assert run_loop.loop_figures(ref, fb, TJUMP, TREF, STEP)["overshoot_pct"] == pytest.approx(15.0)


def test_final_phase_error_keeps_its_sign():
    ref, fb = step_edges([-100, -50, -12] + [-12] * 15)
    assert run_loop.loop_figures(ref, fb, TJUMP, TREF, STEP)["phase_error_ps"] == pytest.approx(-12.0)
    ref, fb = step_edges([-100, -50, 12] + [12] * 15)
    assert run_loop.loop_figures(ref, fb, TJUMP, TREF, STEP)["phase_error_ps"] == pytest.approx(12.0)


def test_unsettled_loop_fails():
    ref, fb = step_edges([-100, -60] + [30] * 20)
    with pytest.raises(measure.MeasureError):
        run_loop.loop_figures(ref, fb, TJUMP, TREF, STEP)
    ref, fb = step_edges([-100, -60] + [0] * 20 + [40])
    with pytest.raises(measure.MeasureError):
        run_loop.loop_figures(ref, fb, TJUMP, TREF, STEP)


def test_loop_settled_too_late_fails():
    ref, fb = step_edges([-100] * 20 + [0] * 5)
    with pytest.raises(measure.MeasureError):
        run_loop.loop_figures(ref, fb, TJUMP, TREF, STEP)


def test_missing_or_garbled_edges_fail():
    ref, fb = step_edges(RESPONSE)
    with pytest.raises(measure.MeasureError):
        run_loop.loop_figures(ref, [], TJUMP, TREF, STEP)
    with pytest.raises(measure.MeasureError):
        run_loop.loop_figures(ref[:8], fb[:8], TJUMP, TREF, STEP)
    fb[9] = np.nan
    with pytest.raises(measure.MeasureError):
        run_loop.loop_figures(ref, fb, TJUMP, TREF, STEP)


def test_with_params_sets_plain_values_only():
    deck = ".param vdd=0.7 f0=4g v0=0.35\n.param vlock={v0 + ln(n*fref/f0)/kv} n=16\nC1 c1 0 {c1}\n"
    changed = run_loop.with_params(deck, {"f0": "3.9g", "n": "12"})
    assert ".param vdd=0.7 f0=3.9g v0=0.35" in changed
    assert "n=12" in changed and "ln(n*fref/f0)" in changed
    with pytest.raises(ValueError):
        run_loop.with_params(deck, {"vlock": "0.3"})
    with pytest.raises(ValueError):
        run_loop.with_params(deck, {"nokit": "1"})


KIT = """* tiny kit
.subckt PM_FLOP_R%CLK vss 1 2
r1 1 2 10.0
.ends PM_FLOP_R%CLK

.subckt FLOP_R VSS VDD CLK QN
M0 QN CLK VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.027
x_PM_FLOP_R%CLK VSS CLK N_1 PM_FLOP_R%CLK
.ends

.subckt OTHER_R VSS A
M0 A A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends
"""


def test_kit_cells_renames_devices_and_keeps_only_named_cells(tmp_path):
    source = tmp_path / "kit.sp"
    source.write_text(KIT)
    text = check_vco.kit_cells(source, ("FLOP_R",))
    assert "NM0 QN CLK VSS VSS nmos_rvt L=2e-08 nfin=2 $X=0.071" in text
    assert "W=" not in text
    assert "PM_FLOP_R%CLK vss 1 2" in text
    assert "OTHER_R" not in text
    assert "\nN\n" not in text


def test_kit_cells_missing_cell_or_file_fails(tmp_path):
    source = tmp_path / "kit.sp"
    source.write_text(KIT)
    with pytest.raises(spicerun.BenchError):
        check_vco.kit_cells(source, ("FLOP_R", "nokit_R"))
    with pytest.raises(OSError):
        check_vco.kit_cells(tmp_path / "absent.sp", ("FLOP_R",))


CONSTANT = dict(f0=4e9, v0=0.35, kv=1.4, kv2=0.0, center=0.35, swing=0.0, rate=1e6, phase0=0.25,
                tdelay=0.0, stop=10e-9)


def test_predicted_edges_of_a_constant_frequency():
    edges = check_vco.predicted_edges(CONSTANT, points=10_001)
    assert edges[0] == pytest.approx(0.75 / 4e9)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 250e-12))
    lagged = check_vco.predicted_edges({**CONSTANT, "tdelay": 30e-12}, points=10_001)
    assert lagged[0] - edges[0] == pytest.approx(30e-12)
    faster = check_vco.predicted_edges({**CONSTANT, "center": 0.35 + np.log(2) / 1.4}, points=10_001)
    assert np.diff(faster)[0] == pytest.approx(125e-12)


def test_edge_errors_sign_and_worst_in_either_order():
    predicted = 1e-9 + 250e-12 * np.arange(40)
    shifted = predicted.copy()
    shifted[10] += 1e-12
    shifted[20] -= 3e-12
    errors = check_vco.edge_errors(shifted, predicted, 250e-12)
    assert errors.max() == pytest.approx(1e-12)
    assert errors.min() == pytest.approx(-3e-12)
    shifted = predicted.copy()
    shifted[10] -= 3e-12
    shifted[20] += 1e-12
    errors = check_vco.edge_errors(shifted, predicted, 250e-12)
    assert np.max(np.abs(errors)) == pytest.approx(3e-12)


def test_edge_errors_missing_or_garbled_fail():
    predicted = 1e-9 + 250e-12 * np.arange(40)
    with pytest.raises(measure.MeasureError):
        check_vco.edge_errors(np.delete(predicted, 15), predicted, 250e-12)
    with pytest.raises(measure.MeasureError):
        check_vco.edge_errors([], predicted, 250e-12)
    garbled = predicted.copy()
    garbled[5] = np.inf
    with pytest.raises(measure.MeasureError):
        check_vco.edge_errors(garbled, predicted, 250e-12)


DIVIDED_DECK = """* divided-phase oscillator held in reset, then released
.options method=trap reltol=1e-4
Vctrl vctrl 0 {vctrl}
Vlnf lnf 0 pwl(0 {lnf} {switch} {lnf} {switch_end} {lnf_after})
Vkv kv 0 1.4
Vkv2 kv2 0 0
Vn ndiv 0 {ndiv}
Vrst rst_n 0 pwl(0 0 {release} 0 {release_end} 1)
Nosc vctrl lnf kv kv2 ndiv rst_n out tavlok_osc
.model tavlok_osc tavlok_divphase fref=250meg ref_phase=0.25 latency=100p vth=0.5 vhigh=1 rise=20p
.tran 10p 60n
.control
run
wrdata divided.txt v(out)
.endc
.end
"""


def divided_edges(**values):
    values.setdefault("lnf_after", values["lnf"])
    values.setdefault("switch", 50e-9)
    values.setdefault("switch_end", 50.01e-9)
    osdi = run_loop.BUILD / "tavlok_divphase.osdi"
    if not osdi.is_file():
        pytest.fail("build/model/tavlok_divphase.osdi is missing (run make model)")
    folder = run_loop.run_folder("divided")
    spicerun.run(DIVIDED_DECK.format(**values), folder, "divided", osdi=[osdi])
    time, (out,) = spicerun.read_table(folder / "divided.txt", 1)
    return time, out, measure.crossings(time, out, 0.5)


def test_divided_phase_period_and_release():
    # 2.8 GHz over N = 14 gives 200 MHz; release on a reference edge at 19 ns (phase 0.25 at t = 0)
    time, out, edges = divided_edges(vctrl=0.35, lnf=np.log(2.8e9), ndiv=14, release=18.99e-9,
                                     release_end=19e-9)
    assert np.max(out[time < 18.9e-9]) < 0.01
    assert edges[0] == pytest.approx(19e-9 + 100e-12, abs=3e-12)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 5e-9), abs=1e-12)


def test_divided_phase_follows_vctrl_and_n():
    _, _, edges = divided_edges(vctrl=0.35 + np.log(2) / 1.4, lnf=np.log(2e9), ndiv=16, release=18.99e-9,
                                release_end=19e-9)
    assert np.mean(np.diff(edges)) == pytest.approx(4e-9, rel=1e-4)


def test_divided_phase_follows_a_band_switch_at_once():
    # ln f0 steps from 2.8 to 3.5 GHz at 40 ns, as a band switch does at a fixed Vctrl
    _, _, edges = divided_edges(vctrl=0.35, lnf=np.log(2.8e9), lnf_after=np.log(3.5e9), ndiv=14, switch=40e-9,
                                switch_end=40.01e-9, release=18.99e-9, release_end=19e-9)
    before = edges[edges < 40e-9]
    after = edges[edges > 40e-9]
    assert np.diff(before) == pytest.approx(np.full(before.size - 1, 5e-9), abs=1e-12)
    # the cycle across the switch runs at the old rate up to it and at the new one after it
    crossing = before[-1] + 2.8e9 / 3.5e9 * 5e-9 + (1 - 2.8e9 / 3.5e9) * (40e-9 - before[-1])
    assert after[0] == pytest.approx(crossing, abs=2e-12)
    assert np.diff(after) == pytest.approx(np.full(after.size - 1, 4e-9), abs=1e-12)


def test_cycle_frequency_of_a_constant_and_a_step():
    time = np.arange(0, 20e-9, 0.2e-9)
    assert trajectory.cycle_frequency(time, np.full(time.size, 4e9), 0, 20e-9) == pytest.approx(4e9)
    freq = np.where(time < 10e-9, 4e9, 4.04e9)
    found = trajectory.cycle_frequency(time, freq, 0, 20e-9)
    assert found.max() == pytest.approx(4.04e9, rel=1e-6)
    assert found.min() == pytest.approx(4e9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        trajectory.cycle_frequency(time, freq, 0, 0.3e-9)


def test_period_frequency_counts_cycles_in_each_period():
    time = np.arange(0, 20e-9, 0.1e-9)
    freq = np.where((time >= 5e-9) & (time < 6e-9), 4.4e9, 4e9)
    found = trajectory.period_frequency(time, freq, 0, 19.95e-9, 4e-9)
    assert found.size == 4
    # a 1 ns burst 10 % fast lifts its 4 ns period by 2.5 %
    assert found[1] == pytest.approx(4.1e9, rel=2e-3)
    assert found[[0, 2, 3]] == pytest.approx(np.full(3, 4e9), rel=1e-9)
    with pytest.raises(measure.MeasureError):
        trajectory.period_frequency(time, freq, 0, 3e-9, 4e-9)


def test_ideal_tap_follows_the_supply():
    assert pll.ideal_tap(0.35, 0.7) == pytest.approx(15)
    assert pll.ideal_tap(0.2525, 0.7) == pytest.approx(0)
    # a tap is a fraction of the supply, so 5 % less supply puts the same Vctrl 2.7 taps higher
    assert pll.ideal_tap(0.35, 0.665) - 15 == pytest.approx(0.35 * 0.05 / 0.95 / 0.0065, rel=1e-6)
    assert pll.nearest_tap(0.35 + 0.0065 * 0.6, 0.7) == 16
    # beyond the ladder the end tap is the nearest there is
    assert pll.nearest_tap(0.46, 0.665) == 31
    assert pll.nearest_tap(0.2, 0.7) == 0


def test_kick_spur_reads_a_known_sideband():
    time = np.arange(0, 10e-6, pll.SAMPLE)
    amplitude = 1e-6
    kvco = 7e9
    for harmonic in (1, 5):
        frequency = harmonic * pll.REFERENCE / pll.COMPARE_CYCLES
        analog = {"time": time, "vctrl": 0.35 + amplitude * np.sin(2 * np.pi * frequency * time)}
        found, at = pll.kick_spur(analog, kvco, 9e-6)
        assert at == harmonic
        assert found == pytest.approx(20 * math.log10(kvco * amplitude / frequency / 2), abs=0.05)
    with pytest.raises(spicerun.BenchError):
        pll.kick_spur(analog, kvco, 1e-6)


def test_tap_errors_keep_the_worst_of_each_n(capsys):
    rows = [{"n_new": 8, "tap": 14, "nearest": 15}, {"n_new": 8, "tap": 17, "nearest": 15},
            {"n_new": 16, "tap": 20, "nearest": 20}]
    assert pll.tap_errors("drift", rows) == 2
    assert "drift tap error at N 8: +2" in capsys.readouterr().out


def test_step_times_stop_at_the_spacing():
    period = 4e-9
    ref = period * np.arange(1, 200)
    # locked after the first request, then 60 ps off from 0.5 us on
    fb = ref + np.where(ref > 0.5e-6, 60e-12, 0.0)
    times = np.array([0.0, 0.1e-6, 0.7e-6])
    trace = {"n_req": (times, np.array([0.0, 1.0, 0.0])), "ref_d": (ref, np.ones(ref.size)),
             "fb_d": (fb, np.ones(fb.size)), "lock": (np.array([0.0, 0.2e-6]), np.array([0.0, 1.0]))}
    trace["ref_d"] = (np.repeat(ref, 2) + np.tile([0, period / 2], ref.size), np.tile([1.0, 0.0], ref.size))
    trace["fb_d"] = (np.repeat(fb, 2) + np.tile([0, period / 2], fb.size), np.tile([1.0, 0.0], fb.size))
    (request, relock, lock), = trajectory.step_times(trace, period, 0.79e-6)
    assert np.isnan(relock)
    (request, relock, lock), = trajectory.step_times(trace, period, 0.79e-6, spacing=0.3e-6)
    assert relock < 10e-9
    assert lock == pytest.approx(0.1e-6)
