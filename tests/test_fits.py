import math

import numpy as np
import pytest

import fits
from measure import MeasureError


def impedance(freq, r, c1, c2):
    s = 2j * np.pi * np.asarray(freq)
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


FREQ = np.logspace(5, 9, 81)


def test_filter_values_from_a_known_impedance():
    found = fits.filter_values(FREQ, impedance(FREQ, 4e3, 20e-12, 1e-12))
    assert found["r"] == pytest.approx(4e3, rel=1e-6)
    assert found["c1"] == pytest.approx(20e-12, rel=1e-6)
    assert found["c2"] == pytest.approx(1e-12, rel=1e-6)


def test_filter_values_tell_c1_from_c2_in_either_order():
    found = fits.filter_values(FREQ, impedance(FREQ, 4e3, 20e-12, 20e-12))
    assert found["c1"] == pytest.approx(20e-12, rel=1e-6)
    assert found["c2"] == pytest.approx(20e-12, rel=1e-6)
    found = fits.filter_values(FREQ, impedance(FREQ, 2e3, 1e-12, 20e-12))
    assert found["c1"] == pytest.approx(1e-12, rel=1e-6)
    assert found["c2"] == pytest.approx(20e-12, rel=1e-6)


def test_filter_values_of_garbled_impedance_fail():
    z = impedance(FREQ, 4e3, 20e-12, 1e-12)
    with pytest.raises(MeasureError):
        fits.filter_values(FREQ[:3], z[:3])
    with pytest.raises(MeasureError):
        fits.filter_values(FREQ, z[:-1])
    broken = z.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        fits.filter_values(FREQ, broken)
    # a plain resistor is no R-C1-C2 filter
    with pytest.raises(MeasureError):
        fits.filter_values(FREQ, np.full(FREQ.size, 1e3 + 0j))


def test_hold_resistance_splits_the_current():
    # 500 ohm at out, 700 ohm at c1, R = 4 kohm: 2 uA splits 4700 : 500
    current, r = 2e-6, 4e3
    direct = current * 4700 / 5200
    through = current - direct
    v_pre = 0.35
    v_out = v_pre + direct * 500
    v_c1 = v_pre + through * 700
    out, c1 = fits.hold_resistance(current, v_out, v_c1, v_pre, r)
    assert out == pytest.approx(500)
    assert c1 == pytest.approx(700)
    with pytest.raises(MeasureError):
        fits.hold_resistance(current, v_pre - 1e-3, v_c1, v_pre, r)
    with pytest.raises(MeasureError):
        fits.hold_resistance(0, v_out, v_c1, v_pre, r)
    with pytest.raises(MeasureError):
        fits.hold_resistance(current, float("nan"), v_c1, v_pre, r)


def test_tuning_law_and_lock_voltage():
    points = [0.27, 0.35, 0.43]
    law = (math.log(3e9), 1.4, -2.0)
    freq = [math.exp(law[0] + law[1] * (v - 0.35) + law[2] * (v - 0.35) ** 2) for v in points]
    found = fits.tuning_law(points, freq)
    assert found == pytest.approx(law)
    target = math.exp(law[0] + law[1] * 0.05 + law[2] * 0.05 ** 2)
    assert fits.lock_voltage(*found, target) == pytest.approx(0.40, abs=2e-4)
    with pytest.raises(MeasureError):
        fits.lock_voltage(*found, 10e9)
    with pytest.raises(MeasureError):
        fits.tuning_law(points[:2], freq[:2])
    with pytest.raises(MeasureError):
        fits.tuning_law(points, [freq[0], -1.0, freq[2]])


def test_spread_over_bands_and_bracketing():
    spread = fits.spread_over_bands({4: 1.0, 8: 2.0})
    assert spread[0] == 1.0 and spread[6] == pytest.approx(1.5) and spread[15] == 2.0
    with pytest.raises(MeasureError):
        fits.spread_over_bands({})
    with pytest.raises(MeasureError):
        fits.spread_over_bands({16: 1.0})
    freq = np.array([1.0, 2.0, 3.0, 4.0]) * 1e9
    assert fits.bracketing_bands(freq, 2.5e9) == (1, 2)
    assert fits.bracketing_bands(freq, 0.5e9) == (0, 1)
    assert fits.bracketing_bands(freq, 5e9) == (2, 3)
    with pytest.raises(MeasureError):
        fits.bracketing_bands(freq[::-1], 2.5e9)
