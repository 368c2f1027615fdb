#!/usr/bin/env python3
"""Comparator bench: input offset over 20 fixed seeds, wrong decisions at +-1 mV, kickback into a
Vctrl node held by the loop filter, supply power at ref/64, and supply power with en low."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

SEEDS = range(1, 21)
LEVELS = (0.25, 0.35, 0.45)
PERIOD = 256e-9
HIGH = 128e-9
EDGE = 20e-12
SEARCH_MV = 3.0
SEARCH_STEPS = 8
# the offset moves by up to 0.22 mV between levels (ss_hot at 0.25 V), so the outer levels search
# a narrow window
NARROW_MV = 0.5
NARROW_STEPS = 6
ORDER = (1, 0, 2)
DECISION_MV = 1.0
DECISION_SIGNS = (1, -1)
# the kickback deck holds Vctrl on a source until RELEASE, then measures over the period that
# starts just ahead of the third rising edge. The hold switch has 10 kOhm on: with 1 Ohm the
# 1 ps pole of C2 and the input gates rang under trapezoidal steps and stalled the run.
RELEASE = 100e-9
KICK_EDGE = 3
KICK_LEAD = 1e-9
# With trapezoidal steps the latch's growing mode at the clock edge defeats the step control, and
# runs stalled there (timestep too small at node clk): in the offset deck with the input within a
# few uV of the offset, and in the decision deck at ff_cold. Every deck integrates with gear, and
# the block clocks its latch through its own buffer, which ended the stalls that gear alone left.
GEAR = ".option method=gear"
FILTER_R = 3.5e3
FILTER_C1 = 20e-12
FILTER_C2 = 0.4e-12
PROBES = [
    ("dvt_in1a_mv", "@n.xdut.nin1a[delvtrand]*1e3"),
    ("dvt_in1b_mv", "@n.xdut.nin1b[delvtrand]*1e3"),
    ("dvt_in2a_mv", "@n.xdut.nin2a[delvtrand]*1e3"),
    ("dvt_la_mv", "@n.xdut.nla[delvtrand]*1e3"),
]


def clock(vdd, delay):
    """comp_clk from a logic-sized driver: low for `delay`, then 128 ns high in every 256 ns."""
    return (f"Vdrive vdrive 0 {vdd}\n"
            f"Vclkb clkb 0 pulse({vdd} 0 {delay:.4g} {EDGE} {EDGE} {HIGH - EDGE:.4g} {PERIOD:.4g})\n"
            + spicerun.driver("clk", "clkb"))


def offset_deck(corner, seed, mismatch=1):
    """Bisection on inp against inn, one clock edge a step from the operating point: over the whole
    search at the middle level, then over a narrow window around that result at the other two."""
    vdd = corner.vdd
    searches = []
    for index in ORDER:
        level = LEVELS[index]
        if index == ORDER[0]:
            window, steps = f"let lo = {-SEARCH_MV * 1e-3}\nlet hi = {SEARCH_MV * 1e-3}", SEARCH_STEPS
        else:
            window, steps = f"let lo = first - {NARROW_MV * 1e-3}\nlet hi = first + {NARROW_MV * 1e-3}", NARROW_STEPS
        searches.append(f"""setplot const
{window}
alter vn dc = {level}
repeat {steps}
  setplot const
  let mid = (lo + hi) / 2
  let level = {level} + mid
  alter vp dc = level
  tran 5p 1.5n
  let last = length(v(out)) - 1
  let split = abs(v(xdut.la)[last] - v(xdut.lb)[last])
  if split < {vdd / 2}
    let const.unresolved = const.unresolved + 1
  end
  if v(xdut.la)[last] < v(xdut.lb)[last]
    let const.hi = const.mid
  else
    let const.lo = const.mid
  end
  destroy
end
setplot const
let offset = (lo + hi) / 2 * 1e3
echo "offset{index}_mv = $&offset"
""" + ("let first = (lo + hi) / 2\n" if index == ORDER[0] else ""))
    echoes = "\n".join(f"let {name} = {expression}\necho \"{name} = $&{name}\"" for name, expression in PROBES)
    return f"""* comparator offset by bisection
.option seed={seed}
{corner.preamble()}{GEAR}
Vdd vdd 0 {vdd}
{clock(vdd, 0.5e-9)}
Vp inp 0 {LEVELS[0]}
Vn inn 0 {LEVELS[0]}
Xdut clk inp inn out vdd vdd 0 tavlok_vcomp mismatch={mismatch}

.control
op
{echoes}
setplot const
let unresolved = 0
{"".join(searches)}
setplot const
echo "unresolved = $&unresolved"
.endc
.end
"""


def decision_plan():
    """(level, difference in V, expected out) for each clock period, in order."""
    return [(level, sign * DECISION_MV * 1e-3, 1 if sign > 0 else 0)
            for level in LEVELS for sign in DECISION_SIGNS]


def decision_deck(corner):
    """One decision a period on the plan; the inputs step 16 ns after each rising edge, as the logic
    moves vsel once it has read out."""
    vdd = corner.vdd
    plan = decision_plan()
    points_p, points_n = [f"0 {plan[0][0] + plan[0][1]:.6f}"], [f"0 {plan[0][0]:.6f}"]
    for index in range(1, len(plan)):
        step = HIGH + (index - 1) * PERIOD + 16e-9
        (before, before_difference, _), (level, difference, _) = plan[index - 1], plan[index]
        points_p += [f"{step:.6e} {before + before_difference:.6f}", f"{step + 1e-9:.6e} {level + difference:.6f}"]
        points_n += [f"{step:.6e} {before:.6f}", f"{step + 1e-9:.6e} {level:.6f}"]
    stop = HIGH + len(plan) * PERIOD
    return f"""* comparator decisions at +-{DECISION_MV:g} mV
{corner.preamble()}{GEAR}
Vdd vdd 0 {vdd}
{clock(vdd, HIGH)}
Vp inp 0 pwl({" ".join(points_p)})
Vn inn 0 pwl({" ".join(points_n)})
Xdut clk inp inn out vdd vdd 0 tavlok_vcomp

.control
tran 0.2n {stop:.4e}
wrdata decisions.txt v(out) i(vdd) v(clk)
.endc
.end
"""


def kick_cases():
    """(level, inn offset in V) for each instance of the kickback deck."""
    return [(level, sign * DECISION_MV * 1e-3) for level in LEVELS for sign in (1, -1)]


def kick_deck(corner):
    """Each instance's inp sits on C2, R and C1, released from its source before the first edge."""
    vdd = corner.vdd
    parts = []
    for index, (level, offset) in enumerate(kick_cases()):
        parts.append(f"""Vl{index} l{index} 0 {level}
S{index} l{index} f{index} hold 0 release
C2_{index} f{index} 0 {{{FILTER_C2:g}*cap_scale}}
R{index} f{index} c{index} {{{FILTER_R:g}*res_scale}}
C1_{index} c{index} 0 {{{FILTER_C1:g}*cap_scale}}
Vs{index} f{index} p{index} 0
Vn{index} n{index} 0 {level + offset:.6f}
X{index} clk p{index} n{index} o{index} vdd vdd 0 tavlok_vcomp""")
    stop = HIGH + KICK_EDGE * PERIOD + KICK_LEAD
    nodes = " ".join(f"v(f{index}) i(vs{index})" for index in range(len(kick_cases())))
    return f"""* comparator kickback into a held Vctrl
{corner.preamble()}{GEAR}
.model release sw vt=0.5 vh=0.1 ron=10k roff=1e15
Vhold hold 0 pwl(0 1 {RELEASE:.4e} 1 {RELEASE + 1e-9:.4e} 0)
Vdd vdd 0 {vdd}
{clock(vdd, HIGH)}
{chr(10).join(parts)}

.control
tran 0.2n {stop:.4e}
wrdata kick.txt {nodes}
.endc
.end
"""


def off_deck(corner):
    """The comparator's operating point with en low and clk held low, as the logic leaves them asleep."""
    vdd = corner.vdd
    return f"""* comparator with en low
{corner.preamble()}
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vclkb clkb 0 {vdd}
{spicerun.driver("clk", "clkb")}Venb enb 0 {vdd}
{spicerun.driver("en", "enb")}Vp inp 0 {LEVELS[1]}
Vn inn 0 {LEVELS[1]}
Xdut clk inp inn out en vdd 0 tavlok_vcomp

.control
op
let off_supply_a = i(vdd)
let off_out_v = v(out)
echo "off_supply_a = $&off_supply_a"
echo "off_out_v = $&off_out_v"
.endc
.end
"""


def off_state(found, vdd):
    """Supply power in uW with en low, from the operating point's echoes; out must rest low."""
    for key in ("off_supply_a", "off_out_v"):
        if key not in found:
            raise measure.MeasureError(f"no figure {key}")
    power = -found["off_supply_a"] * vdd * 1e6
    if not power >= 0:
        raise measure.MeasureError(f"comparator draws {power:.3g} uW from a supply that it feeds")
    if found["off_out_v"] > 0.1 * vdd:
        raise measure.MeasureError(f"out rests at {found['off_out_v']:.3f} V with en low")
    return power


def offsets(found):
    """The three offsets of one seed in mV, from the deck's echoes."""
    values = []
    for index in range(len(LEVELS)):
        key = f"offset{index}_mv"
        if key not in found:
            raise measure.MeasureError(f"no figure {key}")
        values.append(found[key])
    middle = values[ORDER[0]]
    if abs(middle) >= SEARCH_MV * (1 - 2.0 ** -SEARCH_STEPS) * 0.999:
        raise measure.MeasureError(f"offset at {LEVELS[ORDER[0]]} V is outside the +-{SEARCH_MV:g} mV search")
    for index in ORDER[1:]:
        if abs(values[index] - middle) >= NARROW_MV * (1 - 2.0 ** -NARROW_STEPS) * 0.999:
            raise measure.MeasureError(f"offset at {LEVELS[index]} V is more than {NARROW_MV:g} mV from the one "
                                       f"at {LEVELS[ORDER[0]]} V")
    return values


def offset_figures(table):
    """3 sigma of the seeds and 3 times the worst seed, at the worst level, in mV.

    table holds one row a seed and one column a level; each seed is one draw of a one-sigma spread."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(LEVELS):
        raise measure.MeasureError("the offset table needs two seeds or more and one column a level")
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError("an offset that is not finite")
    sigma = np.std(table, axis=0, ddof=1)
    return {
        "offset_3sigma_mv": float(3 * np.max(sigma)),
        "offset_worst_mv": float(3 * np.max(np.abs(table))),
        "offset_mean_mv": float(np.mean(table[:, np.argmax(sigma)])),
    }


def own_draws(draws):
    measure.own_draws(draws, [name for name, _ in PROBES])


def decisions(time, out, clk, vdd, plan):
    """(wrong decisions, level of out before the first edge) from out sampled 1 ns before each falling edge."""
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    rising = measure.crossings(time, clk, vdd / 2, rising=True)
    if rising.size < len(plan):
        raise measure.MeasureError(f"{rising.size} clock edges for {len(plan)} decisions")
    samples = np.interp(rising[:len(plan)] + HIGH - 1e-9, time, out)
    start = float(np.interp(rising[0] - 1e-9, time, out))
    wrong = 0
    for sample, (_, _, expected) in zip(samples, plan):
        if min(sample, vdd - sample) > 0.1 * vdd:
            wrong += 1
        elif (sample > vdd / 2) != bool(expected):
            wrong += 1
    return wrong, start


def power_uw(time, supply, clk, vdd):
    """Mean supply power over the whole clock periods from the second rising edge on, in uW."""
    time, supply = np.asarray(time, dtype=float), np.asarray(supply, dtype=float)
    rising = measure.crossings(time, clk, vdd / 2, rising=True)
    if rising.size < 3:
        raise measure.MeasureError("fewer than three clock edges in the power window")
    window = (time >= rising[1]) & (time <= rising[-1])
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("too few points in the power window")
    power = measure.mean_power(time[window], supply[window], vdd)
    if not power > 0:
        raise measure.MeasureError(f"comparator power of {power * 1e6:.3g} uW")
    return power * 1e6


def kick(time, value, current, start, period=PERIOD):
    """(peak move of Vctrl in mV, peak charge in fC) over one period from `start`.

    The move is taken from the value at `start`; the charge is the running integral of the current
    into inp with its mean over the period (the gate leakage) taken off."""
    time, value, current = (np.asarray(item, dtype=float) for item in (time, value, current))
    if time[0] > start or time[-1] < start + period * 0.999:
        raise measure.MeasureError("the waveform does not cover the kickback period")
    window = (time >= start) & (time <= start + period)
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("too few points in the kickback period")
    t, v, i = time[window], value[window], current[window]
    base = np.interp(start, time, value)
    move = float(np.max(np.abs(v - base))) * 1e3
    steps = np.diff(t)
    leak = np.trapezoid(i, t) / (t[-1] - t[0])
    charge = np.concatenate([[0.0], np.cumsum((i[1:] + i[:-1]) / 2 * steps)]) - leak * (t - t[0])
    return move, float(np.max(np.abs(charge))) * 1e15


def mismatch(corner):
    """The 20 seeds' offsets at each level, and the runs' CPU seconds."""
    def seed_run(seed):
        deck = offset_deck(corner, seed)
        expect = [name for name, _ in PROBES] + [f"offset{index}_mv" for index in range(len(LEVELS))]
        return spicerun.run(deck, corner.folder / f"seed{seed}", "vcomp_offset", expect=expect + ["unresolved"])

    runs = spicerun.together(*[lambda seed=seed: seed_run(seed) for seed in SEEDS])
    table, draws = [], []
    for seed, (found, _, _) in zip(SEEDS, runs):
        if found["unresolved"] != 0:
            raise measure.MeasureError(f"seed {seed}: the latch did not resolve within 1 ns of an edge")
        table.append(offsets(found))
        draws.append(found)
    own_draws(draws)
    return table, sum(run[2] for run in runs)


def print_mismatch(table):
    for seed, row in zip(SEEDS, table):
        print(f"seed {seed}: " + ", ".join(f"{value:+.4f} mV at {level} V" for level, value in zip(LEVELS, row)))
    result = offset_figures(table)
    for name in ("offset_3sigma_mv", "offset_worst_mv", "offset_mean_mv"):
        print(f"{name} = {result[name]:.4g}")


def nominal(corner):
    """Decisions, supply power and kickback figures of the nominal comparator, and the runs' CPU seconds."""
    folder = corner.folder
    runs = spicerun.together(lambda: spicerun.run(decision_deck(corner), folder, "vcomp_decisions"),
                             lambda: spicerun.run(kick_deck(corner), folder, "vcomp_kick"),
                             lambda: spicerun.run(off_deck(corner), folder, "vcomp_off",
                                                  expect=["off_supply_a", "off_out_v"]))
    plan = decision_plan()
    time, (out, supply, clk) = spicerun.read_table(folder / "decisions.txt", 3)
    wrong, start = decisions(time, out, clk, corner.vdd, plan)
    if start > 0.1 * corner.vdd:
        raise measure.MeasureError(f"out starts at {start:.3f} V, not low, before the first edge")
    power = power_uw(time, supply, clk, corner.vdd)

    cases = kick_cases()
    time, columns = spicerun.read_table(folder / "kick.txt", 2 * len(cases))
    edge = HIGH + (KICK_EDGE - 1) * PERIOD - KICK_LEAD
    kicks = [kick(time, columns[2 * index], columns[2 * index + 1], edge) for index in range(len(cases))]
    off = off_state(runs[2][0], corner.vdd)
    return ({"wrong": wrong, "start": start, "power": power, "cases": cases, "kicks": kicks, "off": off,
             "off_out": runs[2][0]["off_out_v"]}, sum(run[2] for run in runs))


def print_nominal(found):
    for (level, offset), (move, charge) in zip(found["cases"], found["kicks"]):
        print(f"kick at {level} V, inn {offset * 1e3:+.0f} mV: {move * 1e3:.3f} uV, {charge:.4f} fC")
    print(f"kickback_mv = {max(move for move, _ in found['kicks']):.4g}")
    print(f"kick_charge_fc = {max(charge for _, charge in found['kicks']):.4g}")
    print(f"decisions = {found['wrong']}")
    print(f"start_v = {found['start']:.4g}")
    print(f"power_uw = {found['power']:.4g}")
    print(f"off_power_uw = {found['off']:.4g}")
    print(f"off_out_v = {found['off_out']:.4g}")


def main(argv):
    # the mismatch seeds are a bench of their own, since their row is read at the typical corner only
    if argv not in ([], ["--mismatch"]):
        spicerun.fail("usage: vcomp.py [--mismatch]")
    try:
        corner = spicerun.Corner()
        if argv:
            table, cpu = mismatch(corner)
        else:
            found, cpu = nominal(corner)
    except (spicerun.BenchError, measure.MeasureError) as exc:
        spicerun.fail(f"vcomp: {exc}")
    if argv:
        print_mismatch(table)
    else:
        print_nominal(found)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
