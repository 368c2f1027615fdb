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
