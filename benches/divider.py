#!/usr/bin/env python3
"""Divider chain driven by the ring at its top band with Vctrl at vdd."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

RELEASE = 1.5e-9              # rst_n rises here, once the ring runs
SCHEDULE = [4, 0, 4, 3, 2, 1]  # codes in the order visited; 100 -> 000 -> 100 comes first
HOLD = 2                      # fb periods spent at each code
GUARD = 0.3e-9                # a change this close to an fb edge may land on either side
POWER_CODE = 4                # N = 16
DATASHEET_CLOCK = 4e9
PRE_RUN = 3e-9                # ring alone, to place the code changes mid-period; at ss, 0 C it
                              # first toggles ckdiv after 0.7 ns, so the edges are counted from 1 ns


def divide(code):
    """P for a code p = P - 4; the unused codes 101 to 111 count as 8."""
    if not 0 <= code <= 7:
        raise ValueError(f"code {code} is not three bits")
    return 8 if code >= 4 else code + 4


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{name} edges must be a finite 1-D list")
    if np.any(np.diff(values) <= 0):
        raise measure.MeasureError(f"{name} edges do not increase")
    return values


def cycle_counts(ring, feedback):
    """Ring cycles in each fb period, counted as ring edges in [fb_k, fb_k+1)."""
    ring = _edges(ring, "ring")
    feedback = _edges(feedback, "fb")
    if feedback.size < 2:
        raise measure.MeasureError(f"only {feedback.size} fb edges, two or more needed")
    if ring.size == 0 or ring[0] > feedback[0] or ring[-1] < feedback[-1]:
        raise measure.MeasureError("ring edges do not span the fb edges")
    starts = np.searchsorted(ring, feedback[:-1], side="left")
    ends = np.searchsorted(ring, feedback[1:], side="left")
    return ends - starts


def code_at(schedule, time):
    """Code in force at a time; schedule holds (time, code) pairs in time order."""
    code = schedule[0][1]
    for start, value in schedule:
        if start <= time:
            code = value
    return code


def count_errors(ring, feedback, schedule, guard=GUARD):
    """fb periods whose count is neither 2P of the code in force at its start nor,
    within guard of a change, 2P of the code on the other side of it."""
    if not schedule:
        raise measure.MeasureError("empty code schedule")
    counts = cycle_counts(ring, feedback)
    errors = 0
    for start, count in zip(_edges(feedback, "fb")[:-1], counts):
        allowed = {2 * divide(code_at(schedule, start + shift)) for shift in (-guard, 0.0, guard)}
        if count not in allowed:
            errors += 1
    return errors


def edge_delay(ring, half, feedback):
    """Mean delay from the ring edge that starts each fb edge to that fb edge.

    Each fb edge is traced to the last q edge before it and that q edge to the last ring
    edge before it, so a delay longer than one ring cycle is still read right."""
    ring = _edges(ring, "ring")
    half = _edges(half, "q")
    feedback = _edges(feedback, "fb")
    delays = []
    for edge in feedback:
        previous_half = half[half < edge]
        if previous_half.size == 0:
            raise measure.MeasureError("an fb edge with no q edge before it")
        previous_ring = ring[ring < previous_half[-1]]
        if previous_ring.size == 0:
            raise measure.MeasureError("a q edge with no ring edge before it")
        delays.append(edge - previous_ring[-1])
    if not delays:
        raise measure.MeasureError("no fb edges")
    return float(np.mean(delays))


def release_edge(ring, half, feedback, release):
    """Which ring edge after rst_n rises (1 = the first) starts the first fb edge."""
    ring = _edges(ring, "ring")
    half = _edges(half, "q")
    first = _edges(feedback, "fb")
    first = first[first > release]
    if first.size == 0:
        raise measure.MeasureError("no fb edge after the release")
    previous_half = half[(half > release) & (half < first[0])]
    if previous_half.size == 0:
        raise measure.MeasureError("no q edge between the release and the first fb edge")
    return int(np.sum((ring > release) & (ring < previous_half[-1])))


def supply_power(time, current, ring, feedback, start, stop, vdd, code=POWER_CODE):
    """Mean power of the dividers' supplies and the ring frequency over the whole fb periods
    between start and stop, each of which must count 2P ring cycles of the code."""
    feedback = _edges(feedback, "fb")
    inside = feedback[(feedback > start) & (feedback < stop)]
    if inside.size < 2:
        raise measure.MeasureError(f"{inside.size} fb edges in the power window, two or more needed")
    counts = cycle_counts(ring, inside)
    if np.any(counts != 2 * divide(code)):
        raise measure.MeasureError(f"power window counts {list(counts)} ring cycles, not {2 * divide(code)}")
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise measure.MeasureError("supply current and time differ in length")
    span = (time >= inside[0]) & (time <= inside[-1])
    power = measure.mean_power(time[span], current[span], vdd)
    if not power > 0:
        raise measure.MeasureError(f"divider supply power of {power * 1e6:.3g} uW")
    frequency = counts.sum() / (inside[-1] - inside[0])
    return power, frequency


def deck(corner, schedule, stop, step, name, dividers=True):
    vdd = corner.vdd
    lines = [
        "* divider chain on the ring at band 15, vctrl at vdd",
        corner.preamble(),
        f"Vdd vdd 0 {vdd}",
        f"Vrst rstsrc 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + 20e-12:.4e} 0)",
        "Xdrrst 0 vdd rstsrc rst_n INVx1_ASAP7_75t_R",
    ]
    for bit in range(3):
        points = []
        for index, (time, code) in enumerate(schedule):
            level = 0 if (code >> bit) & 1 else vdd
            if index:
                points.append(f"{time:.4e} {points[-1].split()[1]}")
                points.append(f"{time + 20e-12:.4e} {level}")
            else:
                points.append(f"0 {level}")
        lines.append(f"Vp{bit} psrc{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Xdrp{bit} 0 vdd psrc{bit} p{bit} INVx1_ASAP7_75t_R")
    lines += [
        "Xring vdd vdd vdd vdd vdd outp outn vdd 0 tavlok_ring",
        "Xbuffer outp outn clk ckdiv vdd gate_ck 0 vdd 0 tavlok_buffer",
        "Cclk clk 0 20f",
    ]
    if dividers:
        lines += [
            f"Vdiv2 vdiv2 0 {vdd}",
            f"Vdivp vdivp 0 {vdd}",
            "Xdiv2 ckdiv clk rst_n half halfb vdiv2 0 tavlok_div2",
            "Xdivp half p0 p1 p2 rst_n fb vdivp 0 tavlok_divp",
            "Xfbload vdd fb vdd lup lupb ldn ldnb lupw ldnw vdd 0 tavlok_pfd",
        ]
        probes = "v(ckdiv) v(half) v(fb) v(rst_n) i(vdiv2) i(vdivp)"
    else:
        lines += ["Cdiv ckdiv 0 1f", "Cckb clk 0 0.2f"]
        probes = "v(ckdiv) v(ckdiv) v(ckdiv) v(rst_n)"
    lines += [
        "Cw1 half 0 {wire_cap}",
        "Cw2 halfb 0 {wire_cap}",
        "Cw3 fb 0 {wire_cap}",
        # the run starts from the ring's initial state with every other node at zero
        ".ic v(xring.p1)=0 v(xring.n1)={vdd} v(xring.p2)={vdd} v(xring.n2)=0 " + ring.bias_state(corner, vdd, vdd),
        f".tran {step:.3g} {stop:.4g} 0 {step:.3g} uic",
        ".control",
        "run",
        f"wrdata {name}.txt {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, schedule, stop, fastest, name, dividers=True):
    """One run; a run that stalls on a collapsed time step is repeated at a third of the step."""
    step = 1 / (70 * fastest)
    before = os.times()
    spicerun.run_finer(lambda size: deck(corner, schedule, stop, size, name, dividers), step, corner.folder, name)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    time, values = spicerun.read_table(Path(corner.folder) / f"{name}.txt", 6 if dividers else 4)
    ring, half, feedback, reset = values[:4]
    level = corner.vdd / 2
    waves = {
        "ring": measure.crossings(time, ring, level),
        "half": measure.crossings(time, half, level),
        "fb": measure.crossings(time, feedback, level),
        "release": measure.crossings(time, reset, level),
    }
    if dividers:
        waves["time"] = time
        waves["supply"] = values[4] + values[5]
        if waves["release"].size != 1:
            raise measure.MeasureError(f"{name}: rst_n rises {waves['release'].size} times")
        waves["release"] = float(waves["release"][0])
        waves["fb"] = waves["fb"][waves["fb"] > waves["release"]]
    return waves, cpu


def main():
    corner = spicerun.Corner()

    # ring alone, for its frequency
    waves, cpu = simulate(corner, [(0.0, 4)], PRE_RUN, 8e9, "ring", dividers=False)
    ring = waves["ring"][waves["ring"] > PRE_RUN / 3]
    if ring.size < 4:
        raise measure.MeasureError(f"ring: only {ring.size} edges in the pre-run")
    frequency = (ring.size - 1) / (ring[-1] - ring[0])

    # every code in turn, each change placed mid-period
    # the first fb edge comes about two ring cycles after the release
    schedule = []
    time = RELEASE + 2 / frequency
    for code in SCHEDULE:
        schedule.append((time if schedule else 0.0, code))
        time += (HOLD + 0.5) * 2 * divide(code) / frequency
    waves, seconds = simulate(corner, schedule, time, max(frequency, 8e9), "codes")
    cpu += seconds
    expected = HOLD * len(SCHEDULE)
    if waves["fb"].size < expected:
        raise measure.MeasureError(f"codes run: {waves['fb'].size} fb edges, {expected} needed")
    ring = waves["ring"][waves["ring"] > waves["release"]]
    counted = (ring.size - 1) / (ring[-1] - ring[0])
    errors = count_errors(waves["ring"], waves["fb"], schedule)
    first = release_edge(waves["ring"], waves["half"], waves["fb"], waves["release"])
    delay = edge_delay(waves["ring"], waves["half"], waves["fb"][waves["fb"] < schedule[1][0] - GUARD])

    # dividers alone at N = 16, on the second visit to its code, clear of the release
    visit = SCHEDULE.index(POWER_CODE, 1)
    power, clock = supply_power(waves["time"], waves["supply"], waves["ring"], waves["fb"],
                                schedule[visit][0], schedule[visit + 1][0], corner.vdd)

    print(f"count_errors = {errors}")
    print(f"ring_ghz = {counted / 1e9:.4f}")
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"release_edge = {first}")
    print(f"power_uw = {power * 1e6:.4g}")
    # the bench clocks the chain from band 15 at Vctrl = vdd, far above 4 GHz, and every node of
    # the chain toggles at a fixed fraction of the ring, so its power is scaled with the clock
    print(f"power_4ghz_uw = {power * DATASHEET_CLOCK / clock * 1e6:.4g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.BenchError, measure.MeasureError, ValueError) as exc:
        spicerun.fail(str(exc))
