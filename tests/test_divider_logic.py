import numpy as np
import pytest

import divider_logic
import measure
from run_loop import ROOT
from spicerun import BenchError

CASES = ROOT / "tests" / "cases" / "divider_logic"
RING = 125e-12
DELAY = 40e-12


def chain(codes, periods=2, hold=16):
    """Ring edges, fb edges, releases and resets of an ideal divider restarted for each code.

    The first fb edge follows the first ring edge after the release, as in the transistor divider,
    and the reset falls half a period after the last fb edge of the segment."""
    ring = np.arange(2000) * RING + 10e-12
    feedback, releases, ends = [], [], []
    index = 5
    for code in codes:
        count = 2 * divider_logic.divider.divide(code)
        releases.append(ring[index] + RING / 2)
        index += 1
        for _ in range(periods + 1):
            feedback.append(ring[index] + DELAY)
            index += count
        index -= count // 2
        ends.append(ring[index] + RING / 2)
        index += hold
    return ring, np.array(feedback), np.array(releases), np.array(ends)


def count(ring, feedback, releases, ends, codes, periods=2):
    return divider_logic.count_segments(ring, feedback, releases, ends, codes, periods=periods)


def test_known_answer():
    codes = [0, 1, 0, 4, 3, 2]
    results = count(*chain(codes), codes)
    assert [counts for counts, _ in results] == [[8, 8], [10, 10], [8, 8], [16, 16], [14, 14], [12, 12]]
    assert [bad for _, bad in results] == [0] * 6


def test_longer_segments_are_all_checked():
    codes = [2, 4]
    results = count(*chain(codes, periods=5), codes, periods=2)
    assert [counts for counts, _ in results] == [[12] * 5, [16] * 5]
    assert sum(bad for _, bad in results) == 0


def test_a_miscount_is_caught():
    codes = [0, 4, 1]
    ring, feedback, releases, ends = chain(codes)
    feedback[4] += RING
    results = count(ring, feedback, releases, ends, codes)
    assert results[1] == ([17, 15], 2)
    assert results[0][1] == 0 and results[2][1] == 0


def test_a_divider_that_ignores_the_code_fails_every_period():
    codes = [4, 0, 2]
    ring, feedback, releases, ends = chain([4, 4, 4])
    results = count(ring, feedback, releases, ends, codes)
    assert [bad for _, bad in results] == [0, 2, 2]


def test_swapped_codes_fail_both_segments():
    ring, feedback, releases, ends = chain([0, 4])
    assert [bad for _, bad in count(ring, feedback, releases, ends, [0, 4])] == [0, 0]
    assert [bad for _, bad in count(ring, feedback, releases, ends, [4, 0])] == [2, 2]


def test_swapped_release_and_reset_fail():
    ring, feedback, releases, ends = chain([0, 1])
    with pytest.raises(measure.MeasureError):
        count(ring, feedback, ends, releases, [0, 1])
    with pytest.raises(measure.MeasureError):
        count(ring, feedback, releases[::-1], ends[::-1], [1, 0])


def test_missing_periods_count_as_bad():
    codes = [1, 2]
    ring, feedback, releases, ends = chain(codes)
    results = count(ring, feedback[feedback < releases[1]][:2], releases, ends, codes)
    assert results == [([10], 1), ([], 2)]


def test_an_fb_edge_in_reset_counts_as_bad():
    codes = [3, 0]
    ring, feedback, releases, ends = chain(codes)
    stray = (ends[0] + releases[1]) / 2
    results = count(ring, np.sort(np.append(feedback, stray)), releases, ends, codes)
    assert [bad for _, bad in results] == [1, 0]


def test_an_edge_on_its_way_at_the_reset_is_allowed():
    codes = [3, 0]
    ring, feedback, releases, ends = chain(codes)
    late = ends[0] + 0.5 * divider_logic.GUARD
    results = count(ring, np.sort(np.append(feedback, late)), releases, ends, codes)
    assert [bad for _, bad in results] == [0, 0]


@pytest.mark.parametrize("garble", ["empty_ring", "nan_ring", "short_ring", "unequal", "no_segments",
                                    "unsorted_fb", "nan_release"])
def test_missing_or_garbled_input_fails(garble):
    codes = [0, 1]
    ring, feedback, releases, ends = chain(codes)
    if garble == "empty_ring":
        ring = np.array([])
    elif garble == "nan_ring":
        ring = ring.copy()
        ring[7] = np.nan
    elif garble == "short_ring":
        ring = ring[ring < ends[-1] - RING]
    elif garble == "unequal":
        codes = [0]
    elif garble == "no_segments":
        releases, ends, codes = np.array([]), np.array([]), []
    elif garble == "unsorted_fb":
        feedback = feedback[::-1]
    elif garble == "nan_release":
        releases = releases.copy()
        releases[1] = np.nan
    with pytest.raises(measure.MeasureError):
        count(ring, feedback, releases, ends, codes)


# the calibration pass: tavlok_calibrate_tb's output at the RTL of this branch

def known_log():
    return (CASES / "calibrate.log").read_text()


def test_calibration_log_gives_five_codes():
    codes, cycles = divider_logic.parse_codes(known_log())
    assert codes == [(6, 1), (9, 1), (11, 1), (12, 1), (14, 1)]
    assert cycles == 3353


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("code 3 band 12 valid 1\n", ""),
    lambda text: text + "code 3 band 12 valid 1\n",
    lambda text: text.replace("band 14", "band 16"),
    lambda text: text.replace("band 14", "band fourteen"),
    lambda text: text.replace("calibration_cycles = 3353\n", ""),
    lambda text: text.replace("cal_fail = 0", "cal_fail = 1"),
    lambda text: text.replace("band 9 valid 1", "band 9 valid 0"),
    lambda text: text + "calibration_timeout = 1\n",
    lambda text: text + "Segmentation fault\n",
    lambda text: text[:30],
    lambda text: "",
])
def test_garbled_calibration_log_fails(edit):
    with pytest.raises(BenchError):
        divider_logic.parse_codes(edit(known_log()))


def test_packed_parameter_puts_the_first_value_on_top():
    assert divider_logic.packed([1, 0, 4], 3) == "9'b001000100"
    assert divider_logic.packed([22, 9], 5) == "10'b1011001001"


def test_reset_quiet_is_the_shortest_still_time_before_a_release():
    releases = np.array([1e-9, 4e-9, 7e-9])
    half = np.array([1.5e-9, 2.5e-9, 3.04e-9, 4.5e-9, 6.01e-9, 6.03e-9, 7.5e-9])
    assert divider_logic.reset_quiet(half, releases) == pytest.approx(0.96e-9)
    assert divider_logic.reset_quiet(half[::-1], releases) == pytest.approx(0.96e-9)
    late = half + np.array([0, 0, 0, 0, 0, 0.9e-9, 0])
    assert divider_logic.reset_quiet(late, releases) == pytest.approx(0.07e-9)


def test_reset_quiet_needs_a_moving_divider():
    with pytest.raises(measure.MeasureError):
        divider_logic.reset_quiet(np.array([1.5e-9]), np.array([1e-9, 4e-9, 7e-9]))
    with pytest.raises(measure.MeasureError):
        divider_logic.reset_quiet(np.array([1.5e-9]), np.array([1e-9]))


# a run folder written as ngspice would write it, from an ideal chain

class Folder:
    vdd = 0.7

    def __init__(self, path):
        self.folder = path


def square(times, edges, start_high=False):
    """Levels of a signal that toggles at each edge, on the given time grid."""
    count = np.searchsorted(np.sort(edges), times, side="right")
    return np.where((count % 2 == 1) != start_high, 0.7, 0.0)


def write_run(path, codes, finished=True, steps=None):
    ring, feedback, releases, ends = chain(codes)
    stop = ends[-1] + 0.3e-9
    grid = np.sort(np.concatenate([np.arange(0, stop, 2e-12), ring - 1e-13, ring + 1e-13]))
    ckdiv = square(grid, np.sort(np.concatenate([ring, ring + RING / 2])))
    fb_edges = np.sort(np.concatenate([feedback, feedback + 2 * RING]))
    resets = np.sort(np.concatenate([releases, ends[:-1]]))
    toggles = ring[::2] + 30e-12
    running = np.zeros(toggles.size, dtype=bool)
    for release, end in zip(releases, ends):
        running |= (toggles > release) & (toggles < end)
    half = square(grid, toggles[running])
    columns = [ckdiv, square(grid, fb_edges), square(grid, resets), half]
    table = np.column_stack([value for column in columns for value in (grid, column)])
    np.savetxt(path / "codes.txt", table, fmt="%.9e")

    # digital events, 10 ps ahead of the pins, at 1 fs
    events = {}

    def change(name, time, value):
        events.setdefault(int(round(time * 1e15)), []).append((name, value))

    names = ["fb_d", "band3", "band2", "band1", "band0", "pcode2", "pcode1", "pcode0", "div_rst_d", "sel2",
             "sel1", "sel0", "bad_request", "done"]
    for index, (release, code) in enumerate(zip(releases, codes)):
        before = release - 2e-9 if index else 1e-12
        for bit in range(3):
            change(f"sel{bit}", before, (code >> bit) & 1)
            change(f"pcode{bit}", before, (code >> bit) & 1)
        change("div_rst_d", release - 10e-12, 1)
    for end in ends[:-1]:
        change("div_rst_d", end - 10e-12, 0)
    if finished:
        change("done", ends[-1], 1)
    symbols = {name: chr(33 + index) for index, name in enumerate(names)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {symbols[name]} {name} $end" for name in names]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{symbols[name]}" for name in names] + ["$end"]
    for time in sorted(events):
        lines.append(f"#{time}")
        lines += [f"{value}{symbols[name]}" for name, value in events[time]]
    (path / "events.vcd").write_text("\n".join(lines) + "\n")


@pytest.fixture
def steps(monkeypatch):
    monkeypatch.setattr(divider_logic, "STEPS", 3)
    monkeypatch.setattr(divider_logic, "ORDER", (0, 4, 1, 3))
    return [0, 4, 1, 3]


def test_run_folder_known_answer(tmp_path, steps):
    write_run(tmp_path, steps)
    run = divider_logic.read_run(Folder(tmp_path))
    assert run["finished"]
    assert [segment["request"] for segment in run["segments"]] == steps
    assert [segment["p"] for segment in run["segments"]] == steps
    results = count(run["ring"], run["fb"], run["releases"], run["ends"], steps)
    assert [counts for counts, _ in results] == [[8, 8], [16, 16], [10, 10], [14, 14]]
    assert divider_logic.reset_quiet(run["half"], run["releases"]) > 1e-9


def test_run_cut_short_keeps_what_it_counted(tmp_path, steps):
    write_run(tmp_path, steps[:3], finished=False)
    run = divider_logic.read_run(Folder(tmp_path))
    assert not run["finished"]
    assert len(run["segments"]) == 3


def test_requests_out_of_order_fail(tmp_path, steps):
    write_run(tmp_path, [0, 1, 4, 3])
    with pytest.raises(BenchError):
        divider_logic.read_run(Folder(tmp_path))


@pytest.mark.parametrize("damage", ["no_vcd", "no_table", "table_columns", "vcd_word"])
def test_run_folder_missing_or_garbled_fails(tmp_path, steps, damage):
    write_run(tmp_path, steps)
    if damage == "no_vcd":
        (tmp_path / "events.vcd").unlink()
    elif damage == "no_table":
        (tmp_path / "codes.txt").unlink()
    elif damage == "table_columns":
        text = (tmp_path / "codes.txt").read_text().splitlines()
        (tmp_path / "codes.txt").write_text("\n".join(line.rsplit(" ", 2)[0] for line in text) + "\n")
    elif damage == "vcd_word":
        text = (tmp_path / "events.vcd").read_text()
        (tmp_path / "events.vcd").write_text(text.replace("$dumpvars", "$dumpvars\nq!"))
    with pytest.raises((BenchError, measure.MeasureError)):
        divider_logic.read_run(Folder(tmp_path))
