import math

import numpy as np
import pytest

import loop_gain
from measure import MeasureError

LOOP = dict(icp=50e-6, r=4e3, c1=20e-12, c2=1e-12, kvco=1.4 * 4e9, n=16, tref=4e-9)


def hand_crossover(icp, r, c1, kvco, n):
    """|T| = 1 for C2 -> 0 and no delay: w^4 = a (1 + b w^2), a = (Icp Kvco / (N C1))^2, b = (R C1)^2."""
    a = (icp * kvco / (n * c1)) ** 2
    b = (r * c1) ** 2
    omega = math.sqrt((a * b + math.sqrt(a * a * b * b + 4 * a)) / 2)
    return omega / (2 * math.pi), math.degrees(math.atan(omega * r * c1))


def test_margins_match_the_hand_computed_two_pole_loop():
    loop = {**LOOP, "c2": 1e-18, "tref": 1e-15}
    crossover, margin = loop_gain.margins(**loop)
    expected, expected_margin = hand_crossover(loop["icp"], loop["r"], loop["c1"], loop["kvco"], loop["n"])
    assert crossover == pytest.approx(expected, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)


def test_sampling_lag_takes_its_share_of_the_margin():
    loop = {**LOOP, "c2": 1e-18}
    crossover, margin = loop_gain.margins(**loop)
    _, lagless = loop_gain.margins(**{**loop, "tref": 1e-15})
    assert lagless - margin == pytest.approx(math.degrees(2 * math.pi * crossover * loop["tref"] / 2), abs=0.01)


def test_planned_loop_gives_the_planned_figures():
    crossover, margin = loop_gain.margins(**LOOP)
    assert crossover == pytest.approx(10.5e6, rel=0.02)
    assert margin == pytest.approx(57.6, abs=0.3)


def test_gain_doubles_bandwidth_roughly_and_c2_equal_to_c1_loses_margin():
    low, _ = loop_gain.margins(**LOOP)
    high, _ = loop_gain.margins(**{**LOOP, "icp": 100e-6})
    assert 1.6 < high / low < 2.2
    _, margin = loop_gain.margins(**{**LOOP, "c2": LOOP["c1"]})
    assert margin < 20


def test_open_loop_is_written_once():
    value = loop_gain.open_loop(1e6, **LOOP)
    s = 2j * math.pi * 1e6
    z = (1 + s * 4e3 * 20e-12) / (s * 21e-12 * (1 + s * 4e3 * 20e-12 * 1e-12 / 21e-12))
    assert value == pytest.approx(50e-6 * z * 5.6e9 / (16 * s) * np.exp(-s * 2e-9))


def test_bad_loop_figures_fail():
    for name, value in (("icp", 0), ("r", -4e3), ("kvco", float("nan")), ("n", None)):
        with pytest.raises(MeasureError):
            loop_gain.margins(**{**LOOP, name: value})


def test_step_overshoot_follows_the_margin():
    wide = loop_gain.step_overshoot(**LOOP)
    assert 0.05 < wide < 0.4
    narrow = loop_gain.step_overshoot(**{**LOOP, "c2": 4e-12})
    assert narrow > wide
    assert loop_gain.step_overshoot(**{**LOOP, "c2": 20e-12}) > 0.5
    # a crossover past the reference rate cannot settle in a sampled loop
    with pytest.raises(MeasureError):
        loop_gain.step_overshoot(**{**LOOP, "icp": 20e-3})
    with pytest.raises(MeasureError):
        loop_gain.step_overshoot(**{**LOOP, "c1": 0})


def test_ripple_amplitude_of_a_known_sine_with_drift():
    period = 4e-9
    time = np.linspace(0, 6 * period, 6001)
    value = 0.35 + 1e-4 * time / period + 2e-4 * np.sin(2 * np.pi * time / period + 0.3) \
        + 5e-5 * np.sin(4 * np.pi * time / period)
    assert loop_gain.ripple_amplitude(time, value, period, 4) == pytest.approx(2e-4, rel=0.01)


def test_ripple_of_garbled_or_short_waveforms_fails():
    time = np.linspace(0, 8e-9, 100)
    with pytest.raises(MeasureError):
        loop_gain.ripple_amplitude(time, np.full(100, np.nan), 4e-9, 1)
    with pytest.raises(MeasureError):
        loop_gain.ripple_amplitude(time, np.zeros(100), 4e-9, 4)
    with pytest.raises(MeasureError):
        loop_gain.ripple_amplitude(time[::-1], np.zeros(100), 4e-9, 1)


def test_spur_of_a_known_ripple():
    # beta = 6 GHz/V * 0.5 mV / 250 MHz = 0.012, sideband beta / 2
    assert loop_gain.spur_dbc(0.5e-3, 6e9, 250e6) == pytest.approx(20 * math.log10(0.006), abs=1e-9)
    assert loop_gain.spur_dbc(1e-3, 6e9, 250e6) - loop_gain.spur_dbc(0.5e-3, 6e9, 250e6) == \
        pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(MeasureError):
        loop_gain.spur_dbc(0, 6e9, 250e6)
    with pytest.raises(MeasureError):
        loop_gain.spur_dbc(1e-3, -6e9, 250e6)


def test_sampled_loop_has_the_cycle_by_cycle_step_response():
    # the error's first difference is the step through 1 / (1 + Ts), read back on the unit circle
    loop = dict(icp=53.5e-6, r=3e3, c1=20e-12, c2=1e-12, kvco=6.76e9, n=16, tref=4e-9)
    points = 2048
    freq = np.arange(1, points) / (points * loop["tref"])
    closed = np.concatenate([[0], 1 / (1 + loop_gain.sampled_loop(freq, **loop))])
    errors = np.cumsum(np.fft.ifft(closed).real) * 100e-12
    expected = loop_gain.step_response(**loop, cycles=60)
    assert np.max(np.abs(errors[:60] - expected)) < 1e-15
    assert expected[1] == pytest.approx(79.742e-12, abs=0.01e-12)


def test_sampled_loop_against_the_lag_free_loop():
    loop = dict(icp=53.5e-6, r=3e3, c1=20e-12, c2=1e-12, kvco=6.76e9, n=16, tref=4e-9)
    low = loop_gain.sampled_loop(1e5, **loop)
    plain = loop_gain.open_loop(1e5, **loop) * np.exp(1j * np.pi * 1e5 * loop["tref"])
    assert abs(low / plain - 1) < 0.01
    # far below the reference the images are real, so the sampled loop keeps more phase than the lag gives
    assert np.angle(loop_gain.sampled_loop(1e7, **loop)) > np.angle(loop_gain.open_loop(1e7, **loop))
    with pytest.raises(MeasureError):
        loop_gain.sampled_loop(250e6, **loop)
