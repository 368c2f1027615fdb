import pytest

import spicerun


def test_figures_reads_meas_and_echo_lines():
    text = "tphl                =  8.05e-12 targ=  4.7e-11 trig=  3.9e-11\nfreq_ghz = 4.01\nnoise line\n"
    assert spicerun.figures(text) == {"tphl": 8.05e-12, "freq_ghz": 4.01}


def test_figures_skips_garbled_numbers():
    assert spicerun.figures("freq_ghz = 4.0.1x\nkv = nan\n") == {}


def test_fatal_lines_found():
    text = "Warning: Dynamic gmin stepping failed\nError: Transient op failed, timestep too small\n"
    assert spicerun.fatal_lines(text) == ["Error: Transient op failed, timestep too small"]


def test_corner_needs_signoff(tmp_path):
    with pytest.raises(spicerun.BenchError):
        spicerun.Corner({})
    header = tmp_path / "header.spice"
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25"}
    with pytest.raises(spicerun.BenchError):
        spicerun.Corner(environ)
    header.write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    corner = spicerun.Corner(environ)
    assert corner.vdd == 0.7 and corner.name == "tt"
    environ["SIGNOFF_VDD"] = "seven"
    with pytest.raises(spicerun.BenchError):
        spicerun.Corner(environ)


def test_read_table_rejects_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    with pytest.raises(spicerun.BenchError):
        spicerun.read_table(path, 1)
    path.write_text("0 1\n1e-12 2\n")
    time, (value,) = spicerun.read_table(path, 1)
    assert value[1] == 2
    with pytest.raises(spicerun.BenchError):
        spicerun.read_table(path, 2)
    path.write_text("0 1\n1e-12 x\n")
    with pytest.raises(spicerun.BenchError):
        spicerun.read_table(path, 1)


def test_read_table_merges_repeated_times(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0\n2.05704200e-07 0.3\n2.05704200e-07 0.7\n3e-07 0.7\n")
    time, (value,) = spicerun.read_table(path, 1)
    assert list(time) == [0, 2.057042e-07, 3e-07]
    assert list(value) == [0, 0.7, 0.7]
    path.write_text("0 0\n2e-07 0.3\n1e-07 0.7\n")
    with pytest.raises(spicerun.BenchError):
        spicerun.read_table(path, 1)
    path.write_text("1e-07 0\n1e-07 0.3\n")
    with pytest.raises(spicerun.BenchError):
        spicerun.read_table(path, 1)


def test_run_fails_on_missing_figure(tmp_path):
    deck = "* empty\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    with pytest.raises(spicerun.BenchError):
        spicerun.run(deck, tmp_path, "empty", expect=("freq_ghz",))


def test_run_reads_a_figure(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    found, _, _ = spicerun.run(deck, tmp_path, "divider", expect=("vb",))
    assert found["vb"] == pytest.approx(0.75)


def test_figure_names_with_error_are_not_fatal():
    assert spicerun.fatal_lines("period_error_ps = 3.2\nstatic_phase_error_ps = 1\n") == []
    assert spicerun.fatal_lines("ERROR: no convergence\n") == ["ERROR: no convergence"]


def test_together_keeps_order_and_raises_after_all_end():
    import threading
    import time

    ended = []

    def slow(value):
        time.sleep(0.05)
        ended.append(value)
        return value

    assert spicerun.together(lambda: slow(1), lambda: 2, lambda: slow(3)) == [1, 2, 3]

    def broken():
        raise spicerun.BenchError("first")

    ended.clear()
    with pytest.raises(spicerun.BenchError, match="first"):
        spicerun.together(broken, lambda: slow(4), lambda: (_ for _ in ()).throw(ValueError("second")))
    assert ended == [4]
    assert spicerun.RUNNING._value == spicerun.WORKERS and threading.active_count() >= 1


def test_run_counts_only_its_own_cpu(tmp_path):
    deck = "* count\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"done = 1\"\n.endc\n.end\n"
    runs = spicerun.together(*[lambda index=index: spicerun.run(deck, tmp_path / str(index), "count",
                                                                   expect=("done",)) for index in range(3)])
    for found, _, seconds in runs:
        assert found["done"] == 1.0
        assert 0 <= seconds < 5


def test_core_slots_hold_one_run_a_core_across_threads(tmp_path):
    """With one slot, a second holder waits until the first lets go, and a slot whose holder ended is
    free again."""
    import threading
    import time

    order = []

    def hold(name, seconds):
        with spicerun.core_slot(tmp_path, cores=1):
            order.append(f"{name} in")
            time.sleep(seconds)
            order.append(f"{name} out")

    first = threading.Thread(target=hold, args=("first", 0.3))
    first.start()
    time.sleep(0.1)
    hold("second", 0)
    first.join()
    assert order == ["first in", "first out", "second in", "second out"]
    with spicerun.core_slot(tmp_path, cores=1):
        pass


def test_run_finer_repeats_a_stall_at_a_third_of_the_step(tmp_path, monkeypatch):
    steps = []

    def fake_run(deck, folder, name, expect=()):
        steps.append(deck)
        if len(steps) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
            raise spicerun.BenchError(f"{name}: ngspice exited 1", 2.0)
        return {"done": 1.0}, "", 3.0

    monkeypatch.setattr(spicerun, "run", fake_run)
    found, _, seconds = spicerun.run_finer(lambda size: size, 3e-12, tmp_path, "deck", expect=("done",))
    assert steps == [3e-12, 1e-12] and found == {"done": 1.0} and seconds == 5.0


def test_run_finer_raises_any_other_failure(tmp_path, monkeypatch):
    steps = []

    def fake_run(deck, folder, name, expect=()):
        steps.append(deck)
        (folder / f"{name}.log").write_text("Error: unknown subckt\n")
        raise spicerun.BenchError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(spicerun, "run", fake_run)
    with pytest.raises(spicerun.BenchError, match="exited 1"):
        spicerun.run_finer(lambda size: size, 3e-12, tmp_path, "deck")
    assert steps == [3e-12]

