#!/usr/bin/env python3
"""Tuning range, band overlap, gain and start-up of tavlok_ring, loaded by tavlok_buffer."""
import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

BANDS = 16
VCTRL = (0.25, 0.30, 0.35, 0.40, 0.45)
MIDDLE = 2
SUPPLY_BAND = 8
SUPPLY_LOW = 0.665
SUPPLY_HIGH = 0.735
POWER_TARGET_HZ = 4e9
LATCH_VCTRL = 0.2
FIRST_BAND = (0.6e9, 2.4e9)
RING_NODES = ("xring.p1", "xring.p2", "xring.p3", "outp", "xring.n1", "xring.n2", "xring.n3", "outn")

# forced states the ring must leave, as levels of p1..p4 and n1..n4
LATCH_STATES = {
    "common": (0, 1, 0, 1, 0, 1, 0, 1),
    "coupled": (0, 1, 0, 1, 1, 0, 1, 0),
}


def _table(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 2 or freq.shape[0] < 2 or freq.shape[1] != len(VCTRL):
        raise measure.MeasureError(f"frequency table must be bands by {len(VCTRL)} Vctrl points")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise measure.MeasureError("frequency table holds a value that is not a positive number")
    return freq


def overlap_pct(freq):
    """Smallest overlap of adjacent bands over the Vctrl range, as a share of their step at mid-range."""
    freq = _table(freq)
    low, high = freq[:-1], freq[1:]
    step = high[:, MIDDLE] - low[:, MIDDLE]
    if np.any(step <= 0):
        band = int(np.nonzero(step <= 0)[0][0])
        raise measure.MeasureError(f"band {band + 1} is not above band {band} at mid-range")
    overlap = (low[:, -1] - high[:, 0]) / step
    return float(np.min(overlap) * 100)


def kv_segments(freq, vctrl=VCTRL):
    """d ln f / dVctrl between adjacent Vctrl points, one row a band (per V)."""
    freq = _table(freq)
    return np.diff(np.log(freq), axis=1) / np.diff(np.asarray(vctrl, dtype=float))


def kv_spread(freq, vctrl=VCTRL):
    """Largest max/min of kv over Vctrl, worst band."""
    kv = kv_segments(freq, vctrl)
    if np.any(kv <= 0):
        band = int(np.nonzero(np.any(kv <= 0, axis=1))[0][0])
        raise measure.MeasureError(f"band {band} does not rise with Vctrl")
    return float(np.max(kv.max(axis=1) / kv.min(axis=1)))


def reach_pct(freq):
    """Smallest reach above and below mid-range, bands 1 to 14, as a share of the mid-range frequency."""
    freq = _table(freq)
    inner = freq[1:-1]
    if inner.shape[0] == 0:
        raise measure.MeasureError("no inner bands to judge")
    middle = inner[:, MIDDLE]
    up = inner[:, -1] / middle - 1
    down = 1 - inner[:, 0] / middle
    return float(min(up.min(), down.min()) * 100)


def supply_shift_pct(low, high, nominal):
    if min(low, high, nominal) <= 0:
        raise measure.MeasureError("supply step needs three positive frequencies")
    return (high - low) / nominal * 100


def nearest(freq, target):
    """(band, Vctrl index) whose frequency lies nearest the target."""
    freq = _table(freq)
    index = int(np.argmin(np.abs(freq - target)))
    return divmod(index, freq.shape[1])


def write_csv(path, freq):
    freq = _table(freq)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "freq_ghz"])
        for band in range(freq.shape[0]):
            for point, vctrl in enumerate(VCTRL):
                writer.writerow([band, f"{vctrl:.2f}", f"{freq[band, point] / 1e9:.4f}"])


def window(slowest, fastest, cycles=4):
    """Stop time and largest step for a run whose frequency lies between slowest and fastest.

    Steps are 70 a cycle, not 50, because at 50 the kit's models now and then fail to converge
    on the buffer's edges."""
    return cycles / slowest, 1 / (70 * fastest)


def band_levels(band, vdd):
    return [vdd if (band >> bit) & 1 else 0 for bit in range(4)]


def deck(corner, initial, runs):
    """One session: ring and buffer with their loads, one transient for each entry of runs.

    runs holds (name, vctrl, band, vdd, stop, step)."""
    ic = " ".join(f"v({node})={level * corner.vdd}" for node, level in initial.items())
    lines = [
        "* ring oscillator with its buffer",
        corner.preamble(),
        f"Vdd vdd 0 {corner.vdd}",
        "Vctrl vctrl 0 0.35",
    ]
    for bit in range(4):
        lines.append(f"Vband{bit} bandsrc{bit} 0 0")
        lines.append(f"Rband{bit} bandsrc{bit} band{bit} 1k")
        lines.append(f"Cband{bit} band{bit} 0 100f")
    lines += [
        "Xring vctrl band0 band1 band2 band3 outp outn vdd 0 tavlok_ring",
        "Xbuffer outp outn clk ckdiv vdd 0 tavlok_buffer",
        "Cclk clk 0 20f",
        "Cckdiv ckdiv 0 2f",
        f".ic {ic}",
        ".control",
        "save v(clk) i(Vdd)",
    ]
    for name, vctrl, band, vdd, stop, step in runs:
        lines.append(f"alter Vdd dc = {vdd}")
        lines.append(f"alter Vctrl dc = {vctrl}")
        for bit, level in enumerate(band_levels(band, vdd)):
            lines.append(f"alter Vband{bit} dc = {level}")
        lines.append(f"tran {step:.3g} {stop:.4g} 0 {step:.3g}")
        lines.append(f"wrdata {name}.txt v(clk) i(Vdd)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, initial, runs, name):
    """Run one session and return its CPU seconds.

    When a session stops on a collapsed time step, its runs are repeated one by one, and a run
    that stops again is repeated at a third of the step. The kit's models now and then fail to
    converge when a step spans a whole buffer edge."""
    before = os.times()
    try:
        spicerun.run(deck(corner, initial, runs), corner.folder, name)
    except spicerun.BenchError as exc:
        if "timestep too small" not in str(exc).lower():
            raise
        for entry in runs:
            label, vctrl, band, vdd, stop, step = entry
            try:
                spicerun.run(deck(corner, initial, [entry]), corner.folder, f"{name}_{label}")
            except spicerun.BenchError as again:
                if "timestep too small" not in str(again).lower():
                    raise
                finer = (label, vctrl, band, vdd, stop, step / 3)
                spicerun.run(deck(corner, initial, [finer]), corner.folder, f"{name}_{label}_fine")
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def read_run(folder, name, vdd, skip=1):
    """Frequency and mean supply power of one run, over the edges after start-up."""
    time, (clock, current) = spicerun.read_table(Path(folder) / f"{name}.txt", 2)
    edges = measure.crossings(time, clock, vdd / 2)
    if edges.size < skip + 3:
        raise measure.MeasureError(f"{name}: only {edges.size} clock edges")
    frequency = measure.frequency(time, clock, vdd / 2, skip=skip)
    span = (time >= edges[skip]) & (time <= edges[-1])
    power = measure.mean_power(time[span], current[span], vdd)
    return frequency, power


def oscillates(folder, name, vdd):
    """True when the clock still toggles in the last half of the run."""
    time, (clock, _) = spicerun.read_table(Path(folder) / f"{name}.txt", 2)
    late = time >= time[-1] / 2
    return measure.crossings(time[late], clock[late], vdd / 2).size >= 3


def main():
    corner = spicerun.Corner()
    folder = corner.folder
    start = {"xring.p1": 0, "xring.n1": 1, "xring.p2": 1, "xring.n2": 0}
    cpu = 0.0

    # band table, each run timed from the slowest point found so far
    freq = np.zeros((BANDS, len(VCTRL)))
    power = np.zeros_like(freq)
    stop, step = window(*FIRST_BAND)
    cpu += simulate(corner, start, [("b0v0", VCTRL[0], 0, corner.vdd, stop, step)], "ring_first")
    freq[0, 0], power[0, 0] = read_run(folder, "b0v0", corner.vdd)
    floor = np.full(len(VCTRL), freq[0, 0])
    for band in range(BANDS):
        points = range(1 if band == 0 else 0, len(VCTRL))
        runs = []
        for point in points:
            stop, step = window(floor[point], 1.5 * floor[point])
            runs.append((f"b{band}v{point}", VCTRL[point], band, corner.vdd, stop, step))
        cpu += simulate(corner, start, runs, f"ring_band{band}")
        for point in points:
            freq[band, point], power[band, point] = read_run(folder, f"b{band}v{point}", corner.vdd)
        floor = freq[band]

    # supply step
    middle = freq[SUPPLY_BAND, MIDDLE]
    stop, step = window(0.7 * middle, 1.3 * middle)
    supplies = (("low", SUPPLY_LOW), ("high", SUPPLY_HIGH))
    runs = [(f"supply_{label}", VCTRL[MIDDLE], SUPPLY_BAND, vdd, stop, step) for label, vdd in supplies]
    cpu += simulate(corner, start, runs, "ring_supply")
    supply = {label: read_run(folder, f"supply_{label}", vdd)[0] for label, vdd in supplies}

    # start-up from forced latch states
    latch_free = 1
    for state, levels in LATCH_STATES.items():
        initial = dict(zip(RING_NODES, levels))
        checks = [(f"latch_{state}_low", LATCH_VCTRL, 0, 0.5 * freq[0, 0], freq[0, 0]),
                  (f"latch_{state}_high", corner.vdd, BANDS - 1, freq[-1, -1], 2 * freq[-1, -1])]
        latch_runs = []
        for name, vctrl, band, slowest, fastest in checks:
            stop, step = window(slowest, fastest, cycles=8)
            latch_runs.append((name, vctrl, band, corner.vdd, stop, step))
        cpu += simulate(corner, initial, latch_runs, f"ring_{state}")
        if not all(oscillates(folder, check[0], corner.vdd) for check in checks):
            latch_free = 0

    write_csv(folder / "ring.csv", freq)
    kv = kv_segments(freq)
    band, point = nearest(freq, POWER_TARGET_HZ)
    figures = {
        "fmin_ghz": freq[0].min() / 1e9,
        "fmax_ghz": freq[-1].max() / 1e9,
        "overlap_pct": overlap_pct(freq),
        "kv_min": kv.min(),
        "kv_max": kv.max(),
        "kv_spread": kv_spread(freq),
        "band0_mid_ghz": freq[0, MIDDLE] / 1e9,
        "band15_mid_ghz": freq[-1, MIDDLE] / 1e9,
        "reach_pct": reach_pct(freq),
        "latch_free": latch_free,
        "supply_shift_pct": supply_shift_pct(supply["low"], supply["high"], freq[SUPPLY_BAND, MIDDLE]),
        "power_mw": power[band, point] * 1e3,
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, measure.MeasureError) as exc:
        spicerun.fail(str(exc))
