import importlib.util
import math

import numpy as np
import pytest

import spicerun
from measure import MeasureError
from run_loop import ROOT

spec = importlib.util.spec_from_file_location("pll", ROOT / "benches" / "pll.py")
pll = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pll)


def test_other_end_of_a_range():
    assert pll.other_end(25, pll.TEMPERATURE_ENDS) == 100
    assert pll.other_end(100, pll.TEMPERATURE_ENDS) == 0
    assert pll.other_end(0, pll.TEMPERATURE_ENDS) == 100
    assert pll.other_end(0.665, pll.SUPPLY_ENDS) == 0.735
    assert pll.other_end(0.735, pll.SUPPLY_ENDS) == 0.665
    assert pll.other_end(0.70, pll.SUPPLY_ENDS) == 0.665


def test_pulse_width_of_a_known_pulse():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.where((time > 0.3e-9) & (time < 0.35e-9), 0.7, 0.0)
    assert pll.pulse_width(time, wave, 0.7, 0.1e-9) == pytest.approx(50e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        pll.pulse_width(time, wave, 0.7, 0.5e-9)
    with pytest.raises(MeasureError):
        pll.pulse_width(time, np.where(time > 0.3e-9, 0.7, 0.0), 0.7, 0.1e-9)


def test_read_complex_needs_three_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("\n".join(f"{f} {f * 2} {-f}" for f in (1, 2, 3, 4)) + "\n")
    freq, value = pll.read_complex(path)
    assert value[1] == 4 - 2j
    path.write_text("1 2\n3 4\n5 6\n7 8\n")
    with pytest.raises(spicerun.BenchError):
        pll.read_complex(path)
    with pytest.raises(spicerun.BenchError):
        pll.read_complex(tmp_path / "absent.txt")


def test_lock_point_needs_a_measured_band():
    blocks = {"ring": {"laws": {13: (math.log(4.2e9), 1.5, -2.0)}},
              "pump": {"volts": np.array([0.25, 0.45]), "up": np.array([50e-6, 52e-6]),
                       "down": np.array([51e-6, 53e-6])}}
    vctrl, kvco, icp = pll.lock_point(blocks, 13, 16)
    assert vctrl < 0.35
    assert kvco == pytest.approx((1.5 - 4.0 * (vctrl - 0.35)) * 4e9)
    assert icp == pytest.approx(50.5e-6 + 2e-6 * (vctrl - 0.25) / 0.2)
    with pytest.raises(spicerun.BenchError):
        pll.lock_point(blocks, 12, 16)


def test_fit_lines_carry_the_extra_charge_beyond_mismatch():
    blocks = {
        "ring": {"ln_f0": [21.0] * 16, "kv": [1.4] * 16, "kv2": [0.0] * 16},
        "pump": {"volts": np.array([0.25, 0.45]), "up": np.array([51e-6, 51e-6]),
                 "down": np.array([50e-6, 50e-6])},
        "filter": {"r": 4e3, "c1": 20e-12, "c2": 1e-12, "r_hold_out": 500, "r_hold_c1": 500,
                   "taps": [0.27, 0.35, 0.43]},
        "ripple": [{"vctrl": 0.35, "reset": 50e-12, "charge": 0.1e-15}],
    }
    text = pll.fit_lines(blocks, [0.0] * 16, 0)
    # 1 uA of mismatch over 50 ps is 0.05 fC, so 0.05 fC is left for the overlap current
    assert "offset_charge(x) = pwl(x, 0.35, 5e-17)" in text
    assert "reset_width=5e-11" in text


def test_logic_and_driver_compile(tmp_path):
    pll.compile_logic(tmp_path, 0)
    assert (tmp_path / "ctrl.vvp").is_file()


def test_run_length_covers_every_step():
    still = pll.run_length(0)
    moved = pll.run_length(1)
    steps = 2 * pll.STEPS * pll.SPACING
    assert still > (pll.CAL_ALLOW + pll.LOCK_WAIT + steps) * pll.TREF
    assert moved > (pll.CAL_ALLOW + pll.LOCK_WAIT + 2 * pll.SETTLE + steps) * pll.TREF
    assert still < 100e-6 and moved < 100e-6


def test_stored_bands_read_p_and_band_after_each_request():
    times = np.array([0.0, 1e-6])
    trace = {"p2": (times, np.array([0.0, 1.0])), "p1": (times, np.array([0.0, 0.0])),
             "p0": (times, np.array([1.0, 0.0])), "band3": (times, np.array([0.0, 1.0])),
             "band2": (times, np.array([1.0, 1.0])), "band1": (times, np.array([0.0, 0.0])),
             "band0": (times, np.array([1.0, 1.0]))}
    found = pll.stored_bands(trace, [(0.5e-6, 0.1e-6, 0.2e-6), (1.5e-6, 0.1e-6, 0.2e-6)])
    assert found == {1: {5}, 4: {13}}
    trace["p0"] = (times, np.array([1.0, np.nan]))
    with pytest.raises(MeasureError, match="p0 is unknown"):
        pll.stored_bands(trace, [(1.5e-6, 0.1e-6, 0.2e-6)])
    trace["p0"] = (times, np.array([1.0, 1.0]))
    with pytest.raises(spicerun.BenchError):
        pll.stored_bands(trace, [(1.5e-6, 0.1e-6, 0.2e-6)])


def test_reach_figures_at_both_taps():
    blocks = {"ring": {"laws": {13: (math.log(4.2e9), 1.5, 0.0)}},
              "pump": {"volts": np.array([0.25, 0.45]), "up": np.array([50e-6, 50e-6]),
                       "down": np.array([50e-6, 50e-6])},
              "filter": {"r": 4e3, "c1": 20e-12, "c2": 1e-12}}
    low, high = pll.reach_figures(blocks, [{"n": 16, "band": 13}])
    # kvco follows the band's frequency, which is higher at 0.43 V
    assert high[0] > low[0]
    assert high[0] / low[0] == pytest.approx(math.exp(1.5 * 0.16), rel=0.05)


def test_settle_point_takes_the_band_nearest_each_target():
    middle = np.array([1.80e9, 1.95e9, 2.10e9, 3.70e9, 4.15e9, 4.60e9])
    laws = {band: (math.log(value), 1.8, -1.5) for band, value in enumerate(middle)}
    blocks = {"ring": {"middle": middle, "laws": laws},
              "pump": {"volts": np.array([0.25, 0.45]), "up": np.array([50e-6, 50e-6]),
                       "down": np.array([50e-6, 50e-6])}}
    band, f0, kv, kv2, vctrl = pll.settle_point(blocks, 8)
    assert band == 1
    assert f0 == pytest.approx(1.95e9)
    assert (kv, kv2) == (1.8, -1.5)
    assert vctrl > 0.35
    assert math.log(1.95e9) + 1.8 * (vctrl - 0.35) - 1.5 * (vctrl - 0.35) ** 2 == pytest.approx(
        math.log(2e9), abs=1e-3)
    band, _, _, _, vctrl = pll.settle_point(blocks, 16)
    assert band == 4
    assert vctrl < 0.35
    blocks["ring"]["middle"] = middle[::-1].copy()
    blocks["ring"]["laws"] = {band: laws[len(middle) - 1 - band] for band in laws}
    assert pll.settle_point(blocks, 8)[0] == 4
    del blocks["ring"]["laws"][4]
    with pytest.raises(spicerun.BenchError):
        pll.settle_point(blocks, 8)


def wake_trace(lock_at=1.2e-6, opened_at=1.204e-6, code=0.0):
    """One sleep from 0.3 to 0.4 us, clk_en low from 0.31 us, lock at lock_at and clk_en back at opened_at."""
    def signal(*changes):
        return (np.array([time for time, _ in changes]), np.array([value for _, value in changes]))

    return {"sleep": signal((0.0, 0.0), (0.3e-6, 1.0), (0.4e-6, 0.0)),
            "clk_en": signal((0.0, 1.0), (0.31e-6, 0.0), (opened_at, 1.0)),
            "lock": signal((0.0, 1.0), (0.32e-6, 0.0), (lock_at, 1.0)),
            "asleep": signal((0.0, 0.0), (0.32e-6, 1.0), (0.41e-6, 0.0)),
            "p2": signal((0.0, 0.0)), "p1": signal((0.0, 0.0)), "p0": signal((0.0, code))}


def test_wake_table_reads_lock_n_and_gate():
    (row,) = pll.wake_table(wake_trace(), 3e-6)
    assert row["lock"] == pytest.approx(0.8e-6)
    assert row["n"] == 8 and row["gate"] and row["mode"] == "running"
    assert pll.wake_errors([row]) == 0
    (row,) = pll.wake_table(wake_trace(code=1.0), 3e-6)
    assert row["n"] == 10 and pll.wake_errors([row]) == 1
    (row,) = pll.wake_table(wake_trace(opened_at=0.7e-6), 3e-6)
    assert not row["gate"] and pll.wake_errors([row]) == 1
    (row,) = pll.wake_table(wake_trace(lock_at=4e-6, opened_at=4.004e-6), 3e-6)
    assert np.isnan(row["lock"]) and row["n"] is None and pll.wake_errors([row]) == 1


def test_wake_csv_has_a_row_each_reference_cycle(tmp_path):
    trace = wake_trace()
    (row,) = pll.wake_table(trace, 3e-6)
    time = np.linspace(0, 2e-6, 20001)
    freq = np.where((time > 0.32e-6) & (time < 0.41e-6), 0.0, 2e9)
    analog = {"time": time, "freq": freq, "vctrl": np.full(time.size, 0.35)}
    path = tmp_path / "build" / "sleep_wake.csv"
    pll.write_wake(path, trace, analog, row)
    lines = path.read_text().splitlines()
    assert lines[0] == "time_s,f_hz,vctrl_v,clk_en,asleep,lock"
    cycles = (row["wake"] + row["lock"] - row["sleep"]) / pll.TREF + 2 * pll.WAKE_LEAD
    assert len(lines) - 1 == pytest.approx(cycles, abs=1)
    values = [line.split(",") for line in lines[1:]]
    assert any(float(value[1]) == 0.0 and value[4] == "1" for value in values)
    assert float(values[0][1]) == pytest.approx(2e9, rel=1e-3)


def test_an_unfinished_moved_run_prints_unmet_figures(capsys):
    """A moved run whose calibration ran past its allowance prints every time as the run's length and
    every wake as an error, and leaves the tap error unprinted."""
    trace = {"lock_lost": (np.array([0.0, 1e-6]), np.array([0.0, 1.0]))}
    pll.unfinished(trace, 95.35, 0)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for name in ("wake_lock_drift_us", "supply_relock_us", "supply_relock_tracked_us", "drift_relock_us",
                 "drift_relock_tracked_us"):
        assert float(figures[name]) == pytest.approx(95.35)
    assert int(figures["wake_errors"]) == pll.WAKES
    assert int(figures["moved_lock_lost_events"]) == 1
    assert "tap_error" not in figures
