import numpy as np
import pytest

import measure


def square(frequency, duration, delay=0.0, points=20000):
    time = np.linspace(0, duration, points)
    value = 0.35 + 0.35 * np.tanh(20 * np.sin(2 * np.pi * frequency * (time - delay)))
    return time, value


def test_frequency_known():
    time, value = square(4e9, 5e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-3)


def test_frequency_half_rate_is_not_full_rate():
    time, value = square(2e9, 5e-9)
    assert measure.frequency(time, value, 0.35) == pytest.approx(2e9, rel=1e-3)


def test_rising_and_falling_edges_differ():
    time, value = square(1e9, 4e-9)
    rising = measure.crossings(time, value, 0.35, rising=True)
    falling = measure.crossings(time, value, 0.35, rising=False)
    assert rising[1] == pytest.approx(1e-9, abs=2e-12)
    assert falling[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_edge_offsets_sign():
    reference = np.array([4e-9, 8e-9, 12e-9])
    assert np.allclose(measure.edge_offsets(reference, reference + 30e-12), 30e-12)
    assert np.allclose(measure.edge_offsets(reference, reference - 30e-12), -30e-12)


def test_mean_power_sign_and_scale():
    time = np.linspace(0, 1e-9, 101)
    current = -np.full_like(time, 1e-3)
    assert measure.mean_power(time, current, 0.7) == pytest.approx(0.7e-3)


def test_mismatch_either_order():
    up = np.array([50e-6, 50e-6, 50e-6])
    down = np.array([50e-6, 55e-6, 50e-6])
    assert measure.mismatch_pct(up, down) == pytest.approx(9.52, abs=0.01)
    assert measure.mismatch_pct(down, up) == pytest.approx(9.52, abs=0.01)
    assert measure.mismatch_pct(down[::-1], up[::-1]) == pytest.approx(9.52, abs=0.01)


@pytest.mark.parametrize("bad", [np.array([1.0, np.nan, 2.0]), np.array([])])
def test_bad_waveforms_fail(bad):
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.arange(bad.size, dtype=float), bad, 0.5)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.35)


def test_mismatch_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.mismatch_pct([0.0], [0.0])
