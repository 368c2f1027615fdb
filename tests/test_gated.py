import argparse

import numpy as np
import pytest

import gated
import measure

VDD = 0.7
OLD = 500e-12
NEW = 250e-12


def square(edges, stop, step=1e-12, high=VDD):
    """A clock that crosses mid-rail at each (rise, fall) pair, with 10 ps edges."""
    time = np.arange(0.0, stop, step)
    wave = np.zeros_like(time)
    for rise, fall in edges:
        up = np.clip((time - rise) / 10e-12 + 0.5, 0, 1)
        down = np.clip((fall - time) / 10e-12 + 0.5, 0, 1)
        wave = np.maximum(wave, up * down)
    return time, high * wave


def train(start, count, period, share=0.5):
    return [(start + index * period, start + (index + share) * period) for index in range(count)]


def marks(**changes):
    found = {"first_lock": 1e-9, "request": 5e-9, "close": 6e-9, "change": 13e-9, "lock": 20e-9, "end": 24e-9}
    found.update(changes)
    return found


def clean():
    """Old clock from the first lock to the gate's closing, new clock from shortly after lock."""
    return train(1.55e-9, 9, OLD) + train(20.6e-9, 12, NEW)


def figures(edges, **changes):
    time, wave = square(edges, 24e-9)
    return gated.gated_figures(gated.pulses(time, wave, VDD / 2), marks(**changes), [OLD, NEW])


def test_pulses_pairs_rise_and_fall():
    time, wave = square([(1e-9, 1.25e-9), (2e-9, 2.25e-9)], 3e-9)
    found = gated.pulses(time, wave, VDD / 2)
    assert found.shape == (2, 2)
    assert np.allclose(found[:, 1] - found[:, 0], 250e-12, atol=2e-12)


def test_pulse_at_end_has_no_fall():
    time, wave = square([(1e-9, 5e-9)], 2e-9)
    found = gated.pulses(time, wave, VDD / 2)
    assert found.shape == (1, 2) and np.isnan(found[0, 1])


def test_clean_step():
    result = figures(clean())
    assert result["gated_pulses"] == 0
    assert result["gated_short_pulses"] == 0
    assert result["pulses_after_request"] == 2
    assert result["gate_closed"] == 1
    assert result["pulses_after_lock"] >= gated.CYCLES_AFTER


def test_pulse_while_gated_is_counted():
    result = figures(clean() + [(15e-9, 15.125e-9)])
    assert result["gated_pulses"] == 1


def test_late_gate_counts_pulses_after_the_change():
    # the old clock runs past the change, so its pulses from there on are the step's
    edges = train(1.55e-9, 25, OLD) + train(20.6e-9, 12, NEW)
    result = figures(edges, close=14e-9)
    assert result["gate_closed"] == 0
    assert result["gated_pulses"] == 2
    assert result["pulses_after_request"] == 16


def test_gate_never_closed():
    edges = train(1.55e-9, 45, OLD)
    result = figures(edges, close=np.nan)
    assert result["gated_pulses"] == 14


def test_short_pulse_after_lock():
    edges = clean()
    edges[-3] = (edges[-3][0], edges[-3][0] + 0.4 * NEW)
    assert figures(edges)["gated_short_pulses"] == 1


def test_short_pulse_after_first_lock_uses_old_period():
    # 0.2 ns is over 45 % of the new period but under 45 % of the old one
    edges = clean()
    edges[0] = (edges[0][0], edges[0][0] + 0.2e-9)
    assert figures(edges)["gated_short_pulses"] == 1


def test_short_pulse_at_the_threshold():
    edges = clean()
    edges[-3] = (edges[-3][0], edges[-3][0] + 0.46 * NEW)
    assert figures(edges)["gated_short_pulses"] == 0
    edges[-3] = (edges[-3][0], edges[-3][0] + 0.44 * NEW)
    assert figures(edges)["gated_short_pulses"] == 1


def test_short_closing_pulse_is_reported_apart():
    edges = train(1.55e-9, 8, OLD) + [(5.6e-9, 5.7e-9)] + train(20.6e-9, 12, NEW)
    result = figures(edges)
    assert result["closing_short_pulses"] == 1
    assert result["gated_short_pulses"] == 0


def test_gate_that_never_opens_fails():
    edges = train(1.55e-9, 9, OLD)
    with pytest.raises(measure.MeasureError, match="after the second lock"):
        figures(edges)


def test_marks_out_of_order_fail():
    with pytest.raises(measure.MeasureError, match="out of order"):
        figures(clean(), lock=12e-9)


def test_count_between_is_open_below():
    pulse_list = np.array([[1.0, 1.5], [2.0, 2.5], [3.0, 3.5]])
    assert gated.count_between(pulse_list, 1.0, 3.0) == 2


def test_step_option():
    assert gated.parse_step("8:16") == (8, 16)
    assert gated.parse_step("16:10") == (16, 10)
    for text in ("8:9", "8:8", "8-16", "x:16"):
        with pytest.raises(argparse.ArgumentTypeError):
            gated.parse_step(text)


def test_taps():
    assert gated.tap_of(0.35, 0.7) == 15
    assert gated.tap_of(0.2525, 0.7) == 0
    assert gated.tap_of(0.6, 0.7) == 31
    assert gated.tap_volts(15, 0.7) == pytest.approx(0.35)
    assert gated.tap_of(gated.tap_volts(20, 0.665), 0.665) == 20


def test_stored_codes_packing():
    points = [(6, 0.347, 2.2e9), (13, 0.3506, 4.4e9)]
    values = dict(gated.parameters(8, 16, points, 0.7))
    bits = values["Stored"].split("'b")[1]
    assert len(bits) == 50
    codes = [int(bits[10 * index:10 * index + 10], 2) for index in range(5)]
    assert codes[0] == (1 << 9) | (15 << 4) | 6
    assert codes[4] == (1 << 9) | (15 << 4) | 13
    assert codes[1] == codes[2] == codes[3] == 0
    assert values["OldSel"] == 0 and values["NewSel"] == 4
