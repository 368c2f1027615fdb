#!/usr/bin/env python3
"""Ring, buffer and tavlok_clkgate on transistors through a gated DVFS step, with clk_en, band, p,
hold and vsel from tavlok_ctrl through d_cosim.

The loop is ideal. Icarus feeds the logic one fb edge a reference cycle while the dividers run,
and a behavioural Vctrl follows the logic: toward the tap's voltage while hold is high and toward
the lock voltage of the running N once it is released. The stored codes are the bands and lock
voltages of the transistor ring at the corner, found by short ring runs first. The reference runs
at its real 4 ns period from the request until two cycles after the step's change, where the order
of the gate's closing and the change is decided, and sixty-four times faster elsewhere, while the
clock is gated or merely running at a settled frequency.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import trajectory  # noqa: E402
from divider_logic import compile_sources, cpu_of, packed  # noqa: E402
from spicerun import BenchError  # noqa: E402

TOP = "benches/tavlok_gated_top.sv"
REFERENCE = 250e6
REF_NS = 4.0
FAST_NS = 0.0625
REAL_AFTER = 4                # real reference cycles after the request
DIVIDES = (8, 10, 12, 14, 16)
SHORT_SHARE = 0.45            # of the target period
CYCLES_AFTER = 6              # clk cycles kept after each lock, once the gate is open
SYNC_CYCLES = 4               # bound on the ring cycles from clk_en to an open gate
POINTS = 40                   # time steps a cycle at the fastest ring frequency
COSIM_DELAY = 10e-12
SETTLE_TAU = 0.15e-9          # behavioural Vctrl, settled well inside a fast hold of 1 ns
PROBE_VCTRL = (0.30, 0.35, 0.40)
EVENTS = ("band3", "band2", "band1", "band0", "pcode2", "pcode1", "pcode0", "hold", "vsel4", "vsel3", "vsel2",
          "vsel1", "vsel0", "clk_en_d", "rst_d", "n_req", "lock", "done")


def parse_step(text):
    try:
        old, new = (int(part) for part in text.split(":"))
    except ValueError as exc:
        raise argparse.ArgumentTypeError(f"--step takes A:B, two divide ratios, not {text}") from exc
    if old not in DIVIDES or new not in DIVIDES or old == new:
        raise argparse.ArgumentTypeError(f"--step {text}: two different N among {DIVIDES}")
    return old, new


def tap_of(volts, vdd):
    return int(np.clip(round((volts * 0.7 / vdd - 0.2525) / 0.0065), 0, 31))


def tap_volts(tap, vdd):
    return vdd * (0.2525 + 0.0065 * tap) / 0.7


# lock points of the transistor ring

def lock_points(corner, targets):
    """(band, Vctrl) for each target frequency, from ring runs at the corner, and their CPU seconds."""
    folder = Path(corner.folder)
    vdd = corner.vdd
    start = {"xring.p1": 0, "xring.n1": 1, "xring.p2": 1, "xring.n2": 0}
    stop, step = ring.window(0.8 * min(targets) / 2, 1.5 * max(targets))
    runs = [(f"band{band}", PROBE_VCTRL[1], band, vdd, stop, step) for band in range(ring.BANDS)]
    cpu = ring.simulate(corner, start, runs, "gated_bands")
    middle = np.array([ring.read_run(folder, f"band{band}", vdd)[0] for band in range(ring.BANDS)])
    chosen = [int(np.argmin(np.abs(np.log(middle / target)))) for target in targets]

    runs = []
    for band, target in zip(chosen, targets):
        stop, step = ring.window(0.8 * target, 1.25 * target)
        for vctrl in (PROBE_VCTRL[0], PROBE_VCTRL[2]):
            runs.append((f"b{band}v{vctrl:g}", vctrl, band, vdd, stop, step))
    cpu += ring.simulate(corner, start, runs, "gated_vctrl")
    points = []
    for band, target in zip(chosen, targets):
        freq = [ring.read_run(folder, f"b{band}v{PROBE_VCTRL[0]:g}", vdd)[0], middle[band],
                ring.read_run(folder, f"b{band}v{PROBE_VCTRL[2]:g}", vdd)[0]]
        row = np.log(freq)
        if np.any(np.diff(row) <= 0):
            raise BenchError(f"band {band} does not rise with Vctrl")
        if not row[0] <= np.log(target) <= row[-1]:
            raise BenchError(f"band {band} does not reach {target / 1e9:.3g} GHz between "
                             f"{PROBE_VCTRL[0]} and {PROBE_VCTRL[2]} V")
        points.append((band, float(np.interp(np.log(target), row, PROBE_VCTRL)), float(np.exp(row[-1]))))
    return points, cpu


# co-simulation

def parameters(old, new, points, vdd):
    (old_band, old_volts, _), (new_band, new_volts, _) = points
    stored = [0] * 5
    for divide, band, volts in ((old, old_band, old_volts), (new, new_band, new_volts)):
        stored[DIVIDES.index(divide)] = (1 << 9) | (tap_of(volts, vdd) << 4) | band
    open_ns = [(SYNC_CYCLES + CYCLES_AFTER) / (divide * REFERENCE) * 1e9 for divide in (old, new)]
    return [
        ("RefNs", f"{REF_NS:.4g}"),
        ("FastNs", f"{FAST_NS:.4g}"),
        ("RealAfter", REAL_AFTER),
        ("OldOpenNs", f"{open_ns[0]:.4f}"),
        ("NewOpenNs", f"{open_ns[1]:.4f}"),
        ("OldSel", DIVIDES.index(old)),
        ("NewSel", DIVIDES.index(new)),
        ("OldVolts", f"{old_volts:.5f}"),
        ("NewVolts", f"{new_volts:.5f}"),
        ("Vdd", f"{vdd:.4g}"),
        ("Stored", packed(stored, 10)),
    ]


def timeline(folder):
    """Times the top prints when run alone in Icarus, which it can be, since no analog signal
    reaches its logic."""
    try:
        done = subprocess.run(["vvp", "-n", "gated.vvp", "+dry"], capture_output=True, text=True, cwd=folder,
                              timeout=600)
    except FileNotFoundError as exc:
        raise BenchError("vvp not found") from exc
    except subprocess.TimeoutExpired as exc:
        raise BenchError("dry pass: vvp ran past 600 s") from exc
    (Path(folder) / "gated_dry.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"dry pass: vvp exited {done.returncode}")
    found = spicerun.figures(done.stdout)
    if "dry_timeout" in found:
        raise BenchError("dry pass: the top did not finish within 20 us")
    missing = [name for name in ("first_lock_ns", "request_ns", "second_lock_ns", "done_ns") if name not in found]
    if missing:
        raise BenchError("dry pass printed no " + ", ".join(missing))
    return found


def line_driver(name, node):
    """A logic line through a kit inverter, as a flop of the logic would drive it."""
    return [f"Ainv_{name} {name} {name}_b flip",
            f"Abridge_{name} [{name}_b] [{name}_src] lines",
            f"Xdrv_{name} 0 vdd {name}_src {node} INVx1_ASAP7_75t_R"]


def deck(corner, points, old, new, step, stop):
    vdd = corner.vdd
    (_, old_volts, _), (_, new_volts, _) = points
    old_code, new_code = DIVIDES.index(old), DIVIDES.index(new)
    outputs = " ".join(EVENTS)
    lines = [
        "* ring, buffer and clock gate through a gated step, with clk_en from tavlok_ctrl",
        corner.preamble(),
        f"Vdd vdd 0 {vdd}",
        "Asample [gate_en] [gate_en_d] sampler",
        f".model sampler adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        f"Actrl [gate_en_d] [{outputs}] ctrl",
        # an output between two time points would cut the step back to it, and Icarus, already
        # past that time, stops; with a delay longer than the largest step it is placed ahead
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["gated.vvp"] delay={COSIM_DELAY:.3g}',
        ".model flip d_inverter(rise_delay=1p fall_delay=1p)",
        f".model lines dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)",
    ]
    for bit in range(4):
        lines += line_driver(f"band{bit}", f"ring_band{bit}")
    lines += line_driver("clk_en_d", "clk_en")
    lines += line_driver("rst_d", "rst_n")

    # ideal loop
    levels = "pcode2 pcode1 pcode0 hold vsel4 vsel3 vsel2 vsel1 vsel0"
    lines.append(f"Alevels [{levels}] [{' '.join('a_' + name for name in levels.split())}] lines")
    tap = "+".join(f"{1 << bit}*v(a_vsel{bit})" for bit in range(5))
    code = "4*v(a_pcode2)+2*v(a_pcode1)+v(a_pcode0)"
    lines += [
        f"Bvpre vpre 0 v={vdd}*(0.2525+0.0065*({tap})/{vdd})/0.7",
        f"Btarget target 0 v={old_volts:.5f}+({new_volts - old_volts:.5f})"
        f"*(({code})/{vdd}-{old_code})/({new_code - old_code})",
        f"Bdrive drive 0 v=(v(a_hold)*v(vpre)+({vdd}-v(a_hold))*v(target))/{vdd}",
        f"Rsettle drive vctrl {SETTLE_TAU / 1e-13:.4g}",
        "Csettle vctrl 0 100f",
    ]

    # transistors
    lines += [
        "Xring vctrl ring_band0 ring_band1 ring_band2 ring_band3 outp outn vdd 0 tavlok_ring",
        "Xbuffer outp outn clk ckdiv gate_en gate_ck 0 vdd 0 tavlok_buffer",
        "Xgate clk_en rst_n ckdiv gate_ck gate_en vdd 0 tavlok_clkgate",
        "Cclk clk 0 20f",
        # the divide-by-2's clock pin and wire, as in the ring bench
        "Cckdiv ckdiv 0 2f",
        ".ic v(xring.p1)=0 v(xring.n1)={vdd} v(xring.p2)={vdd} v(xring.n2)=0 "
        f"v(vctrl)={old_volts:.5f} " + ring.bias_state(corner, old_volts, vdd, "gated_bias"),
        f".tran {step:.3g} {stop:.4g} 0 {step:.3g} uic",
        ".control",
        "set xtrtol=7",
        "run",
        "wrdata gated.txt v(clk) v(gate_en) v(vctrl)",
        f"eprvcd {' '.join(EVENTS)} > events.vcd",
        'echo "gated_done = 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# pulse counting

def pulses(time, clock, level):
    """(rise, fall) of each clk pulse, fall nan where the run ends high."""
    rises = measure.crossings(time, clock, level, rising=True)
    falls = measure.crossings(time, clock, level, rising=False)
    found = []
    for rise in rises:
        after = falls[falls > rise]
        found.append((float(rise), float(after[0]) if after.size else np.nan))
    return np.array(found, dtype=float).reshape(-1, 2)


def count_between(pulse_list, start, stop):
    """Pulses rising in (start, stop]."""
    rises = pulse_list[:, 0]
    return int(np.count_nonzero((rises > start) & (rises <= stop)))


def short_after(pulse_list, start, stop, period, share=SHORT_SHARE):
    """(pulses, short pulses) rising in (start, stop] and ending before stop; short means high for
    less than share of the period."""
    rises, falls = pulse_list[:, 0], pulse_list[:, 1]
    inside = (rises > start) & (rises <= stop) & np.isfinite(falls) & (falls <= stop)
    widths = falls[inside] - rises[inside]
    return int(widths.size), int(np.count_nonzero(widths < share * period))


def gated_figures(pulse_list, marks, periods, cycles=CYCLES_AFTER):
    """Figures of one gated step.

    marks holds first_lock, request, close, change, lock and end; close is nan where gate_en
    never fell. periods holds the old and new target periods."""
    first_lock, request, close, change, lock, end = (marks[name] for name in
                                                     ("first_lock", "request", "close", "change", "lock", "end"))
    if not first_lock < request <= change < lock < end:
        raise measure.MeasureError("first lock, request, change, lock and end are out of order")
    gated_from = change if not np.isfinite(close) else min(close, change)
    old_count, old_short = short_after(pulse_list, first_lock, request, periods[0])
    new_count, new_short = short_after(pulse_list, lock, end, periods[1])
    for count, name in ((old_count, "first"), (new_count, "second")):
        if count < cycles - 1:
            raise measure.MeasureError(f"{count} whole clk pulses after the {name} lock, "
                                       f"{cycles - 1} or more expected")
    after_request = count_between(pulse_list, request, gated_from)
    closing = pulse_list[(pulse_list[:, 0] > request) & (pulse_list[:, 0] <= gated_from)]
    closing_short = int(np.count_nonzero(np.isfinite(closing[:, 1])
                                         & (closing[:, 1] - closing[:, 0] < SHORT_SHARE * periods[0])))
    return {
        "gated_pulses": count_between(pulse_list, gated_from, lock),
        "gated_short_pulses": old_short + new_short,
        "pulses_after_request": after_request,
        "closing_short_pulses": closing_short,
        "pulses_after_lock": new_count,
        "gate_closed": int(np.isfinite(close) and close <= change),
    }


def first_after(times, start, name):
    later = np.asarray(times)[np.asarray(times) > start]
    if later.size == 0:
        raise BenchError(f"no {name} after {start * 1e9:.3f} ns")
    return float(later[0])


def changes(trace, names):
    found = []
    for name in names:
        if name not in trace:
            raise BenchError(f"the trace has no signal {name}")
        times, values = trace[name]
        previous = np.concatenate(([np.nan], values[:-1]))
        found.append(times[(values != previous) & np.isfinite(previous)])
    return np.sort(np.concatenate(found))


def read_run(corner, dry):
    folder = Path(corner.folder)
    trace = trajectory.read_vcd(folder / "events.vcd")
    time, (clock, gate, vctrl) = spicerun.read_table(folder / "gated.txt", 3)
    finished = trajectory.rising(trace, "done")
    if finished.size == 0:
        raise BenchError(f"the top did not finish in {time[-1] * 1e9:.1f} ns (dry pass: {dry['done_ns']:.1f} ns)")
    locks = trajectory.rising(trace, "lock")
    requests = trajectory.rising(trace, "n_req")
    if requests.size != 1:
        raise BenchError(f"{requests.size} requests, one expected")
    # the logic takes the request at the rising reference edge half a real period later
    request = float(requests[0]) + REF_NS * 1e-9 / 2 - 1e-12
    change = first_after(changes(trace, ("band3", "band2", "band1", "band0", "pcode2", "pcode1", "pcode0", "hold")),
                         request - 1e-12, "change of band, p or hold")
    level = corner.vdd / 2
    gate_falls = measure.crossings(time, gate, level, rising=False)
    gate_falls = gate_falls[gate_falls > request]
    lock = first_after(locks, change, "lock")
    marks = {
        "first_lock": first_after(locks, 0.0, "lock"),
        "request": request,
        "close": float(gate_falls[0]) if gate_falls.size and gate_falls[0] < lock else np.nan,
        "change": change,
        "lock": lock,
        "end": float(time[-1]),
    }
    return pulses(time, clock, level), marks, time, vctrl


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--step", type=parse_step, default=(8, 16), help="old:new divide ratio, default 8:16")
    options = parser.parse_args()
    old, new = options.step
    corner = spicerun.Corner()
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    targets = [old * REFERENCE, new * REFERENCE]

    points, cpu = lock_points(corner, targets)
    before = os.times()
    compile_sources("tavlok_gated_top", [TOP], folder / "gated.vvp", parameters(old, new, points, corner.vdd))
    dry = timeline(folder)
    stop = (dry["done_ns"] + 0.5) * 1e-9
    fastest = max(point[2] for point in points)
    step = 1 / (POINTS * fastest)
    if step >= COSIM_DELAY:
        raise BenchError(f"time step {step * 1e12:.1f} ps is not shorter than the logic's output delay")
    spicerun.run_finer(lambda size: deck(corner, points, old, new, size, stop), step, folder, "gated",
                       expect=("gated_done",))
    cpu += cpu_of(before)

    pulse_list, marks, time, vctrl = read_run(corner, dry)
    figures = gated_figures(pulse_list, marks, [1 / target for target in targets])
    settled = float(np.interp(marks["lock"], time, vctrl))
    for (band, volts, _), divide in zip(points, (old, new)):
        print(f"N {divide}: band {band}, lock at {volts:.4f} V, tap {tap_of(volts, corner.vdd)}")
    print(f"step {old} to {new}: request {marks['request'] * 1e9:.3f} ns, gate closed "
          f"{marks['close'] * 1e9:.3f} ns, change {marks['change'] * 1e9:.3f} ns, lock {marks['lock'] * 1e9:.3f} ns")
    for name, value in figures.items():
        print(f"{name} = {value}")
    if np.isfinite(marks["close"]):
        print(f"close_margin_ns = {(marks['change'] - marks['close']) * 1e9:.3f}")
    print(f"vctrl_at_lock_mv = {(settled - points[1][1]) * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, ValueError) as exc:
        spicerun.fail(str(exc))
