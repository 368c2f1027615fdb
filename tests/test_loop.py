import numpy as np
import pytest

import loop
import measure
from spicerun import BenchError


def clock(period, duration, delay=0.0, points=200000, vdd=0.7):
    time = np.linspace(0, duration, points)
    return time, vdd / 2 * (1 + np.tanh(30 * np.sin(2 * np.pi * (time - delay) / period)))


def test_settle_figures_lag_and_lead():
    period = 4e-9
    time, ref = clock(period, 400e-9, points=400000)
    for offset in (12e-12, -12e-12):
        _, fb = clock(period, 400e-9, delay=offset, points=400000)
        _, _, settle, static, settled = loop.settle_figures(time, ref, fb, 0.7)
        assert settled
        assert static == pytest.approx(offset, abs=1e-12)


def test_settle_figures_sees_a_large_error():
    period = 4e-9
    time, ref = clock(period, 400e-9, points=400000)
    _, fb = clock(period, 400e-9, delay=40e-12, points=400000)
    _, _, _, static, settled = loop.settle_figures(time, ref, fb, 0.7)
    assert not settled
    assert static == pytest.approx(40e-12, abs=1e-12)


def test_ring_counts_sixteen_and_eight():
    time, ring = clock(0.25e-9, 12e-9, delay=0.01e-9, points=120000)
    _, fb = clock(4e-9, 12e-9, delay=0.1e-9, points=120000)
    assert loop.ring_counts(time, ring - 0.35, fb, 0.7) == [16, 16]
    _, slow = clock(0.5e-9, 12e-9, delay=0.01e-9, points=120000)
    assert loop.ring_counts(time, slow - 0.35, fb, 0.7) == [8, 8]


def test_device_counts_expand_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(""".subckt INVx1 VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt nfin=1
NM1 Y A VDD VDD pmos_rvt nfin=1
.ends
.subckt tavlok_pfd a y vdd vss
Xa vss vdd a y INVx1
Xb vss vdd y z INVx1
N1 z a vss vss nmos_lvt nfin=2
.ends
""")
    assert loop.device_counts(netlist) == {"tavlok_pfd": 5}


def test_correction_errors_both_signs():
    errors = [10e-12, -10e-12, 1e-12]
    up = [70e-12, 50e-12, 50e-12]
    down = [60e-12, 60e-12, 52e-12]
    assert loop.correction_errors(errors, up, down) == 0
    assert loop.correction_errors(errors, down, up) == 2
    assert loop.correction_errors([-e for e in errors], up, down) == 2
    with pytest.raises(BenchError):
        loop.correction_errors([], [], [])


def test_correction_drift_sign_and_size():
    time = np.linspace(0, 20e-9, 2001)
    c1 = 0.35 + 1e-3 * time / 20e-9
    edges = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    assert loop.correction_drift(time, c1, edges) == pytest.approx(0.6e-3, rel=1e-3)
    assert loop.correction_drift(time, 0.7 - c1, edges) == pytest.approx(-0.6e-3, rel=1e-3)
    with pytest.raises(BenchError):
        loop.correction_drift(time, c1, edges[:2])


def pulses(time, edges, width, vdd=0.7):
    wave = np.zeros_like(time)
    for edge, end in zip(edges, np.asarray(edges) + width):
        wave[(time >= edge) & (time < end)] = vdd
    return wave


def ten_waves(lag, ring_period=0.25e-9, current=-1e-3, start=2.0e-9):
    stop = start + loop.CYCLES / loop.REFERENCE
    time = np.arange(0, stop, 0.5e-12)
    ref_edges = start + loop.DRIVER + np.arange(11) * 4e-9
    fb_edges = ref_edges + lag
    ref = pulses(time, ref_edges, 2e-9)
    fb = pulses(time, fb_edges, 2e-9)
    _, ring = clock(ring_period, stop, delay=ref_edges[0] + 0.1e-9, points=time.size)
    reset = np.maximum(ref_edges, fb_edges) + 50e-12
    up = pulses(time, ref_edges, reset - ref_edges)
    down = pulses(time, fb_edges, reset - fb_edges)
    c1 = 0.35 + np.sign(lag) * 1e-3 * time / stop
    supply = np.full_like(time, current)
    return time, (ref, fb, ring, 0.7 - ring, supply, up, down, c1), start, stop


def test_ten_figures_lag_and_lead():
    time, waves, start, stop = ten_waves(25e-12)
    figures = loop.ten_figures(time, waves, 0.7, start, stop)
    assert figures["exact"] == 1
    assert figures["ring_counts_min"] == figures["ring_counts_max"] == 16
    assert figures["feedback_periods"] == 10
    assert figures["first_error_ps"] == pytest.approx(25, abs=1)
    assert figures["first_up_ps"] - figures["first_dn_ps"] == pytest.approx(25, abs=1)
    assert figures["correction_sign"] == 1
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-3)
    time, waves, start, stop = ten_waves(-25e-12, current=-2e-3)
    figures = loop.ten_figures(time, waves, 0.7, start, stop)
    assert figures["first_error_ps"] == pytest.approx(-25, abs=1)
    assert figures["c1_drift_mv"] < 0
    assert figures["correction_sign"] == 1
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-3)


def test_ten_figures_wrong_sign_and_count():
    time, (ref, fb, outp, outn, supply, up, down, c1), start, stop = ten_waves(25e-12)
    swapped = loop.ten_figures(time, (ref, fb, outp, outn, supply, down, up, c1), 0.7, start, stop)
    assert swapped["correction_errors"] == 10
    assert swapped["correction_sign"] == -1
    falling = loop.ten_figures(time, (ref, fb, outp, outn, supply, up, down, 0.7 - c1), 0.7, start, stop)
    assert falling["correction_sign"] == -1
    time, waves, start, stop = ten_waves(25e-12, ring_period=0.5e-9)
    slow = loop.ten_figures(time, waves, 0.7, start, stop)
    assert slow["exact"] == 0
    assert slow["ring_counts_max"] == 8


def test_ten_figures_garbled_input():
    time, waves, start, stop = ten_waves(25e-12)
    with pytest.raises(BenchError):
        loop.ten_figures(time, (waves[0], np.zeros_like(time)) + waves[2:], 0.7, start, stop)
    with pytest.raises(measure.MeasureError):
        loop.ten_figures(time[::-1], waves, 0.7, start, stop)


def test_first_feedback_edge_after_release():
    time = np.arange(0, loop.RELEASE + 2e-9, 0.5e-12)
    early = pulses(time, [loop.RELEASE - 1.05e-9, loop.RELEASE + 0.95e-9], 0.2e-9)
    assert loop.first_feedback_edge(time, early, 0.7) == pytest.approx(loop.RELEASE + 0.95e-9, abs=1e-12)
    late = pulses(time, [loop.RELEASE + 0.1e-9], 0.2e-9)
    assert loop.first_feedback_edge(time, late, 0.7) == pytest.approx(loop.RELEASE + 0.1e-9, abs=1e-12)
    with pytest.raises(BenchError):
        loop.first_feedback_edge(time, pulses(time, [1.0e-9], 0.2e-9), 0.7)
    with pytest.raises(measure.MeasureError):
        loop.first_feedback_edge(time, early[:-1], 0.7)


@pytest.mark.parametrize("point", [
    (16, 4e9, 1.4, 0, 0.35), (-1, 4e9, 1.4, 0, 0.35), (3.0, 4e9, 1.4, 0, 0.35), (3, np.nan, 1.4, 0, 0.35),
    (3, 4e9, -1.4, 0, 0.35), (3, 4e9, 1.4, 0, 0.7), (3, 0, 1.4, 0, 0.35)])
def test_transistor_runs_refuses_a_bad_lock_point(point, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("ngspice started for a bad lock point")

    monkeypatch.setattr(loop.spicerun, "run", no_run)
    with pytest.raises(BenchError):
        loop.transistor_runs(None, *point)


def test_transistor_runs_stops_on_a_failed_run(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b\nN1 a b b b nmos_lvt nfin=1\n.ends\n" for block in loop.BLOCKS))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    corner = loop.spicerun.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7",
                                   "SIGNOFF_TEMP": "25"})
    monkeypatch.setattr(loop, "OSDI", netlist)

    def aborted(deck, folder, name, **kwargs):
        raise BenchError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(loop.spicerun, "run", aborted)
    with pytest.raises(BenchError, match="settle"):
        loop.transistor_runs(corner, 12, 4.2e9, 1.5, -2.6, 0.315)


class FakeCorner:
    vdd = 0.7

    def preamble(self):
        return ".include header.spice\n.include cells.spice\n"


def test_ten_cycle_deck_sets_its_tolerance_after_the_header():
    ten = loop.ten_deck(FakeCorner(), 13, 0.315, 2.1e-9, 1.6e-9, 43e-9).splitlines()
    assert loop.TEN_SOLVER.startswith(".option ")
    assert ten.index(loop.TEN_SOLVER) > ten.index(".include cells.spice")
    assert any(line.startswith(".save v(ref) v(fb)") for line in ten)
    settle = loop.settle_deck(FakeCorner(), 4.2e9, 1.5, -2.6, 0.315, 3e-9)
    assert ".option" not in settle


def write_table(path, time, waves):
    np.savetxt(path, np.column_stack([column for wave in waves for column in (time, wave)]))


@pytest.mark.parametrize("offset, locked", [(8e-12, 1), (-8e-12, 1), (40e-12, 0)])
def test_transistor_runs_returns_the_figures(offset, locked, tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b\nN1 a b b b nmos_lvt nfin=1\n.ends\n" for block in loop.BLOCKS))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    corner = loop.spicerun.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                   "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7",
                                   "SIGNOFF_TEMP": "25"})
    monkeypatch.setattr(loop, "OSDI", netlist)
    edge = loop.RELEASE + 0.15e-9
    decks = []

    def run(deck, folder, name, **kwargs):
        decks.append(name)
        if name == "settle":
            time, ref = clock(4e-9, loop.SETTLE_TIME, points=200000)
            _, fb = clock(4e-9, loop.SETTLE_TIME, delay=offset, points=200000)
            write_table(folder / "settle.txt", time, (ref, fb, np.full_like(time, 0.315)))
        elif name == "find":
            time = np.arange(0, loop.RELEASE + loop.FIND, 0.5e-12)
            fb = pulses(time, [loop.RELEASE - 1.05e-9, edge], 0.2e-9)
            write_table(folder / "ten.txt", time, (fb,) * len(loop.TEN_WAVES))
        else:
            time, waves, _, _ = ten_waves(loop.LAG, current=-1e-3, start=edge - loop.LAG - loop.DRIVER)
            write_table(folder / "ten.txt", time, waves)
        return {}, "", 2.0

    monkeypatch.setattr(loop.spicerun, "run", run)
    figures = loop.transistor_runs(corner, 12, 4.2e9, 1.5, -2.6, 0.315)
    # the settling run goes together with the find and ten-cycle runs, which keep their order
    assert sorted(decks) == ["find", "settle", "ten"] and decks.index("find") < decks.index("ten")
    assert figures["locked"] == locked
    assert figures["static_phase_error_ps"] == pytest.approx(abs(offset) * 1e12, abs=0.5)
    assert figures["first_error_ps"] == pytest.approx(25, abs=1)
    assert figures["power_mw"] == pytest.approx(0.7, rel=1e-3)
    assert figures["feedback_periods"] == 10
    assert [figures[f"cpu_{name}_s"] for name in ("settle", "find", "ten")] == [2.0, 2.0, 2.0]


def test_settle_deck_divides_by_eight_into_its_own_table():
    sixteen = loop.settle_deck(FakeCorner(), 4.2e9, 1.5, -2.6, 0.315, 3e-9)
    eight = loop.settle_deck(FakeCorner(), 2.1e9, 1.5, -2.6, 0.345, 3e-9, 8, "settle_n8")
    assert "ndiv=16 " in sixteen and "wrdata settle.txt " in sixteen
    assert "ndiv=8 " in eight and "wrdata settle_n8.txt " in eight
    assert f".tran 20p {loop.SETTLE_TIME} " in sixteen
    short = loop.settle_deck(FakeCorner(), 2.1e9, 1.5, -2.6, 0.345, 3e-9, 8, "settle_n8", loop.LOW_SETTLE_TIME)
    assert f".tran 20p {loop.LOW_SETTLE_TIME} " in short
    assert "ndiv=16" not in eight and "settle.txt" not in eight
    phase = [line.split("phase0=")[1] for line in (sixteen, eight) for line in line.splitlines() if "phase0=" in line]
    assert phase[0] == phase[1] == f"{(-(3e-9 + loop.DRIVER + loop.STEP) * loop.REFERENCE) % 1:.6f}"


def fake_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {block} a b\nN1 a b b b nmos_lvt nfin=1\n.ends\n" for block in loop.BLOCKS))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return loop.spicerun.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                 "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7",
                                 "SIGNOFF_TEMP": "25"})


def fake_runs(offsets, decks, garble=()):
    edge = loop.RELEASE + 0.15e-9

    def run(deck, folder, name, **kwargs):
        decks.append((name, deck))
        if name.startswith("settle"):
            time, ref = clock(4e-9, loop.SETTLE_TIME, points=200000)
            _, fb = clock(4e-9, loop.SETTLE_TIME, delay=offsets[name], points=200000)
            if name in garble:
                (folder / f"{name}.txt").write_text("0 0.7 0 0.7\n1e-9 0.7 1e-9 0.7\n")
            else:
                write_table(folder / f"{name}.txt", time, (ref, fb, np.full_like(time, 0.315)))
        elif name == "find":
            time = np.arange(0, loop.RELEASE + loop.FIND, 0.5e-12)
            fb = pulses(time, [loop.RELEASE - 1.05e-9, edge], 0.2e-9)
            write_table(folder / "ten.txt", time, (fb,) * len(loop.TEN_WAVES))
        else:
            time, waves, _, _ = ten_waves(loop.LAG, current=-1e-3, start=edge - loop.LAG - loop.DRIVER)
            write_table(folder / "ten.txt", time, waves)
        return {}, "", {"settle": 3.0, "settle_n8": 5.0}.get(name, 2.0)

    return run


LOW = (6, 2.0e9, 1.84, -1.51, 0.35)


@pytest.mark.parametrize("high, low, locked", [(8e-12, -12e-12, 1), (-8e-12, 12e-12, 1), (8e-12, 40e-12, 0),
                                               (8e-12, -40e-12, 0)])
def test_transistor_runs_at_n8(high, low, locked, tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    monkeypatch.setattr(loop, "OSDI", corner.netlist)
    decks = []
    monkeypatch.setattr(loop.spicerun, "run", fake_runs({"settle": high, "settle_n8": low}, decks))
    figures = loop.transistor_runs(corner, 12, 4.2e9, 1.5, -2.6, 0.315, low=LOW)
    names = [name for name, _ in decks]
    assert sorted(names) == ["find", "settle", "settle_n8", "ten"] and names.index("find") < names.index("ten")
    text = dict(decks)
    assert "ndiv=8 " in text["settle_n8"] and "f0=2.000000e+09" in text["settle_n8"] and "v(vctrl)=0.35 " in text["settle_n8"]
    assert f".tran 20p {loop.LOW_SETTLE_TIME} " in text["settle_n8"] and f".tran 20p {loop.SETTLE_TIME} " in text["settle"]
    assert figures["locked_n8"] == locked
    assert figures["locked"] == 1
    assert figures["static_phase_error_n8_ps"] == pytest.approx(abs(low) * 1e12, abs=0.5)
    assert figures["static_phase_error_ps"] == pytest.approx(abs(high) * 1e12, abs=0.5)
    assert figures["cpu_settle_s"] == 3.0
    assert figures["cpu_settle_n8_s"] == 5.0


def test_transistor_runs_at_n8_fails_on_a_bad_table_or_lock_point(tmp_path, monkeypatch):
    corner = fake_corner(tmp_path)
    monkeypatch.setattr(loop, "OSDI", corner.netlist)
    decks = []
    monkeypatch.setattr(loop.spicerun, "run", fake_runs({"settle": 0, "settle_n8": 0}, decks, garble=("settle_n8",)))
    with pytest.raises(BenchError):
        loop.transistor_runs(corner, 12, 4.2e9, 1.5, -2.6, 0.315, low=LOW)
    decks.clear()
    with pytest.raises(BenchError):
        loop.transistor_runs(corner, 12, 4.2e9, 1.5, -2.6, 0.315, low=(6, 2.0e9, 1.84, -1.51, np.nan))
    assert decks == []
