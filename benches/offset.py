#!/usr/bin/env python3
"""Static phase offset of the transistor PFD and pump over Vctrl, from the net charge per cycle."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402

PERIOD = 4e-9
VCTRL = (0.25, 0.30, 0.35, 0.40, 0.45)
SKEWS = (-20e-12, 20e-12)
WARMUP = 2                     # reference cycles before the one measured
MEASURED = 1
FIRST_RISE = 3e-9
EDGE = 20e-12


def deck(corner, vctrl, skews=SKEWS):
    """One run per skew at one Vctrl, the filter preset there and the pump in lock at the 0.35 V tap."""
    vdd = corner.vdd
    stop = FIRST_RISE + (WARMUP + MEASURED + 0.5) * PERIOD
    delay = FIRST_RISE - PERIOD / 2
    high = PERIOD / 2 - EDGE

    def pulse(shift):
        return f"0 {vdd} {delay + shift:.6e} {EDGE} {EDGE} {high:.6e} {PERIOD:.6e}"

    runs = []
    for index, skew in enumerate(skews):
        runs.append(f"alter @Vfbin[pulse] = [ {pulse(skew)} ]\n"
                    f"tran 10p {stop:.6e} 0 100p\n"
                    f"wrdata charge{index}.txt v(ref) v(fb) i(Vpump) i(Vleak)\n"
                    f"echo \"done_{index} = 1\"")
    runs = "\n".join(runs)
    # ref and fb idle high, as in the loop, and rise at FIRST_RISE and every period after
    return f"""* pfd and pump offset at vctrl {vctrl}
{corner.preamble()}{spicerun.SHUNT}
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vrefin refin 0 pulse({pulse(0)})
Vfbin fbin 0 pulse({pulse(0)})
{spicerun.driver("ref", "refin")}{spicerun.driver("fb", "fbin")}
Ven en 0 {vdd}
Vsel0 vsel0 0 {vdd}
Vsel1 vsel1 0 {vdd}
Vsel2 vsel2 0 {vdd}
Vsel3 vsel3 0 {vdd}
Vsel4 vsel4 0 0
Vhold hold 0 0
Vpark park 0 0
Xpfd ref fb park up upb dn dnb up_wide dn_wide vdd 0 tavlok_pfd
Cupw up_wide 0 1f
Cdnw dn_wide 0 1f
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias
Xpump up upb dn dnb pout c1 ibias vdd 0 tavlok_pump
Xfilter out c1 hold vfilter vdd 0 tavlok_filter

* sense points: pump into out, and the hold switches' leakage to vpre
Vpump pout out 0
Vleak vpre vfilter 0
.ic v(out)={vctrl} v(c1)={vctrl}

.control
{runs}
.endc
.end
"""


def cycle_charge(time, current, starts, period=PERIOD):
    """Charge per period of a current, each period from one start time."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise measure.MeasureError("time and current must be equal 1-D arrays")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("garbled current waveform")
    charges = []
    for start in starts:
        if start < time[0] or start + period > time[-1]:
            raise measure.MeasureError(f"period from {start * 1e9:.3f} ns lies outside the run")
        inside = (time > start) & (time < start + period)
        points = np.concatenate([[start], time[inside], [start + period]])
        values = np.interp(points, time, current)
        charges.append(np.trapezoid(values, points))
    return np.array(charges)


def zero_skew(skews, charges):
    """Skew at which a straight line through (skew, charge) crosses zero charge."""
    skews, charges = np.asarray(skews, dtype=float), np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.size < 2:
        raise measure.MeasureError("two skews or more are needed, each with its charge")
    if not np.all(np.isfinite(skews)) or not np.all(np.isfinite(charges)):
        raise measure.MeasureError("a skew or a charge that is not finite")
    if np.ptp(skews) <= 0:
        raise measure.MeasureError("the skews must differ")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise measure.MeasureError("net charge does not rise as fb lags ref")
    return -intercept / slope, slope


def worst_offset(offsets):
    """(largest magnitude, its Vctrl) from (vctrl, offset) pairs."""
    offsets = list(offsets)
    if not offsets:
        raise measure.MeasureError("no Vctrl point was run")
    for vctrl, value in offsets:
        if not np.isfinite(value):
            raise measure.MeasureError(f"no offset at {vctrl} V")
    vctrl, value = max(offsets, key=lambda item: abs(item[1]))
    return abs(value), vctrl


def measure_point(folder, vdd, count):
    """Skews at the PFD inputs and net charge per cycle, from each run at one Vctrl."""
    skews, charges = [], []
    for index in range(count):
        time, (ref, fb, pump_current, leak) = spicerun.read_table(Path(folder) / f"charge{index}.txt", 4)
        ref_edges = measure.crossings(time, ref, vdd / 2)
        fb_edges = measure.crossings(time, fb, vdd / 2)
        ref_edges = ref_edges[ref_edges > FIRST_RISE - PERIOD / 4]
        if ref_edges.size < WARMUP + MEASURED:
            raise BenchError(f"run {index}: {ref_edges.size} reference edges")
        measured = ref_edges[WARMUP:WARMUP + MEASURED]
        skew = np.mean(measure.edge_offsets(measured, fb_edges))
        starts = measured - PERIOD / 2
        charge = np.mean(cycle_charge(time, pump_current + leak, starts))
        skews.append(skew)
        charges.append(charge)
    return np.array(skews), np.array(charges)


def main():
    corner = spicerun.Corner()
    cpu = 0.0
    offsets = []
    for vctrl in VCTRL:
        folder = corner.folder / f"v{int(round(vctrl * 1000))}"
        expect = [f"done_{index}" for index in range(len(SKEWS))]
        _, _, seconds = spicerun.run(deck(corner, vctrl), folder, "offset", expect=expect)
        cpu += seconds
        skews, charges = measure_point(folder, corner.vdd, len(SKEWS))
        offset, slope = zero_skew(skews, charges)
        offsets.append((vctrl, offset))
        for skew, charge in zip(skews, charges):
            print(f"v{vctrl:.2f} skew {skew * 1e12:7.2f} ps: {charge * 1e15:8.4f} fC")
        print(f"offset_{int(round(vctrl * 100))}_ps = {offset * 1e12:.3f}")
        print(f"slope_{int(round(vctrl * 100))}_ua = {slope * 1e6:.2f}")
    worst, where = worst_offset(offsets)
    print(f"static_offset_vctrl = {where:.2f}")
    print(f"static_offset_ps = {worst * 1e12:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, IndexError) as exc:
        spicerun.fail(f"offset: {exc}")
