import math
import re

import numpy as np
import pytest

import loop_gain
import noise
import noise_budget
from measure import MeasureError
from spicerun import BenchError

F0 = 4e9
PERIOD = 1 / F0
LOOP = dict(icp=53.5e-6, r=3e3, c1=20e-12, c2=1e-12, kvco=6.76e9, n=16, tref=4e-9)


# integrated jitter

def test_flat_phase_noise_gives_its_known_jitter():
    offsets = np.logspace(4, 9, 101)
    level = np.full(offsets.size, 1e-10)
    expected = math.sqrt(2 * 1e-10 * 124e6) / (2 * math.pi * F0)
    assert expected == pytest.approx(6.2663e-12, rel=1e-4)
    assert noise_budget.integrated_jitter(offsets, level, F0) == pytest.approx(expected, rel=1e-4)


def test_falling_phase_noise_integrates_as_a_power_law():
    offsets = np.logspace(4, 9, 101)
    level = 1e3 / offsets ** 2
    expected = math.sqrt(2 * 1e3 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * F0)
    assert noise_budget.integrated_jitter(offsets, level, F0) == pytest.approx(expected, rel=1e-3)


def test_jitter_needs_the_whole_band():
    offsets = np.logspace(4, 7, 61)
    with pytest.raises(MeasureError):
        noise_budget.integrated_jitter(offsets, np.full(offsets.size, 1e-10), F0)


def test_figure_of_merit():
    assert noise_budget.figure_of_merit(1e-12, 1e-3) == pytest.approx(-240.0)
    assert noise_budget.figure_of_merit(2e-12, 0.5e-3) == pytest.approx(-240 + 20 * math.log10(2) - 10 * math.log10(2))


# impulse sensitivity

def kicked_waveform(amplitude, kicks=20, spacing=5, steps=200, drift=0.0):
    """Differential ring output whose edges move by amplitude * sin(2 pi phase) after each kick."""
    first = 4 * PERIOD
    times = np.array([first + (index + 1) * spacing * PERIOD + index * PERIOD / kicks for index in range(kicks)])

    # a slow rise of the period, as the ring's bias settles
    def warp(when):
        return drift * when ** 2 / (2 * 100e-9)

    phases, shifts, moved = [], [], 0.0
    for when in times:
        phases.append(np.mod((when - moved - warp(when)) / PERIOD, 1.0))
        shifts.append(amplitude * np.sin(2 * np.pi * phases[-1]))
        moved += shifts[-1]
    time = np.arange(0, times[-1] + spacing * PERIOD, PERIOD / steps)
    delay = np.zeros(time.size)
    for when, shift in zip(times, shifts):
        delay[time > when] += shift
    return time, np.sin(2 * np.pi * (time - delay - warp(time)) / PERIOD), times, np.array(phases), np.array(shifts)


def test_edge_times_of_a_sampled_sine_are_exact_to_a_femtosecond():
    time = np.arange(0, 20 * PERIOD, PERIOD / 70)
    wave = np.sin(2 * np.pi * (time - 3.3e-12) / PERIOD)
    rising = noise_budget.edge_times(time, wave)
    falling = noise_budget.edge_times(time, wave, rising=False)
    assert rising.size >= 18 and falling.size >= 18
    for edges, offset in ((rising, 3.3e-12), (falling, 3.3e-12 + PERIOD / 2)):
        cycles = (edges - offset) / PERIOD
        assert np.max(np.abs(cycles - np.round(cycles))) * PERIOD < 1e-15


def test_sensitivity_from_a_known_sinusoidal_response():
    charge = 0.2e-15
    time, wave, kicks, phases, shifts = kicked_waveform(500e-15, drift=1e-3)
    rising = noise_budget.edge_times(time, wave)
    falling = noise_budget.edge_times(time, wave, rising=False)
    steps = (noise_budget.kick_steps(rising, kicks, PERIOD) + noise_budget.kick_steps(falling, kicks, PERIOD)) / 2
    assert steps == pytest.approx(shifts, abs=2e-15)
    found = noise_budget.kick_phases(rising, kicks, PERIOD)
    assert np.max(np.abs(np.angle(np.exp(2j * np.pi * (found - phases))))) < 5e-3
    sorted_phases, isf = noise_budget.sensitivity(found, steps, charge)
    expected = 500e-15 / charge * np.sin(2 * np.pi * sorted_phases)
    assert isf == pytest.approx(expected, abs=0.01 * 500e-15 / charge)
    assert noise_budget.cycle_mean(sorted_phases, isf) == pytest.approx(0, abs=0.01 * 500e-15 / charge)


def test_a_kick_response_with_an_offset_keeps_its_mean_and_sign():
    phases = np.arange(20) / 20
    steps = -400e-15 + 100e-15 * np.sin(2 * np.pi * phases)
    _, isf = noise_budget.sensitivity(phases, steps, 0.2e-15)
    assert noise_budget.cycle_mean(phases, isf) == pytest.approx(-2000, rel=1e-3)


def test_no_kick_response_fails():
    time, wave, kicks, phases, _ = kicked_waveform(0.0)
    rising = noise_budget.edge_times(time, wave)
    steps = noise_budget.kick_steps(rising, kicks, PERIOD)
    with pytest.raises(MeasureError, match="no kick response"):
        noise_budget.sensitivity(phases, steps, 0.2e-15)


def test_a_ring_that_stops_after_a_kick_fails():
    time, wave, kicks, _, _ = kicked_waveform(300e-15)
    wave[time > kicks[3]] = -1
    rising = noise_budget.edge_times(time, wave)
    with pytest.raises(MeasureError, match="no kick response"):
        noise_budget.kick_steps(rising, kicks, PERIOD)


def test_kicks_that_miss_part_of_the_cycle_fail():
    phases = np.linspace(0, 0.5, 20)
    with pytest.raises(MeasureError, match="uncovered"):
        noise_budget.sensitivity(phases, np.full(20, 1e-13), 0.2e-15)


# ring phase noise from the sensitivity and the device noise

def flat_device(isf, white=0.0, flicker=0.0, points=16):
    freq = np.logspace(3, 10, 36)
    phases = np.arange(points) / points
    total = np.tile(white + flicker * 1e6 / freq, (points, 1))
    slow = np.tile(flicker * 1e6 / freq, (points, 1))
    grid = np.arange(400) / 400
    return freq, phases, (grid, isf(grid), total, slow)


def test_white_noise_through_a_flat_sensitivity():
    offsets = np.logspace(4, 9, 11)
    freq, phases, device = flat_device(lambda grid: np.full(grid.size, 2e3), white=1e-22)
    level = noise_budget.ring_phase_noise(offsets, F0, phases, freq, {"m1": device})
    assert level == pytest.approx(F0 ** 2 * 4e6 * 1e-22 / (2 * offsets ** 2), rel=1e-6)


def test_flicker_folds_through_the_mean_and_white_through_the_square():
    offsets = np.logspace(4, 9, 11)
    freq, phases, device = flat_device(lambda grid: 2e3 * np.sin(2 * np.pi * grid), flicker=1e-22)
    level = noise_budget.ring_phase_noise(offsets, F0, phases, freq, {"m1": device})
    assert np.max(level * offsets ** 2) < 1e-3 * F0 ** 2 * 4e6 * 1e-22
    freq, phases, device = flat_device(lambda grid: 2e3 * np.sin(2 * np.pi * grid), white=1e-22)
    level = noise_budget.ring_phase_noise(offsets, F0, phases, freq, {"m1": device})
    assert level == pytest.approx(F0 ** 2 * 2e6 * 1e-22 / (2 * offsets ** 2), rel=1e-3)
    freq, phases, device = flat_device(lambda grid: np.full(grid.size, -2e3), flicker=1e-22)
    level = noise_budget.ring_phase_noise(offsets, F0, phases, freq, {"m1": device})
    assert level == pytest.approx(F0 ** 2 * 4e6 * 1e-22 * 1e6 / offsets / (2 * offsets ** 2), rel=1e-3)


def test_two_devices_add():
    offsets = np.logspace(4, 9, 11)
    freq, phases, device = flat_device(lambda grid: np.full(grid.size, 2e3), white=1e-22)
    one = noise_budget.ring_phase_noise(offsets, F0, phases, freq, {"m1": device})
    two = noise_budget.ring_phase_noise(offsets, F0, phases, freq, {"m1": device, "m2": device})
    assert two == pytest.approx(2 * one)


def test_difference_of_sensitivities():
    grid = np.arange(20) / 20
    phases, values = noise_budget.difference((grid, np.full(20, 3.0)), (grid, np.full(20, 1.0)))
    assert values == pytest.approx(np.full(phases.size, 2.0))


def test_too_few_bias_points_fail():
    offsets = np.logspace(4, 9, 11)
    freq, phases, device = flat_device(lambda grid: np.full(grid.size, 2e3), white=1e-22, points=6)
    with pytest.raises(MeasureError, match="eight bias points"):
        noise_budget.ring_phase_noise(offsets, F0, phases, freq, {"m1": device})


# loop transfers

def test_transfers_at_their_limits():
    offsets = np.array([1e4, 1e9])
    transfer = noise_budget.loop_transfers(offsets, **LOOP)
    gain = np.abs(loop_gain.open_loop(1e4, **LOOP))
    # the images of the sampled loop add about 3 % to 1/T at 10 kHz
    assert abs(transfer["ring"][0]) == pytest.approx(1 / gain, rel=0.05)
    assert abs(transfer["ring"][1]) == pytest.approx(1, abs=0.01)
    assert abs(transfer["vctrl"][1]) == pytest.approx(LOOP["kvco"] / 1e9, rel=0.01)
    assert abs(transfer["current"][0]) == pytest.approx(2 * math.pi * LOOP["n"] / LOOP["icp"], rel=0.05)


def test_vctrl_noise_gives_the_vco_phase_noise_above_the_loop():
    offsets = np.logspace(4, 9, 101)
    found = noise_budget.closed_loop(offsets, LOOP, {}, {"r": np.full(offsets.size, 1e-16)}, {})
    expected = LOOP["kvco"] ** 2 * 1e-16 / (2 * offsets[-1] ** 2)
    assert found["r"][-1] == pytest.approx(expected, rel=0.01)


def test_an_unstable_loop_does_not_converge():
    noise_budget.check_convergence(**LOOP)
    shorted = {**LOOP, "r": 1.0}
    assert loop_gain.margins(**shorted)[1] < 0
    with pytest.raises(MeasureError, match="does not converge"):
        noise_budget.check_convergence(**shorted)
    with pytest.raises(MeasureError, match="does not converge"):
        noise_budget.loop_transfers(np.logspace(4, 9, 11), **shorted)


def test_bad_loop_figures_fail():
    for name, value in (("icp", 0), ("kvco", -1e9), ("c2", float("nan"))):
        with pytest.raises(MeasureError):
            noise_budget.check_convergence(**{**LOOP, name: value})


# the pump's on share

def test_switched_white_noise_scales_with_the_duty_and_flicker_with_its_square():
    freq = np.logspace(3, 10, 36)
    offsets = np.logspace(4, 8, 5)
    white = noise_budget.sampled_current(offsets, freq, np.full(36, 1e-22), np.zeros(36), 0.0115, 250e6)
    assert white == pytest.approx(np.full(5, 0.0115 * 1e-22), rel=0.01)
    slow = noise_budget.sampled_current(offsets, freq, np.zeros(36), 1e-16 / freq, 0.0115, 250e6)
    assert slow == pytest.approx(0.0115 ** 2 * 1e-16 / offsets, rel=1e-6)
    with pytest.raises(MeasureError):
        noise_budget.sampled_current(offsets, freq, np.zeros(36), np.zeros(36), 0.0, 250e6)


# picking the worst

def test_worst_and_dominant_in_both_orders():
    assert noise_budget.worst([3e-12, 5e-12]) == 5e-12
    assert noise_budget.worst([5e-12, 3e-12]) == 5e-12
    assert noise_budget.dominant({"ring": 1.5e-12, "ring_bias": 4.5e-12}) == "ring_bias"
    assert noise_budget.dominant({"ring_bias": 4.5e-12, "ring": 1.5e-12}) == "ring_bias"
    with pytest.raises(MeasureError):
        noise_budget.worst([3e-12, float("nan")])
    with pytest.raises(MeasureError):
        noise_budget.dominant({})


# .noise tables

def write_table(path, freq, columns):
    rows = [" ".join(f"{f:.10e} {column[index]:.10e}" for column in columns for f in [freq[index]])
            for index in range(freq.size)]
    path.write_text("\n".join(rows) + "\n")


def test_noise_table_is_squared(tmp_path):
    freq = np.logspace(3, 10, 8)
    path = tmp_path / "ring_p1_0.txt"
    write_table(path, freq, [np.full(8, 2e-12), np.full(8, 1e-12)])
    found, table = noise_budget.read_noise_table(path, ["m1", "m1_1overf"])
    assert found == pytest.approx(freq)
    assert table["m1"] == pytest.approx(np.full(8, 4e-24))
    assert table["m1_1overf"] == pytest.approx(np.full(8, 1e-24))


def test_missing_or_garbled_noise_table_fails(tmp_path):
    freq = np.logspace(3, 10, 8)
    with pytest.raises(MeasureError, match="missing"):
        noise_budget.read_noise_table(tmp_path / "absent.txt", ["m1"])
    path = tmp_path / "short.txt"
    write_table(path, freq, [np.full(8, 2e-12)])
    with pytest.raises(MeasureError, match="garbled"):
        noise_budget.read_noise_table(path, ["m1", "m2"])
    path = tmp_path / "text.txt"
    path.write_text("no such vector onoise_n.xring.nmn4n\n")
    with pytest.raises(MeasureError, match="garbled"):
        noise_budget.read_noise_table(path, ["m1"])
    path = tmp_path / "nan.txt"
    write_table(path, freq, [np.array([1e-12] * 7 + [float("nan")])])
    with pytest.raises(MeasureError, match="garbled"):
        noise_budget.read_noise_table(path, ["m1"])
    path = tmp_path / "backwards.txt"
    write_table(path, freq[::-1], [np.full(8, 1e-12)])
    with pytest.raises(MeasureError, match="garbled"):
        noise_budget.read_noise_table(path, ["m1"])


# the runs

def test_ring_groups_from_the_block():
    nodes, bias = noise.ring_groups(noise.ROOT / "blocks" / "tavlok_ring.sp")
    assert nodes["p1"] == {"nmn4n": "vss", "nmn4p": "vtop", "ncn1n": "vss", "ncn1p": "vtop"}
    assert nodes["n1"] == {"nmp4n": "vss", "nmp4p": "vtop", "ncp1n": "vss", "ncp1p": "vtop"}
    assert {"nsrc2", "ndio0", "nvi0", "rvi", "rref"} <= set(bias)
    assert not {"nmp1n", "nswp10", "nmn4p"} & set(bias)


def test_missing_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt tavlok_pump a b\n.ends\n")
    with pytest.raises(BenchError, match="tavlok_ring"):
        noise.ring_groups(path)


def test_each_kick_carries_its_charge():
    times = noise.kick_times(PERIOD)
    assert set(times) == set(noise.KICKED)
    for node, starts in times.items():
        assert starts.size == noise.KICKS
        spread = np.mod(starts / PERIOD, 1.0)
        assert np.ptp(np.diff(np.sort(spread))) < 1e-6
    line = noise.kick_source("kickp1", "p1", times["p1"][:2])
    assert line.startswith("Ikickp1 0 xring.p1 pwl(")
    values = np.array([float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()])
    time, current = values[0::2], values[1::2]
    assert np.trapezoid(current, time) == pytest.approx(2 * noise.KICK_CHARGE, rel=1e-6)


def test_pump_groups():
    assert noise.pump_group("nup07") == "up"
    assert noise.pump_group("ndno") == "dn"
    assert noise.pump_group("nrb") == "replica"
    assert noise.pump_group("nmir12") == "mirror"
    assert noise.pump_group("ndnl") == "switching"


def test_budget_prints_no_jitter_when_a_run_gives_nothing(tmp_path, monkeypatch, capsys):
    class Corner:
        folder = tmp_path
        netlist = noise.ROOT / "blocks" / "tavlok_ring.sp"
        vdd = 0.7

        def preamble(self):
            return ""

    monkeypatch.setattr(noise, "run", lambda *args: None)
    row = {"n": 16, "band": 13, "vctrl": 0.385, "kvco": 6.76e9, "icp": 53.5e-6}
    with pytest.raises((BenchError, MeasureError)):
        noise.budget(Corner(), {}, [row], None)
    assert "jitter" not in capsys.readouterr().out
    with pytest.raises(BenchError, match="N = 16"):
        noise.budget(Corner(), {}, [{**row, "n": 8}], None)


# detector and divider edges

def test_slope_of_a_ramp_and_a_sine():
    time = np.linspace(0, 100e-12, 101)
    ramp = 0.7 * np.clip((time - 30e-12) / 20e-12, 0, 1)
    times, slopes = noise_budget.edge_slopes(time, ramp, 0.35)
    assert times == pytest.approx([40e-12], abs=1e-16)
    assert slopes == pytest.approx([0.7 / 20e-12], rel=1e-9)
    times, slopes = noise_budget.edge_slopes(time, 0.7 - ramp, 0.35, rising=False)
    assert slopes == pytest.approx([-0.7 / 20e-12], rel=1e-9)
    time = np.arange(0, 4 * PERIOD, PERIOD / 400)
    times, slopes = noise_budget.edge_slopes(time, 0.2 * np.sin(2 * np.pi * F0 * time), 0.0, rising=False)
    assert slopes == pytest.approx(np.full(times.size, -0.2 * 2 * np.pi * F0), rel=1e-3)


def test_timing_noise_from_a_known_slope():
    offsets = np.logspace(4, 8, 5)
    freq = np.logspace(3, 10, 36)
    current, slope, swing, fref = 20e-6, 0.35 / 10e-12, 0.35, 250e6
    window = swing / slope
    white = noise_budget.edge_timing(offsets, freq, np.full(36, 1e-22), np.zeros(36), current, slope, swing, fref)
    assert white == pytest.approx(np.full(5, 1e-22 * window / (current ** 2 * fref)), rel=1e-9)
    # the sampled PSD over the band below fref / 2 holds the variance of the charge averaged over the window
    assert white[0] * fref / 2 == pytest.approx(1e-22 * window / (2 * current ** 2), rel=1e-9)
    steeper = noise_budget.edge_timing(offsets, freq, np.full(36, 1e-22), np.zeros(36), current, 2 * slope, swing,
                                       fref)
    assert steeper == pytest.approx(white / 2, rel=1e-9)
    slow = noise_budget.edge_timing(offsets, freq, np.zeros(36), 1e-16 / freq, -current, -slope, swing, fref)
    assert slow == pytest.approx((window / current) ** 2 * 1e-16 / offsets, rel=1e-6)


def test_an_edge_held_away_from_its_switching_point_fails():
    offsets = np.logspace(4, 8, 5)
    freq = np.logspace(3, 10, 36)
    thermal = np.full(36, 1e-22)
    with pytest.raises(MeasureError, match="not held where it switches"):
        noise_budget.edge_timing(offsets, freq, thermal, np.zeros(36), 20e-6, -3.5e10, 0.35, 250e6)
    for current, slope in ((0.0, 3.5e10), (20e-6, 0.0), (float("nan"), 3.5e10)):
        with pytest.raises(MeasureError):
            noise_budget.edge_timing(offsets, freq, thermal, np.zeros(36), current, slope, 0.35, 250e6)
    with pytest.raises(MeasureError):
        noise_budget.edge_timing(offsets, freq, -thermal, np.zeros(36), 20e-6, 3.5e10, 0.35, 250e6)


def test_detector_timing_noise_passes_the_loop_as_output_timing():
    offsets = np.logspace(4, 9, 101)
    psd = np.full(offsets.size, 1e-34)
    found = noise_budget.closed_loop(offsets, LOOP, {}, {}, {}, {"pfd": psd})["pfd"]
    inside = (2 * math.pi * F0) ** 2 * 1e-34 / 2
    assert found[0] == pytest.approx(inside, rel=0.01)
    assert found[-1] < 1e-3 * inside
    transfer = noise_budget.loop_transfers(offsets, **LOOP)
    assert transfer["timing"] + transfer["ring"] == pytest.approx(np.ones(offsets.size))


def test_reference_floor_is_multiplied_by_n_squared_inside_the_loop():
    offsets = np.logspace(4, 9, 101)
    timing = noise_budget.reference_timing(offsets, -150.0, 250e6)
    assert timing == pytest.approx(np.full(offsets.size, 2e-15 / (2 * math.pi * 250e6) ** 2), rel=1e-9)
    found = noise_budget.closed_loop(offsets, LOOP, {}, {}, {}, {"reference": timing})["reference"]
    assert found[0] == pytest.approx(16 ** 2 * 1e-15, rel=0.01)
    for floor in (150.0, float("nan"), None):
        with pytest.raises(MeasureError):
            noise_budget.reference_timing(offsets, floor, 250e6)


# supply

def supply_node(isf, current, count=1, points=16, freq=3):
    grid = np.arange(400) / 400
    phases = np.arange(points) / points
    return (grid, isf(grid), phases, np.tile(current(phases)[:, None], (1, freq)), count)


def test_pushing_from_a_known_sensitivity_and_supply_current():
    flat = supply_node(lambda grid: np.full(grid.size, 2e3), lambda phases: np.full(phases.size, 1e-4), count=4)
    pushing = noise_budget.supply_pushing(F0, {"p1": flat})
    # current into a node that delays the edges slows the ring
    assert pushing == pytest.approx(np.full(3, -F0 * 4 * 2e3 * 1e-4))
    against = supply_node(lambda grid: np.full(grid.size, -500.0), lambda phases: np.full(phases.size, 2e-4))
    both = noise_budget.supply_pushing(F0, {"p1": flat, "vtop": against})
    assert both == pytest.approx(np.full(3, -F0 * (0.8 - 0.1)))
    wave = supply_node(lambda grid: 2e3 * np.sin(2 * np.pi * grid), lambda phases: 1e-4 * np.sin(2 * np.pi * phases),
                       points=64)
    assert noise_budget.supply_pushing(F0, {"p1": wave}) == pytest.approx(np.full(3, -F0 * 2e3 * 1e-4 / 2), rel=0.01)
    quarter = supply_node(lambda grid: 2e3 * np.sin(2 * np.pi * grid), lambda phases: 1e-4 * np.cos(2 * np.pi * phases))
    assert np.abs(noise_budget.supply_pushing(F0, {"p1": quarter})) == pytest.approx(np.zeros(3), abs=1e-3 * F0 * 0.1)


def test_garbled_supply_currents_fail():
    good = supply_node(lambda grid: np.full(grid.size, 2e3), lambda phases: np.full(phases.size, 1e-4))
    short = (*good[:3], good[3][:8], 1)
    with pytest.raises(MeasureError, match="one spectrum a bias point"):
        noise_budget.supply_pushing(F0, {"p1": short})
    other = (*good[:3], good[3][:, :2], 1)
    with pytest.raises(MeasureError, match="another frequency sweep"):
        noise_budget.supply_pushing(F0, {"p1": good, "n1": other})
    bad = (*good[:3], np.where(good[3] > 0, np.nan, 0), 1)
    with pytest.raises(MeasureError, match="not finite"):
        noise_budget.supply_pushing(F0, {"p1": bad})
    with pytest.raises(MeasureError):
        noise_budget.supply_pushing(F0, {})


def test_pushing_agrees_with_the_ring_run_only_in_sign_and_size():
    measured = F0 * math.expm1(-0.0057) / -0.035
    assert noise_budget.pushing_agrees(1.06 * measured, -0.0057, -0.035, F0) == pytest.approx(1.06)
    for pushing in (-measured, 2 * measured, measured / 2):
        with pytest.raises(MeasureError, match="does not agree"):
            noise_budget.pushing_agrees(pushing, -0.0057, -0.035, F0)
    with pytest.raises(MeasureError):
        noise_budget.pushing_agrees(measured, 0.0, -0.035, F0)


def test_spur_from_a_known_pushing_and_tone():
    tones = np.array([1e6, 10e6])
    levels = noise_budget.tone_spur_dbc(5e-3, tones, np.full(2, 670e6), np.ones(2))
    assert levels == pytest.approx(20 * np.log10(670e6 * 5e-3 / tones / 2), abs=1e-9)
    assert levels[1] == pytest.approx(-15.52, abs=0.01)
    doubled = noise_budget.tone_spur_dbc(10e-3, tones, np.full(2, 670e6), np.ones(2))
    assert doubled - levels == pytest.approx(np.full(2, 20 * math.log10(2)))


def test_spur_inside_the_loop_is_cut_by_its_gain():
    tones = np.array([100e3])
    transfer = noise_budget.loop_transfers(tones, **LOOP)["ring"]
    level = noise_budget.tone_spur_dbc(5e-3, tones, np.array([670e6]), transfer)[0]
    gain = abs(loop_gain.open_loop(100e3, **LOOP))
    # 1 - H far inside the loop is 1 / T, where 1 + H would be 2
    assert level == pytest.approx(20 * math.log10(670e6 * 5e-3 / 100e3 / 2 / gain), abs=0.5)


def test_worst_tone_in_both_orders():
    assert noise_budget.worst_tone([1e6, 6e6], [-30.0, -15.0]) == (6e6, -15.0)
    assert noise_budget.worst_tone([6e6, 1e6], [-15.0, -30.0]) == (6e6, -15.0)
    with pytest.raises(MeasureError):
        noise_budget.worst_tone([1e6, 6e6], [-30.0])


def test_white_supply_noise_through_a_known_pushing():
    grid = np.logspace(6, math.log10(125e6), 161)
    psd = noise_budget.white_supply(grid, 1e-3)
    assert psd == pytest.approx(np.full(grid.size, 1e-6 / 124e6))
    freq = np.logspace(4, 9, 11)
    level = noise_budget.supply_phase_noise(grid, freq, np.full(11, 700e6 + 0j), np.ones(grid.size), psd)
    expected = math.sqrt(700e6 ** 2 * 1e-6 / 124e6 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * F0)
    assert noise_budget.integrated_jitter(grid, level, F0) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(MeasureError):
        noise_budget.supply_phase_noise(grid, freq, np.full(11, 700e6), np.ones(grid.size - 1), psd)


# detector, divider and supply runs

def block_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("\n".join((noise.ROOT / "blocks" / f"{name}.sp").read_text()
                              for name in ("tavlok_pfd", "tavlok_buffer", "tavlok_div2", "tavlok_divp")))
    return path


def test_every_stage_is_a_driven_node_of_the_blocks(tmp_path):
    netlist = block_netlist(tmp_path)
    pfd = noise.Held(netlist, noise.pfd_instances(), noise.spicerun.driver("ref", "refin"))
    divider = noise.Held(netlist, noise.divider_instances())
    for held, paths in ((pfd, [*noise.PFD_PATHS.values(), (noise.REFERENCE_DRIVER,)]),
                        (divider, [noise.DIVIDER_PATH])):
        for path in paths:
            for node, _ in path:
                assert node in held.nodes
                assert held.touching(node)
    assert pfd.touching("xpfd.ups") == [("xpfd", "nupt3n"), ("xpfd", "nupt3p"), ("xpfd", "nupt4n"),
                                        ("xpfd", "nupt4p")]
    assert pfd.touching("ref") == [("", "nrefn"), ("", "nrefp")]
    assert {"outn", "xbuffer.b0", "xdivp.f3s"} <= set(divider.nodes)
    assert "vdd" not in divider.nodes and "0" not in divider.nodes
    with pytest.raises(BenchError, match="no transistor"):
        pfd.touching("xpfd.nothing")
    with pytest.raises(BenchError, match="ports"):
        noise.Held(netlist, [("xpfd", "tavlok_pfd", ["ref", "fb"])])


def chain(times, directions, span=20e-12):
    time = np.arange(0, 1e-9, 1e-12)
    waves = {}
    for index, (when, rising) in enumerate(zip(times, directions)):
        ramp = 0.7 * np.clip((time - when) / span + 0.5, 0, 1)
        waves[f"s{index}"] = ramp if rising else 0.7 - ramp
    return time, waves


def test_stage_crossings_walk_back_along_a_chain():
    time, waves = chain([300e-12, 330e-12, 350e-12], [True, False, True])
    path = (("s0", True), ("s1", False), ("s2", True))
    found = noise.stage_crossings(time, waves, path, 350e-12, 0.35)
    assert [when for when, _ in found] == pytest.approx([300e-12, 330e-12, 350e-12], abs=1e-16)
    assert [slope for _, slope in found] == pytest.approx([0.7 / 20e-12, -0.7 / 20e-12, 0.7 / 20e-12])
    with pytest.raises(MeasureError, match="no rising edge of s1"):
        noise.stage_crossings(time, waves, (("s0", True), ("s1", True), ("s2", True)), 350e-12, 0.35)
    time, waves = chain([100e-12, 330e-12, 350e-12], [True, False, True])
    with pytest.raises(MeasureError, match="s0"):
        noise.stage_crossings(time, waves, path, 350e-12, 0.35)


class OneDevice:
    def touching(self, node):
        return [("xpfd", "nupo2n")]


def test_stage_timing_from_known_tables(tmp_path):
    freq = np.logspace(3, 10, 8)
    flicker = 1e-16 / freq
    write_table(tmp_path / "pfd_held_0.txt", freq, [np.sqrt(1e-22 + flicker), np.sqrt(flicker)])
    psd, edges = noise.read_stages(tmp_path, "pfd_held", OneDevice(), ["up"], {"charging_0": 20e-6},
                                   [(1e-9, 3.5e10)], 0.35)
    window = 0.35 / 3.5e10
    expected = (window / 20e-6) ** 2 * (1e-16 / noise_budget.OFFSETS + 1e-22 / (noise.REFERENCE * window))
    assert psd["up"] == pytest.approx(expected, rel=1e-4)
    assert edges["up"][0] == pytest.approx(math.sqrt(1e-22 * window / 2) / 20e-6, rel=1e-4)
    assert edges["up"][1] == pytest.approx(20e-6 / 3.5e10)
    with pytest.raises(MeasureError, match="charging current"):
        noise.read_stages(tmp_path, "pfd_held", OneDevice(), ["up"], {}, [(1e-9, 3.5e10)], 0.35)
    with pytest.raises(MeasureError, match="missing"):
        noise.read_stages(tmp_path, "pfd_held", OneDevice(), ["up", "upb"], {"charging_0": 20e-6, "charging_1": 20e-6},
                          [(1e-9, 3.5e10)] * 2, 0.35)


def write_supply(path, freq, columns):
    path.write_text("\n".join(" ".join(f"{f:.10e} {value.real:.10e} {value.imag:.10e}"
                                       for value, f in zip(row, [freq[index]] * len(row)))
                              for index, row in enumerate(zip(*columns))) + "\n")


def test_supply_tables(tmp_path):
    freq = np.logspace(4, 8, 5)
    currents = [np.full(5, 1e-4 + 2e-6j), np.full(5, -3e-5 + 0j), np.full(5, 2e-3 - 1e-6j)]
    for index in range(2):
        write_supply(tmp_path / f"supply_{index}.txt", freq, currents)
    found, table = noise.read_supply(tmp_path, 2)
    assert found == pytest.approx(freq)
    assert table["p1"] == pytest.approx(np.full((2, 5), 1e-4 + 2e-6j))
    assert table["vtop"] == pytest.approx(np.full((2, 5), 2e-3 - 1e-6j))
    with pytest.raises(BenchError, match="missing"):
        noise.read_supply(tmp_path, 3)
    write_supply(tmp_path / "supply_1.txt", freq * 2, currents)
    with pytest.raises(MeasureError, match="another frequency sweep"):
        noise.read_supply(tmp_path, 2)
    write_supply(tmp_path / "supply_1.txt", freq, currents[:2])
    with pytest.raises(BenchError, match="garbled"):
        noise.read_supply(tmp_path, 2)
    write_supply(tmp_path / "supply_1.txt", freq, [currents[0], currents[1], np.full(5, np.nan + 0j)])
    with pytest.raises(MeasureError, match="garbled"):
        noise.read_supply(tmp_path, 2)


def test_budget_with_a_source_left_out_prints_no_jitter(tmp_path, monkeypatch, capsys):
    offsets = noise_budget.OFFSETS
    sources = {name: np.full(offsets.size, 1e-12) for name in noise.SOURCES}
    noise.check_sources(sources)
    with pytest.raises(BenchError, match="lacks dividers"):
        noise.check_sources({name: level for name, level in sources.items() if name != "dividers"})
    with pytest.raises(BenchError, match="unknown sources supply"):
        noise.check_sources({**sources, "supply": sources["ring"]})

    class Corner:
        folder = tmp_path

    partial = {name: level for name, level in sources.items() if name != "pfd"}
    monkeypatch.setattr(noise, "budget_at", lambda *args: {"sources": partial, "offsets": offsets, "f0": F0})
    with pytest.raises(BenchError, match="lacks pfd"):
        noise.budget(Corner(), {}, [{"n": 16}], None)
    assert "jitter" not in capsys.readouterr().out


def test_pushing_ratio_known_answer_and_sign():
    measured = F0 * math.expm1(-0.0057) / -0.035
    assert noise_budget.pushing_ratio(1.25 * measured, -0.0057, -0.035, F0) == pytest.approx(1.25)
    assert noise_budget.pushing_ratio(-measured, -0.0057, -0.035, F0) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        noise_budget.pushing_ratio(measured, -0.0057, float("nan"), F0)


def test_run_pushing_known_answer():
    # 4.000 GHz and 4.004 GHz at gates 40 mV apart: 1 MHz over 10 mV, 100 MHz/V at f0
    assert noise_budget.run_pushing(4.000e9, 4.004e9, 0.04, F0) == pytest.approx(F0 * 1e-3 / 0.04)
    # the runs swapped give the sign of a switch that slows the ring as its drive rises
    assert noise_budget.run_pushing(4.004e9, 4.000e9, 0.04, F0) < 0
    # a step of half the size doubles the pushing
    assert noise_budget.run_pushing(4.000e9, 4.004e9, 0.02, F0) == pytest.approx(
        2 * noise_budget.run_pushing(4.000e9, 4.004e9, 0.04, F0))
    for bad in ((0.0, 4e9, 0.04), (4e9, float("nan"), 0.04), (4e9, 4e9, -0.04), (4e9, 4e9, "x")):
        with pytest.raises(MeasureError):
            noise_budget.run_pushing(*bad, F0)


def test_budget_prints_the_supply_split_with_and_without_bank_switches(tmp_path, monkeypatch, capsys):
    offsets = noise_budget.OFFSETS
    sources = {name: np.full(offsets.size, 1e-14) for name in noise.SOURCES}
    phases = np.arange(noise.KICKS) / noise.KICKS

    class Corner:
        folder = tmp_path
        vdd = 0.7

    def result(bits, bank):
        supply = {"pushing_dc": 583e6, "held_dc": 583e6 - bank, "bank": bank, "bank_bits": bits,
                  "pushing_at": {1e6: 153e6}, "ratio": 1.0143, "range_step": -0.035, "range_pushing": 706e6,
                  "jitter_per_mv": 0.2e-12, "spur_dbc": -31.2, "spur_hz": 5.6e6, "low": 10.0}
        return {"row": {"band": 13, "vctrl": 0.35}, "period": 250e-12,
                "sensitivities": {"p1": (phases, np.full(phases.size, 1e3))}, "free_ring": sources["ring"],
                "sources": dict(sources), "pump_groups": {"pump_up": sources["pump"]}, "offsets": offsets,
                "f0": F0, "duty": {"up": 0.01, "dn": 0.01}, "vtop_mean": -980.0, "vtop_expected": -970.0,
                "pfd_edges": {"xpfd.ups": (1e-15, 1e-15)}, "divider_edges": {"fb": (1e-15, 1e-15)},
                "driver": sources["pfd"], "supply": supply}

    monkeypatch.setattr(noise, "budget_at", lambda *args: result([1], -63e6))
    noise.budget(Corner(), {}, [{"n": 16}], None)
    out = capsys.readouterr().out
    assert "646.0 MHz/V from the held ring and -63.0 MHz/V from the gate drive of the bank's switches that are on" \
           " (bits 1," in out
    assert "supply_agreement_pct = 1.43" in out
    monkeypatch.setattr(noise, "budget_at", lambda *args: result([], 0.0))
    noise.budget(Corner(), {}, [{"n": 16}], None)
    out = capsys.readouterr().out
    assert "583.0 MHz/V from the held ring and none from the bank, whose switches are off;" in out


def test_budget_takes_a_known_band_and_runs_the_others(tmp_path, monkeypatch):
    """A band whose budget was made ahead is not run again; any other N = 16 band is."""
    offsets = noise_budget.OFFSETS
    partial = {name: np.full(offsets.size, 1e-12) for name in noise.SOURCES if name != "pfd"}
    made = []

    def budget_at(corner, blocks, row, cpu):
        made.append(row["band"])
        return {"sources": partial, "offsets": offsets, "f0": F0}

    class Corner:
        folder = tmp_path

    monkeypatch.setattr(noise, "budget_at", budget_at)
    known = {"sources": partial, "offsets": offsets, "f0": F0}
    with pytest.raises(BenchError, match="lacks pfd"):
        noise.budget(Corner(), {}, [{"n": 16, "band": 13}, {"n": 16, "band": 14}, {"n": 8, "band": 6}], None,
                     {13: known})
    assert made == [14]
