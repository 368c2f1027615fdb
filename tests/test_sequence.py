import numpy as np
import pytest

import sequence
from spicerun import BenchError


def test_settle_time_known():
    time = np.linspace(0, 100e-9, 1001)
    value = 0.35 * (1 - np.exp(-time / 10e-9))
    settle = sequence.settle_time(time, value, 0.35, 0.35 * 0.01, 0)
    assert settle == pytest.approx(10e-9 * np.log(100), abs=0.2e-9)


def test_settle_time_never():
    time = np.linspace(0, 100e-9, 1001)
    assert sequence.settle_time(time, 0.1 + 0 * time, 0.35, 1e-3, 0) is None
    with pytest.raises(BenchError):
        sequence.settle_time(time, time, 0.35, 1e-3, 1)


def test_first_pulse_width():
    time = np.linspace(0, 10e-9, 10001)
    wave = np.where((time > 3e-9) & (time < 3.15e-9), 0.7, 0.0)
    start, width = sequence.first_pulse(time, wave, 0.7, 2e-9)
    assert start == pytest.approx(3e-9, abs=2e-12)
    assert width == pytest.approx(150e-12, abs=3e-12)
    with pytest.raises(BenchError):
        sequence.first_pulse(time, wave, 0.7, 4e-9)


# a stalled run is repeated once at a third of the step
class FakeCorner:
    vdd = 0.7

    def __init__(self, folder):
        self.folder = folder

    def preamble(self):
        return ""


def test_stalled_run_is_repeated_finer(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name, expect=()):
        decks.append(deck)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
            raise sequence.BenchError("sequence: ngspice exited 1")
        return {}, "", 0.0

    monkeypatch.setattr(sequence.spicerun, "run", fake_run)
    sequence.simulate(FakeCorner(tmp_path))
    steps = [line.split()[4] for deck in decks for line in deck.splitlines() if line.startswith(".tran")]
    assert steps == ["5e-11", "1.667e-11"]


def test_other_failure_is_not_repeated(tmp_path, monkeypatch):
    def fake_run(deck, folder, name, expect=()):
        (folder / f"{name}.log").write_text("Error: unknown subckt\n")
        raise sequence.BenchError("sequence: ngspice exited 1")

    monkeypatch.setattr(sequence.spicerun, "run", fake_run)
    with pytest.raises(sequence.BenchError):
        sequence.simulate(FakeCorner(tmp_path))
