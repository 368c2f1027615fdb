import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import ring  # noqa: E402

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



def test_supply_shift_sign_and_scale():
    assert ring.supply_shift_pct(0.95e9, 1.05e9, 1e9) == pytest.approx(10.0)
    assert ring.supply_shift_pct(1.05e9, 0.95e9, 1e9) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        ring.supply_shift_pct(0.0, 1e9, 1e9)


def test_nearest_point():
    freq = exponential_bands()
    band, point = ring.nearest(freq, freq[9, 3] * 1.001)
    assert (band, point) == (9, 3)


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


def write_run(folder, name, time, clock, current):
    data = np.column_stack([time, clock, time, current])
    np.savetxt(folder / f"{name}.txt", data)


def test_read_run_frequency_and_power(tmp_path):
    time = np.linspace(0, 5e-9, 5001)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * 2e9 * time)
    current = np.full_like(time, -1e-3)
    write_run(tmp_path, "run", time, clock, current)
    frequency, power = ring.read_run(tmp_path, "run", 0.7)
    assert frequency == pytest.approx(2e9, rel=1e-3)
    assert power == pytest.approx(0.7e-3, rel=1e-6)


def test_read_run_fails_on_a_stopped_clock(tmp_path):
    time = np.linspace(0, 5e-9, 501)
    write_run(tmp_path, "stuck", time, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        ring.read_run(tmp_path, "stuck", 0.7)
    assert not ring.oscillates(tmp_path, "stuck", 0.7)


def test_oscillates_needs_late_edges(tmp_path):
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where(time < 1e-9, 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * time), 0.0)
    write_run(tmp_path, "dies", time, clock, np.zeros_like(time))
    assert not ring.oscillates(tmp_path, "dies", 0.7)
    write_run(tmp_path, "runs", time, 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * time), np.zeros_like(time))
    assert ring.oscillates(tmp_path, "runs", 0.7)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ring.spicerun.BenchError):
        ring.read_run(tmp_path, "absent", 0.7)
    (tmp_path / "garbled.txt").write_text("1 2 3\nfour five six\n")
    with pytest.raises(ring.spicerun.BenchError):
        ring.read_run(tmp_path, "garbled", 0.7)
