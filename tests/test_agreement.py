import importlib.util
import math

import numpy as np
import pytest

import agreement
import loop_gain
import measure
import run_loop
import spicerun
from spicerun import BenchError

spec = importlib.util.spec_from_file_location("pll", run_loop.ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pll)

TREF = 4e-9
STEP = 100e-12
LOOP = dict(icp=53e-6, r=3e3, c1=20e-12, c2=1e-12, kvco=7.5e9, n=16, tref=TREF)


def write_settle(path, errors, first=3e-9):
    edges = first + TREF * np.arange(len(errors))
    np.savetxt(path, np.column_stack([edges, errors]), delimiter=",", header="ref_edge_s,phase_error_s",
               comments="")


def clock(time, edges, width=2e-9, vdd=0.7, rise=10e-12):
    """Pulses of the given width rising through vdd / 2 at each edge."""
    wave = np.zeros_like(time)
    for edge in edges:
        wave += 0.5 * (np.tanh((time - edge) / rise) - np.tanh((time - edge - width) / rise))
    return vdd * wave


# settling table

def test_settle_table_reads_back(tmp_path):
    errors = np.array([100, 70, 40] + [0] * 30) * 1e-12
    write_settle(tmp_path / "settle_phase.csv", errors)
    edges, found = agreement.read_settle_phase(tmp_path / "settle_phase.csv", TREF)
    assert found == pytest.approx(errors, abs=1e-18)
    assert edges[1] - edges[0] == pytest.approx(TREF)


def test_missing_or_garbled_settle_table_fails(tmp_path):
    path = tmp_path / "settle_phase.csv"
    with pytest.raises(BenchError, match="missing"):
        agreement.read_settle_phase(path, TREF)
    errors = np.full(30, 1e-12)
    write_settle(path, errors)
    good = path.read_text().splitlines()
    garbled = {
        "header": ["edge,error"] + good[1:],
        "word": good[:5] + ["4e-8,abc"] + good[6:],
        "column": good[:5] + ["4e-8"] + good[6:],
        "nan": good[:5] + ["2.3e-8,nan"] + good[6:],
        "short": good[:10],
        "gap": good[:5] + good[6:],
        "empty": [],
    }
    for name, lines in garbled.items():
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(BenchError):
            agreement.read_settle_phase(path, TREF)


# errors from waveforms

def test_step_errors_known_lag_and_lead():
    time = np.arange(0, 30e-9, 1e-12)
    ref_edges = 1.5e-9 + TREF * np.arange(7)
    offsets = np.array([100, 60, -20, -5, 0, 3, 0]) * 1e-12
    ref = clock(time, ref_edges)
    fb = clock(time, ref_edges + offsets)
    errors = agreement.step_errors(time, ref, fb, 0.35, 1.0e-9)
    assert errors == pytest.approx(offsets, abs=0.05e-12)

    # edges before the step are left out, and so is one too close to the end to have its fb edge
    assert agreement.step_errors(time, ref, fb, 0.35, 5e-9) == pytest.approx(offsets[1:], abs=0.05e-12)
    short = time < ref_edges[-1] + 0.5e-9
    assert agreement.step_errors(time[short], ref[short], fb[short], 0.35, 1e-9).size == 6


def test_model_waveform_missing_or_garbled_fails(tmp_path):
    time = np.arange(0, 30e-9, 1e-12)
    ref_edges = 1.5e-9 + TREF * np.arange(7)
    ref, fb = clock(time, ref_edges), clock(time, ref_edges + 50e-12)
    path = tmp_path / "loop_wave.txt"
    np.savetxt(path, np.column_stack([time, ref, time, fb, time, np.full_like(time, 0.35)]))
    assert agreement.model_errors(path, 0.35, 1e-9) == pytest.approx(np.full(7, 50e-12), abs=0.05e-12)
    with pytest.raises(BenchError):
        agreement.model_errors(tmp_path / "absent.txt", 0.35, 1e-9)
    np.savetxt(path, np.column_stack([time, ref, time, fb]))
    with pytest.raises(BenchError):
        agreement.model_errors(path, 0.35, 1e-9)
    path.write_text("0 0.1 0 0.2 0 0.35\nnot a number\n")
    with pytest.raises(BenchError):
        agreement.model_errors(path, 0.35, 1e-9)
    np.savetxt(path, np.column_stack([time, ref, time, np.zeros_like(time), time, ref]))
    with pytest.raises(BenchError):
        agreement.model_errors(path, 0.35, 1e-9)


def test_first_edge_must_carry_the_step():
    agreement.check_first_edge(np.array([99e-12, 70e-12]), STEP, "run")
    for first in (73e-12, -100e-12, 200e-12, 50e-12):
        with pytest.raises(BenchError, match="first compared edge"):
            agreement.check_first_edge(np.array([first, 0.0]), STEP, "run")


# gap

def test_gap_known_answer_and_its_cycle():
    reference = np.array([100, 50, 0, -10]) * 1e-12
    candidate = np.array([100, 60, -5, -10]) * 1e-12
    gap, cycle = agreement.phase_gap(reference, candidate, STEP)
    assert gap == pytest.approx(0.10)
    assert cycle == 1
    # twice the gap reads twice, and a response of the wrong sign reads two steps
    assert agreement.phase_gap(reference, reference + 2 * (candidate - reference), STEP)[0] == pytest.approx(0.20)
    assert agreement.phase_gap(reference, -reference, STEP) == (pytest.approx(2.0), 0)
    assert agreement.phase_gap(reference, candidate, -STEP)[0] == pytest.approx(0.10)


def test_gap_picks_the_worst_in_either_order():
    reference = np.zeros(4)
    early = np.array([0, 10, 5, 0]) * 1e-12
    late = np.array([0, -5, -10, 0]) * 1e-12
    assert agreement.phase_gap(reference, early, STEP) == (pytest.approx(0.10), 1)
    assert agreement.phase_gap(reference, late, STEP) == (pytest.approx(0.10), 2)
    assert agreement.phase_gap(early, reference, STEP) == (pytest.approx(0.10), 1)
    assert agreement.phase_gap(late, reference, STEP) == (pytest.approx(0.10), 2)


def test_gap_compares_the_reference_cycles_alone():
    reference = np.array([100, 50, 0]) * 1e-12
    longer = np.array([100, 52, 0, 90]) * 1e-12
    assert agreement.phase_gap(reference, longer, STEP) == (pytest.approx(0.02), 1)
    with pytest.raises(BenchError):
        agreement.phase_gap(longer, reference, STEP)


def test_gap_of_bad_input_fails():
    good = np.array([100, 50, 0]) * 1e-12
    for reference, candidate, step in ((good, good * np.nan, STEP), (np.array([]), good, STEP), (good, good, 0),
                                       (good, good, float("nan")), (good.reshape(3, 1), good, STEP)):
        with pytest.raises(BenchError):
            agreement.phase_gap(reference, candidate, step)


# the budget's loop

def brute_force(icp, r, c1, c2, kvco, n, tref, cycles, step, charge, substeps=4000):
    dt = tref / substeps
    v_out = v_c1 = excess = 0.0
    errors = []
    for _ in range(cycles):
        error = step - excess * tref
        errors.append(error)
        v_out += (icp * error + charge) / c2
        for _ in range(substeps):
            current = (v_out - v_c1) / r
            v_out -= current / c2 * dt
            v_c1 += current / c1 * dt
            excess += kvco * v_out / n * dt
    return np.array(errors)


def test_step_response_first_cycle_by_hand():
    errors = loop_gain.step_response(**LOOP, cycles=3, step=STEP)
    assert errors[0] == STEP
    total = LOOP["c1"] + LOOP["c2"]
    tau = LOOP["r"] * LOOP["c1"] * LOOP["c2"] / total
    area = LOOP["icp"] * STEP * (TREF / total + LOOP["r"] * (LOOP["c1"] / total) ** 2 * (1 - math.exp(-TREF / tau)))
    assert errors[1] == pytest.approx(STEP - LOOP["kvco"] / LOOP["n"] * area * TREF, rel=1e-9)


def test_step_response_against_a_fine_integration():
    exact = loop_gain.step_response(**LOOP, cycles=30, step=STEP, charge=0.2e-15)
    fine = brute_force(**LOOP, cycles=30, step=STEP, charge=0.2e-15)
    assert np.max(np.abs(exact - fine)) < 0.002 * STEP


def test_net_charge_sets_the_static_error():
    # 0.53 fC a cycle against 53 uA needs the feedback 10 ps early
    errors = loop_gain.step_response(**LOOP, cycles=400, step=0.0, charge=0.53e-15)
    assert errors[-1] == pytest.approx(-10e-12, rel=1e-3)
    errors = loop_gain.continuous_step_response(**LOOP, cycles=400, step=0.0, charge=-0.53e-15)
    assert errors[-1] == pytest.approx(10e-12, rel=1e-3)


def test_start_off_lock_by_hand():
    # 1 mV above lock runs 7.5 MHz fast, 1.875e-3 of a 250 MHz feedback cycle, so with no step the
    # first cycle ends 7.5 ps early
    errors = loop_gain.step_response(**LOOP, cycles=2, step=0.0, start=1e-3)
    assert errors[1] == pytest.approx(-7.5e-12, rel=1e-9)
    lagged = loop_gain.step_response(**LOOP, cycles=2, step=STEP, start=1e-3)
    alone = loop_gain.step_response(**LOOP, cycles=2, step=STEP)
    assert lagged[1] - alone[1] == pytest.approx(-7.5e-12, rel=1e-6)


def test_step_response_mirrors_with_the_step():
    lag = loop_gain.step_response(**LOOP, cycles=50, step=STEP)
    lead = loop_gain.step_response(**LOOP, cycles=50, step=-STEP)
    assert lead == pytest.approx(-lag)
    assert loop_gain.step_overshoot(**LOOP) == pytest.approx(max(0.0, np.max(-lag / STEP)), rel=1e-6)


def test_continuous_loop_meets_the_sampled_one_when_slow():
    # with a reference ten times as fast, the loop is about 250 times slower than it, and the two forms meet
    slow = {**LOOP, "tref": TREF / 10}
    sampled = loop_gain.step_response(**slow, cycles=400, step=STEP)
    continuous = loop_gain.continuous_step_response(**slow, cycles=400, step=STEP)
    assert continuous[0] == STEP
    assert np.max(np.abs(sampled - continuous)) < 0.03 * STEP


def test_step_response_of_bad_figures_fails():
    for name, value in (("icp", 0), ("c2", -1e-12), ("kvco", float("nan"))):
        with pytest.raises(loop_gain.MeasureError):
            loop_gain.step_response(**{**LOOP, name: value}, cycles=10)
    for cycles in (0, 2.5, -3):
        with pytest.raises(loop_gain.MeasureError):
            loop_gain.step_response(**LOOP, cycles=cycles)
    with pytest.raises(loop_gain.MeasureError):
        loop_gain.step_response(**LOOP, cycles=10, charge=float("inf"))
    with pytest.raises(loop_gain.MeasureError):
        loop_gain.continuous_step_response(**LOOP, cycles=5000)


# the behavioural loop

class Corner:
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder


# a law that locks N = 16 at 0.32 V, a point of the bench's 0.1 mV grid
ON_GRID = math.log(4e9) + 1.4 * 0.03 + 1.5 * 0.03 ** 2


def blocks_for(offset=0.1e-15, up=54e-6, down=52e-6, ln_f0=math.log(4.2e9)):
    return {
        "ring": {"laws": {14: (ln_f0, 1.4, -1.5)}},
        "pump": {"volts": np.array([0.25, 0.45]), "up": np.array([up, up]), "down": np.array([down, down])},
        "filter": {"r": 4e3, "c1": 20e-12, "c2": 1e-12},
        "ripple": [{"vctrl": vctrl, "reset": 50e-12, "charge": offset + (up - down) * 50e-12}
                   for vctrl in (0.27, 0.35, 0.43)],
    }


def test_behavioural_loop_with_offset_and_mismatch(tmp_path):
    run_loop.compiled_model()
    blocks = blocks_for(offset=0.5e-15)
    vctrl, kvco, icp = pll.lock_point(blocks, 14, 16)
    charge = 0.5e-15 + 2e-6 * 50e-12
    overrides = {"f0": 4.2e9, "kv": 1.4, "kv2": -1.5, "icp": icp, "mismatch": 2e-6 / icp, "offset_charge": 0.5e-15,
                 "reset_delay": 49e-12, "phase_step": -STEP, "jump_cycles": 0, "settle_time": "0.5u"}
    found, wave = pll.step_run(Corner(tmp_path), "offset", overrides, pll.Cpu())
    time, (ref, _, out) = spicerun.read_table(wave, 3)
    # the deck solves the quadratic law for its lock voltage, and the bench's 0.1 mV grid is near it
    offset = out[0] - 0.35
    assert 1.4 * offset - 1.5 * offset ** 2 == pytest.approx(math.log(4e9 / 4.2e9), abs=1e-9)
    assert out[0] == pytest.approx(vctrl, abs=0.05e-3)
    errors = agreement.model_errors(wave, found["vdd"] / 2, found["tjump"])
    assert errors[0] == pytest.approx(STEP, abs=1e-12)
    # the both-on overlap of the model's pump is about 2 ps short of its reset width
    assert errors[-1] == pytest.approx(-charge / icp, rel=0.05)

    # every reference edge lands on its own period, with no step of jitter at the sampler
    edges = measure.crossings(time, ref, found["vdd"] / 2)
    drift = np.diff(edges[1:]) - TREF
    assert np.max(np.abs(drift)) < 0.5e-12

    budget = loop_gain.step_response(icp=icp, r=4e3, c1=20e-12, c2=1e-12, kvco=kvco, n=16, tref=TREF,
                                     cycles=errors.size, step=STEP, charge=charge)
    assert agreement.phase_gap(errors, budget, STEP)[0] < 0.02


def test_behavioural_loop_starts_where_asked(tmp_path):
    found, wave = pll.step_run(Corner(tmp_path), "start", {"vstart": 0.33, "settle_time": "20n"}, pll.Cpu())
    _, (_, _, out) = spicerun.read_table(wave, 3)
    assert out[0] == pytest.approx(0.33, abs=1e-9)


def test_step_agreement_against_a_known_settling_run(tmp_path):
    corner = Corner(tmp_path)
    blocks = blocks_for(ln_f0=ON_GRID)
    vctrl, kvco, icp = pll.lock_point(blocks, 14, 16)
    assert vctrl == pytest.approx(0.32, abs=1e-12)
    charge = 0.1e-15 + 2e-6 * 50e-12
    budget = loop_gain.step_response(icp=icp, r=4e3, c1=20e-12, c2=1e-12, kvco=kvco, n=16, tref=TREF, cycles=40,
                                     step=STEP, charge=charge)
    write_settle(tmp_path / "settle_phase.csv", budget)
    gaps = pll.step_agreement(corner, blocks, 14, pll.Cpu())
    assert gaps["budget_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert gaps["model_error_pct"] < 2

    # the same run twice as slow to correct reads as a gap
    write_settle(tmp_path / "settle_phase.csv", STEP - (STEP - budget) / 2)
    assert pll.step_agreement(corner, blocks, 14, pll.Cpu())["budget_error_pct"] > 10


def test_step_agreement_without_a_settling_table_fails(tmp_path):
    with pytest.raises(BenchError, match="missing settling table"):
        pll.step_agreement(Corner(tmp_path), blocks_for(), 14, pll.Cpu())
    (tmp_path / "settle_phase.csv").write_text("ref_edge_s,phase_error_s\n3e-9,1e-10\n")
    with pytest.raises(BenchError, match="garbled"):
        pll.step_agreement(Corner(tmp_path), blocks_for(), 14, pll.Cpu())
    write_settle(tmp_path / "settle_phase.csv", np.full(30, 60e-12))
    with pytest.raises(BenchError, match="first compared edge"):
        pll.step_agreement(Corner(tmp_path), blocks_for(), 14, pll.Cpu())
