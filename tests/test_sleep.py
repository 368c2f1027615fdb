import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import sleep  # noqa: E402

VDD = 0.7


class FakeCorner:
    vdd = VDD

    def preamble(self):
        return ".include header.spice\n.include cells.spice\n"


def waves(current, clock_pulses=()):
    time = np.linspace(0, sleep.STOP, 6001)
    clock = np.zeros_like(time)
    for start, stop in clock_pulses:
        clock[(time >= start) & (time < stop)] = VDD
    return time, clock, np.full_like(time, current)


def test_power_from_the_last_window():
    time, clock, supply = waves(-10e-6)
    power, pulses, peak = sleep.figures(time, clock, supply, VDD)
    assert power == pytest.approx(7.0)
    assert pulses == 0
    assert peak == 0


def test_awake_current_before_the_window_is_left_out():
    time, clock, supply = waves(-10e-6)
    supply[time < sleep.STOP - sleep.WINDOW - 1e-9] = -1e-3
    power, _, _ = sleep.figures(time, clock, supply, VDD)
    assert power == pytest.approx(7.0, rel=1e-3)


def test_pulses_asleep_are_counted():
    time, clock, supply = waves(-1e-6, [(10e-9, 10.2e-9), (30e-9, 30.2e-9)])
    _, pulses, peak = sleep.figures(time, clock, supply, VDD)
    assert pulses == 2
    assert peak == pytest.approx(100)


def test_a_pulse_before_sleep_is_not_counted():
    time, clock, supply = waves(-1e-6, [(0.5e-9, 0.7e-9)])
    _, pulses, peak = sleep.figures(time, clock, supply, VDD)
    assert pulses == 0
    assert peak == 0


def test_a_supply_fed_backwards_fails():
    time, clock, supply = waves(+1e-6)
    with pytest.raises(measure.MeasureError):
        sleep.figures(time, clock, supply, VDD)


def test_deck_sleeps_as_the_logic_does():
    text = sleep.deck(FakeCorner())
    assert "Vclk_en clk_en 0 0\n" in text
    assert "Vhold hold 0 0\n" in text
    assert f"Vpark park 0 {VDD:.4g}\n" in text
    assert f"Ven en 0 pwl(0 {VDD} {sleep.ASLEEP:.4g} {VDD}" in text
    assert "Vrst_n rst_n 0 0\n" in text
    assert f"Vsleep sleep 0 pwl(0 0 {sleep.ASLEEP:.4g} 0" in text
    assert "comp_out sleep vdd 0 tavlok_pll" in text
    assert f".ic v(vctrl)={sleep.VCTRL}" in text
