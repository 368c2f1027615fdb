#!/usr/bin/env python3
"""Ring oscillator bench: tavlok_ring loaded by tavlok_buffer."""
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BANDS = 16
VCTRL = (0.25, 0.30, 0.35, 0.40, 0.45)
MIDDLE = 2
SHIFT_BANDS = (0, 8, 15)
SUPPLY_LOW = 0.665
SUPPLY_HIGH = 0.735
TEMP_ENDS = (0.0, 100.0)
COUNT_PCT = 100 / 64
DUTY_TARGETS = (4e9, 2e9)
DUTY_SETTLE = 5e-9
DUTY_CYCLES = 10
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


def top_step_pct(freq):
    """Largest step between adjacent bands at mid-range, as a share of the lower band."""
    freq = _table(freq)
    middle = freq[:, MIDDLE]
    step = middle[1:] / middle[:-1] - 1
    if np.any(step <= 0):
        raise measure.MeasureError("bands do not rise at mid-range")
    return float(step.max() * 100)


def shift_pct(before, after, nominal):
    """Signed move from before to after, as a share of nominal."""
    if min(before, after, nominal) <= 0:
        raise measure.MeasureError("a shift needs three positive frequencies")
    return (after - before) / nominal * 100


def worst_shift_pct(shifts):
    """Largest magnitude among signed shifts."""
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size == 0 or not np.all(np.isfinite(shifts)):
        raise measure.MeasureError("no usable shifts")
    return float(np.abs(shifts).max())


def reach_required_pct(top_step, supply_shift, temp_shift):
    """Reach each side of mid-range that a stored code needs: half the top step, one count of 64,
    the temperature drift and the supply shift."""
    if min(top_step, supply_shift, temp_shift) < 0:
        raise measure.MeasureError("step and shifts must be magnitudes")
    return top_step / 2 + COUNT_PCT + temp_shift + supply_shift


def nearest(freq, target):
    """(band, Vctrl index) whose frequency lies nearest the target."""
    freq = _table(freq)
    index = int(np.argmin(np.abs(freq - target)))
    return divmod(index, freq.shape[1])


def lock_point(freq, target, vctrl=VCTRL):
    """(band, Vctrl) at which the ring runs at the target: the band nearest at mid-range among those
    that reach it, and Vctrl from ln f interpolated over that band."""
    freq = _table(freq)
    reaching = [band for band in range(freq.shape[0]) if freq[band, 0] <= target <= freq[band, -1]]
    if not reaching:
        raise measure.MeasureError(f"no band reaches {target / 1e9:.3g} GHz")
    band = min(reaching, key=lambda index: abs(np.log(freq[index, MIDDLE] / target)))
    row = np.log(freq[band])
    if np.any(np.diff(row) <= 0):
        raise measure.MeasureError(f"band {band} does not rise with Vctrl")
    return band, float(np.interp(np.log(target), row, np.asarray(vctrl, dtype=float)))


def duty_pct(time, clock, level, start=0.0):
    """Mean share of each period that the clock spends above level, over whole periods after start."""
    time, clock = measure._checked(time, clock)
    rising = measure.crossings(time, clock, level, rising=True)
    falling = measure.crossings(time, clock, level, rising=False)
    rising = rising[rising >= start]
    if rising.size < 4:
        raise measure.MeasureError(f"only {rising.size} rising edges after {start:.3g} s")
    periods = np.diff(rising)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.2):
        raise measure.MeasureError("clock periods differ by more than 20 %, a glitch or a stopped clock")
    shares = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the period from {begin:.4g} s")
        shares.append((inside[0] - begin) / (end - begin))
    return float(np.mean(shares) * 100)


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


OP_LINE = re.compile(r"^xring\.([a-z]\w*)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
OWN_NODES = {"p1", "p2", "p3", "n1", "n2", "n3"}
BANK_NODE = re.compile(r"b[pn]\d\d$", re.IGNORECASE)


def bias_levels(text):
    """Node voltages of tavlok_ring's bias in the printout of an operating point: every node of
    the instance xring except the ring's own nodes and the bank's."""
    levels = {}
    for name, value in OP_LINE.findall(text):
        name = name.lower()
        if name in OWN_NODES or BANK_NODE.match(name):
            continue
        try:
            levels[f"xring.{name}"] = float(value)
        except ValueError as exc:
            raise measure.MeasureError(f"unreadable level of xring.{name}: {value}") from exc
    if "xring.vtop" not in levels:
        raise measure.MeasureError("the operating point gives no level for xring.vtop")
    return levels


def bias_state(corner, vctrl, vdd, name="ring_bias"):
    """.ic entries for a uic run: the supply and the ring's bias at the operating point of the
    ring alone. The bias's RC-filtered gates take microseconds to settle, and a uic run would
    otherwise start them at vdd through their capacitors."""
    deck = "\n".join([
        "* operating point of the ring alone, to start the bias of a uic run",
        corner.preamble(),
        f"Vdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 {vctrl}",
        "Xring vctrl vdd vdd vdd vdd outp outn vdd 0 tavlok_ring",
        ".control",
        "op",
        "print all",
        f'echo "{name}_done = 1"',
        ".endc",
        ".end",
    ]) + "\n"
    _, output, _ = spicerun.run(deck, corner.folder, name, expect=(f"{name}_done",))
    levels = bias_levels(output)
    return " ".join([f"v(vdd)={vdd}"] + [f"v({node})={level:.6f}" for node, level in levels.items()])


def check_divider(corner):
    if not re.search(r"^\s*\.subckt\s+tavlok_div2\b", corner.netlist.read_text(), re.IGNORECASE | re.MULTILINE):
        raise spicerun.BenchError("netlist lacks tavlok_div2 (list it among the ring bench's cells)")


def deck(corner, initial, runs, divider=False, bias=""):
    """One session: ring and buffer with their loads, one transient for each entry of runs.

    runs holds (name, vctrl, band, vdd, stop, step), with a temperature as a seventh entry where
    the run leaves the corner's own. The buffer and the divider have their own supplies, so i(Vdd)
    is the ring's current alone. bias holds further .ic entries, for the runs that skip the
    operating point."""
    if divider:
        check_divider(corner)
    ic = " ".join(f"v({node})={level * corner.vdd}" for node, level in initial.items())
    lines = [
        "* ring oscillator with its buffer",
        corner.preamble(),
        f"Vdd vdd 0 {corner.vdd}",
        f"Vbuf vbuf 0 {corner.vdd}",
        "Vctrl vctrl 0 0.35",
    ]
    for bit in range(4):
        lines.append(f"Vband{bit} bandsrc{bit} 0 0")
        lines.append(f"Rband{bit} bandsrc{bit} band{bit} 1k")
        lines.append(f"Cband{bit} band{bit} 0 100f")
    lines += [
        "Xring vctrl band0 band1 band2 band3 outp outn vdd 0 tavlok_ring",
        "Xbuffer outp outn clk ckdiv vbuf gate_ck 0 vbuf 0 tavlok_buffer",
        "Cclk clk 0 20f",
    ]
    if divider:
        lines += [
            f"Vdiv vdiv 0 {corner.vdd}",
            f"Vrst rst_n 0 {corner.vdd}",
            "Xdiv2 ckdiv clk rst_n half halfb vdiv 0 tavlok_div2",
            "Chalf half 0 0.5f",
            "Chalfb halfb 0 0.5f",
        ]
    else:
        lines.append("Cckdiv ckdiv 0 2f")
    if bias:
        ic += " " + bias
    lines += [
        f".ic {ic}",
        ".control",
        "save v(outp) v(outn) v(clk) i(Vdd) i(Vbuf)",
    ]
    for name, vctrl, band, vdd, stop, step, *temp in runs:
        if temp:
            lines.append(f"option temp={temp[0]:g}")
        for source in ("Vdd", "Vbuf") + (("Vdiv", "Vrst") if divider else ()):
            lines.append(f"alter {source} dc = {vdd}")
        lines.append(f"alter Vctrl dc = {vctrl}")
        # a band given as four levels drives the bank's gates at those voltages
        levels = band if isinstance(band, tuple) else band_levels(band, vdd)
        for bit, level in enumerate(levels):
            lines.append(f"alter Vband{bit} dc = {level}")
        # with the divide-by-2 attached the operating point can fail to converge, so these runs start
        # from the forced ring state with every other node at zero
        lines.append(f"tran {step:.3g} {stop:.4g} 0 {step:.3g}" + (" uic" if divider else ""))
        lines.append(f"wrdata {name}.txt v(outp) v(outn) v(clk) i(Vdd) i(Vbuf)")
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(corner, initial, runs, name, divider=False):
    """Run one session and return its CPU seconds.

    When a session stops on a collapsed time step, its runs are repeated one by one, each through
    spicerun.run_finer."""
    before = os.times()
    bias = bias_state(corner, runs[0][1], corner.vdd, f"{name}_bias") if divider else ""
    try:
        spicerun.run(deck(corner, initial, runs, divider, bias), corner.folder, name)
    except spicerun.BenchError:
        if not spicerun.stalled(corner.folder, name):
            raise
        for entry in runs:
            label, *_, step = entry[:6]

            def one(size, entry=entry):
                return deck(corner, initial, [entry[:5] + (size,) + entry[6:]], divider, bias)

            spicerun.run_finer(one, step, corner.folder, f"{name}_{label}")
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def read_waves(folder, name):
    """time, differential ring output, clk, ring supply current and buffer supply current."""
    time, (outp, outn, clock, ring, buffer) = spicerun.read_table(Path(folder) / f"{name}.txt", 5)
    return time, outp - outn, clock, ring, buffer


def read_run(folder, name, vdd, skip=1, after=0.0):
    """Frequency of the ring's differential output and the ring's mean supply power, over the
    cycles after start-up, or after the time `after` where that is later."""
    time, ring, _, current, _ = read_waves(folder, name)
    edges = measure.crossings(time, ring, 0.0)
    skip = max(skip, int(np.count_nonzero(edges < after)))
    if edges.size < skip + 3:
        raise measure.MeasureError(f"{name}: only {edges.size} ring edges")
    frequency = measure.frequency(time, ring, 0.0, skip=skip)
    span = (time >= edges[skip]) & (time <= edges[-1])
    power = measure.mean_power(time[span], current[span], vdd)
    return frequency, power


def oscillates(folder, name):
    """True when the ring still toggles in the last half of the run."""
    time, ring, _, _, _ = read_waves(folder, name)
    late = time >= time[-1] / 2
    return measure.crossings(time[late], ring[late], 0.0).size >= 3


def read_duty(folder, name, vdd, start=DUTY_SETTLE):
    """clk duty cycle, ring power and buffer power of a duty run."""
    time, ring, clock, ring_current, buffer_current = read_waves(folder, name)
    duty = duty_pct(time, clock, vdd / 2, start)
    span = time >= start
    ring_power = measure.mean_power(time[span], ring_current[span], vdd)
    buffer_power = measure.mean_power(time[span], buffer_current[span], vdd)
    return duty, ring_power, buffer_power


def shift_runs(freq, label, bands, vdd, temp):
    runs = []
    for band in bands:
        middle = freq[band, MIDDLE]
        stop, step = window(0.8 * middle, 1.25 * middle)
        runs.append((f"{label}_b{band}", VCTRL[MIDDLE], band, vdd, stop, step, temp))
    return runs


def main():
    corner = spicerun.Corner()
    folder = corner.folder
    vdd, temp = corner.vdd, corner.temp
    start = {"xring.p1": 0, "xring.n1": 1, "xring.p2": 1, "xring.n2": 0}
    cpu = 0.0

    # band table, each run timed from the slowest point found so far
    freq = np.zeros((BANDS, len(VCTRL)))
    stop, step = window(*FIRST_BAND)
    cpu += simulate(corner, start, [("b0v0", VCTRL[0], 0, vdd, stop, step)], "ring_first")
    freq[0, 0] = read_run(folder, "b0v0", vdd)[0]
    floor = np.full(len(VCTRL), freq[0, 0])
    for band in range(BANDS):
        points = range(1 if band == 0 else 0, len(VCTRL))
        runs = []
        for point in points:
            stop, step = window(floor[point], 1.25 * floor[point])
            runs.append((f"b{band}v{point}", VCTRL[point], band, vdd, stop, step))
        cpu += simulate(corner, start, runs, f"ring_band{band}")
        for point in points:
            freq[band, point] = read_run(folder, f"b{band}v{point}", vdd)[0]
        floor = freq[band]

    # supply ends at the corner's temperature
    runs = shift_runs(freq, "low", SHIFT_BANDS, SUPPLY_LOW, temp)
    runs += shift_runs(freq, "high", SHIFT_BANDS, SUPPLY_HIGH, temp)
    cpu += simulate(corner, start, runs, "ring_supply")
    supply_shifts = [shift_pct(read_run(folder, f"low_b{band}", SUPPLY_LOW)[0],
                               read_run(folder, f"high_b{band}", SUPPLY_HIGH)[0], freq[band, MIDDLE])
                     for band in SHIFT_BANDS]

    # temperature ends at the corner's supply; a corner inside the range runs both ends
    ends = [end for end in TEMP_ENDS if end != temp]
    runs = []
    for end in ends:
        runs += shift_runs(freq, f"t{end:g}", SHIFT_BANDS, vdd, end)
    cpu += simulate(corner, start, runs, "ring_temp")
    temp_shifts = []
    for band in SHIFT_BANDS:
        at = {end: read_run(folder, f"t{end:g}_b{band}", vdd)[0] for end in ends}
        at.setdefault(temp, freq[band, MIDDLE])
        temp_shifts.append(shift_pct(at[TEMP_ENDS[0]], at[TEMP_ENDS[1]], freq[band, MIDDLE]))

    # start-up from forced latch states
    latch_free = 1
    for state, levels in LATCH_STATES.items():
        initial = dict(zip(RING_NODES, levels))
        checks = [(f"latch_{state}_low", LATCH_VCTRL, 0, 0.5 * freq[0, 0], freq[0, 0]),
                  (f"latch_{state}_high", vdd, BANDS - 1, freq[-1, -1], 2 * freq[-1, -1])]
        latch_runs = []
        for name, vctrl, band, slowest, fastest in checks:
            stop, step = window(slowest, fastest, cycles=8)
            latch_runs.append((name, vctrl, band, vdd, stop, step))
        cpu += simulate(corner, initial, latch_runs, f"ring_{state}")
        if not all(oscillates(folder, check[0]) for check in checks):
            latch_free = 0

    # clk duty cycle through the buffer and divide-by-2, at the lock points of 4 and 2 GHz
    duty_runs = []
    for target in DUTY_TARGETS:
        band, vctrl = lock_point(freq, target)
        stop = DUTY_SETTLE + DUTY_CYCLES / target
        duty_runs.append((f"duty{target / 1e9:g}", vctrl, band, vdd, stop, 1 / (70 * target)))
    cpu += simulate(corner, start, duty_runs, "ring_duty", divider=True)
    duty = {run[0]: read_duty(folder, run[0], vdd) for run in duty_runs}
    _, ring_power, buffer_power = duty[duty_runs[0][0]]

    write_csv(folder / "ring.csv", freq)
    kv = kv_segments(freq)
    supply_shift = worst_shift_pct(supply_shifts)
    temp_shift = worst_shift_pct(temp_shifts)
    required = reach_required_pct(top_step_pct(freq), supply_shift, temp_shift)
    reach = reach_pct(freq)
    figures = {
        "fmin_ghz": freq[0].min() / 1e9,
        "fmax_ghz": freq[-1].max() / 1e9,
        "overlap_pct": overlap_pct(freq),
        "kv_min": kv.min(),
        "kv_max": kv.max(),
        "kv_spread": kv_spread(freq),
        "band0_mid_ghz": freq[0, MIDDLE] / 1e9,
        "band15_mid_ghz": freq[-1, MIDDLE] / 1e9,
        "top_step_pct": top_step_pct(freq),
        "reach_pct": reach,
        "reach_required_pct": required,
        "reach_margin_pct": reach - required,
        "latch_free": latch_free,
        "supply_shift_pct": supply_shift,
        "temp_shift_pct": temp_shift,
        "clk_duty_min_pct": min(value[0] for value in duty.values()),
        "clk_duty_max_pct": max(value[0] for value in duty.values()),
        "power_mw": ring_power * 1e3,
        "buffer_power_mw": buffer_power * 1e3,
        "cpu_s": cpu,
    }
    for (name, vctrl, band, *_), value in zip(duty_runs, duty.values()):
        print(f"{name}: band {band}, Vctrl {vctrl:.3f} V, clk high {value[0]:.2f} %")
    for band, supply, drift in zip(SHIFT_BANDS, supply_shifts, temp_shifts):
        print(f"band {band}: supply shift {supply:+.2f} %, 0 to 100 C shift {drift:+.2f} %")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, measure.MeasureError) as exc:
        spicerun.fail(str(exc))
