#!/usr/bin/env python3
"""Ring, buffer and dividers on transistors, with p and div_rst_n from tavlok_ctrl through d_cosim.

The RTL as built runs in Icarus inside ngspice and drives, at every DVFS step, the code p and the
divider restart (div_rst_n falling with the new p, rising sixteen reference cycles later) into the
transistor dividers, and its fb input is the transistor divide-by-P. The bench supplies the rest:
the stored codes come from a calibration of the same RTL in a first Icarus-only pass against the
real-number loop model and are loaded into the code registers by a backdoor, because calibration
lasts 3,300 reference cycles (13 us) that the transistor ring cannot afford. The reference runs at
16 GHz and not 250 MHz, so that each hold costs 1 ns of ring time and not 64 ns. The ring sits at
band 15 with Vctrl at vdd, the divider's worst case (DR-9), and the logic's band is only logged.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
import divider  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import trajectory  # noqa: E402
from spicerun import BenchError  # noqa: E402

RTL = ROOT / "rtl"
CALIBRATE = ["benches/tavlok_loop_model.sv", "benches/tavlok_calibrate_tb.sv"]
TOP = "benches/tavlok_divider_logic_top.sv"

# every ordered change between the five codes once, as in the logic and model benches
ORDER = (0, 1, 0, 2, 0, 3, 0, 4, 1, 2, 1, 3, 1, 4, 2, 3, 2, 4, 3, 4, 0)
STEPS = 20
PERIODS = 2                   # fb periods checked after each release
# The dividers sit in reset through the 16-cycle hold, so its length does not bear on their count
# as long as they have stopped well before the release, which reset_quiet_ps shows.
REF_PERIOD = 0.0625e-9
RESET_CYCLES = 4              # rst_n low in the top, reference cycles
HOLD_CYCLES = 16
TIMEOUT_CYCLES = 160          # the top requests anyway when the periods do not come
POINTS = 70                   # time steps a ring cycle
COSIM_DELAY = 10e-12
GUARD = 100e-12               # an fb edge this close after the reset falls was already on its way
PRE_RUN = 1.5e-9
EVENTS = ("fb_d", "band3", "band2", "band1", "band0", "pcode2", "pcode1", "pcode0", "div_rst_d", "sel2", "sel1",
          "sel0", "bad_request", "done")
CODE_LINE = re.compile(r"^code ([0-4]) band (\d+) valid ([01])$")
FIGURE_LINE = re.compile(r"^(cal_fail|calibration_cycles|calibration_timeout) = (\d+)$")


def cpu_of(before):
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def compile_sources(top, sources, image, parameters=()):
    files = sorted(str(path) for path in RTL.glob("*.sv")) + [str(ROOT / source) for source in sources]
    if len(files) == len(sources):
        raise BenchError("no rtl/*.sv to compile")
    missing = [path for path in files if not Path(path).is_file()]
    if missing:
        raise BenchError(f"missing source {missing[0]}")
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    try:
        done = subprocess.run(command + files, capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise BenchError("iverilog not found") from exc
    errors = [line for line in done.stderr.splitlines() if "error" in line.lower()]
    if done.returncode != 0 or errors:
        raise BenchError(f"iverilog: {(errors or done.stderr.splitlines() or ['failed'])[0]}")


# calibration in Icarus

def parse_codes(text):
    """Stored codes of the calibration pass: a list of five (band, valid) pairs and the cycles it took."""
    codes = {}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        code = CODE_LINE.match(line)
        if code:
            address = int(code.group(1))
            if address in codes:
                raise BenchError(f"calibration line {number}: code {address} printed twice")
            band = int(code.group(2))
            if band > 15:
                raise BenchError(f"calibration line {number}: band {band} is not four bits")
            codes[address] = (band, int(code.group(3)))
            continue
        figure = FIGURE_LINE.match(line)
        if figure and figure.group(1) not in found:
            found[figure.group(1)] = int(figure.group(2))
            continue
        raise BenchError(f"calibration line {number} not understood: {line[:80]}")
    if "calibration_timeout" in found:
        raise BenchError("calibration did not end in the Icarus pass")
    if sorted(codes) != list(range(5)):
        raise BenchError(f"calibration printed codes {sorted(codes)}, five expected")
    if "calibration_cycles" not in found or "cal_fail" not in found:
        raise BenchError("calibration printed no calibration_cycles or cal_fail (run ended early?)")
    if found["cal_fail"] or not all(valid for _, valid in codes.values()):
        raise BenchError("calibration stored no code for some N, so its requests would be refused")
    return [codes[address] for address in range(5)], found["calibration_cycles"]


def calibrate(folder):
    image = folder / "calibrate.vvp"
    compile_sources("tavlok_calibrate_tb", CALIBRATE, image)
    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as exc:
        raise BenchError("vvp not found") from exc
    (folder / "calibrate.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"calibration pass: vvp exited {done.returncode}")
    return parse_codes(done.stdout)


# co-simulation

def packed(values, width):
    bits = "".join(format(value, f"0{width}b") for value in values)
    return f"{len(bits)}'b{bits}"


def run_length(frequency, codes):
    """An upper bound on the time the top needs for its steps, with the ring at this frequency."""
    start = (RESET_CYCLES + 4 + HOLD_CYCLES + 2) * REF_PERIOD
    live = sum((2 * PERIODS * divider.divide(code) + 2) / frequency + 2 * REF_PERIOD for code in codes)
    return 1.03 * (start + live + HOLD_CYCLES * REF_PERIOD * (len(codes) - 1)) + 0.5e-9


def deck(corner, step, stop):
    vdd = corner.vdd
    lines = [
        "* ring, buffer and dividers, with p and div_rst_n from tavlok_ctrl",
        corner.preamble(),
        f"Vdd vdd 0 {vdd}",
        "Asample [fb] [fb_d] sampler",
        f".model sampler adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "Actrl [fb_d] [band3 band2 band1 band0 pcode2 pcode1 pcode0 div_rst_d sel2 sel1 sel0 bad_request done] ctrl",
        # An output of the logic between two time points would make d_cosim cut the step back to it,
        # and Icarus, already past that time, stops with a time reversal. With a delay longer than
        # the largest time step each output is placed ahead instead.
        f'.model ctrl d_cosim simulation="ivlng" sim_args=["divider_logic.vvp"] delay={COSIM_DELAY:.3g}',
        # each line through a kit inverter, as a flop of the logic would drive it
        "Ainv0 pcode0 p0_b flip",
        "Ainv1 pcode1 p1_b flip",
        "Ainv2 pcode2 p2_b flip",
        "Ainv3 div_rst_d div_rst_b flip",
        ".model flip d_inverter(rise_delay=1p fall_delay=1p)",
        "Alines [p0_b p1_b p2_b div_rst_b] [psrc0 psrc1 psrc2 rstsrc] lines",
        f".model lines dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)",
        "Xdrp0 0 vdd psrc0 p0 INVx1_ASAP7_75t_R",
        "Xdrp1 0 vdd psrc1 p1 INVx1_ASAP7_75t_R",
        "Xdrp2 0 vdd psrc2 p2 INVx1_ASAP7_75t_R",
        "Xdrrst 0 vdd rstsrc rst_n INVx1_ASAP7_75t_R",
        # band 15 with vctrl at vdd, the divider's worst case; the logic's band is only logged
        "Xring vdd vdd vdd vdd vdd outp outn vdd 0 tavlok_ring",
        "Xbuffer outp outn clk ckdiv vdd gate_ck 0 vdd 0 tavlok_buffer",
        "Cclk clk 0 20f",
        "Xdiv2 ckdiv clk rst_n half halfb vdd 0 tavlok_div2",
        "Xdivp half p0 p1 p2 rst_n fb vdd 0 tavlok_divp",
        # the PFD's fb pin is eight fins of gate
        "Nfbn fbin fb 0 0 nmos_lvt nfin=4",
        "Nfbp fbin fb vdd vdd pmos_lvt nfin=4",
        "Cw1 half 0 {wire_cap}",
        "Cw2 halfb 0 {wire_cap}",
        "Cw3 fb 0 {wire_cap}",
        "Cw4 fbin 0 {wire_cap}",
        ".ic v(xring.p1)=0 v(xring.n1)={vdd} v(xring.p2)={vdd} v(xring.n2)=0 " + ring.bias_state(corner, vdd, vdd),
        f".tran {step:.3g} {stop:.4g} 0 {step:.3g} uic",
        ".control",
        # the A devices would drop trtol to 1 and triple the time points of a chain that the
        # divider bench runs at the default of 7
        "set xtrtol=7",
        "run",
        "wrdata codes.txt v(ckdiv) v(fb) v(rst_n) v(half)",
        f"eprvcd {' '.join(EVENTS)} > events.vcd",
        'echo "divider_logic_done = 1"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cosimulate(corner, stored, frequency):
    folder = Path(corner.folder)
    order = ORDER[:STEPS + 1]
    parameters = [
        ("RefNs", f"{REF_PERIOD * 1e9:.4g}"),
        ("Steps", STEPS),
        ("Periods", PERIODS),
        ("Timeout", TIMEOUT_CYCLES),
        ("Order", packed(list(ORDER) + [0] * (21 - len(ORDER)), 3)),
        ("Stored", packed([16 * valid + band for band, valid in stored], 5)),
    ]
    before = os.times()
    compile_sources("tavlok_divider_logic_top", [TOP], folder / "divider_logic.vvp", parameters)
    step = 1 / (POINTS * frequency)
    if step >= COSIM_DELAY:
        raise BenchError(f"time step {step * 1e12:.1f} ps is not shorter than the logic's output delay")
    stop = run_length(frequency, order)
    spicerun.run(deck(corner, step, stop), folder, "codes", expect=("divider_logic_done",))
    return cpu_of(before)


# counting

def count_segments(ring, feedback, releases, ends, codes, periods=PERIODS, guard=GUARD):
    """Ring cycles in each fb period of each segment between a divider release and the next reset.

    Returns one (counts, bad) pair a segment: bad counts the periods that are not 2P of the code
    requested for it, the periods missing from the `periods` expected, and the fb edges that came
    while the divider was held in reset."""
    releases = np.asarray(releases, dtype=float)
    ends = np.asarray(ends, dtype=float)
    ring = divider._edges(ring, "ring")
    feedback = np.asarray(feedback, dtype=float)
    if feedback.size:
        feedback = divider._edges(feedback, "fb")
    if releases.ndim != 1 or releases.size == 0 or releases.shape != ends.shape or len(codes) != releases.size:
        raise measure.MeasureError("releases, ends and codes must be equal, non-empty lists")
    if not (np.all(np.isfinite(releases)) and np.all(np.isfinite(ends))):
        raise measure.MeasureError("a release or reset time that is not finite")
    if np.any(ends <= releases) or np.any(releases[1:] <= ends[:-1]):
        raise measure.MeasureError("releases and resets do not alternate in time")
    if ring.size == 0 or ring[0] > releases[0] or ring[-1] < ends[-1]:
        raise measure.MeasureError("ring edges do not span the run")
    results = []
    for index, (release, end, code) in enumerate(zip(releases, ends, codes)):
        expected = 2 * divider.divide(code)
        edges = feedback[(feedback > release) & (feedback < end)]
        counts = []
        if edges.size >= 2:
            starts = np.searchsorted(ring, edges[:-1], side="left")
            stops = np.searchsorted(ring, edges[1:], side="left")
            counts = [int(value) for value in stops - starts]
        bad = sum(1 for count in counts if count != expected) + max(0, periods - len(counts))
        if index + 1 < releases.size:
            bad += int(np.sum((feedback > end + guard) & (feedback < releases[index + 1])))
        results.append((counts, bad))
    return results


def reset_quiet(half, releases):
    """Shortest time that the divide-by-2 output stood still before a release, over the releases
    after the first."""
    half = np.sort(np.asarray(half, dtype=float))
    quiet = np.inf
    for previous, release in zip(releases[:-1], releases[1:]):
        moving = half[(half > previous) & (half < release)]
        if moving.size == 0:
            raise measure.MeasureError(f"the divide-by-2 never moved before the release at {release * 1e9:.3f} ns")
        quiet = min(quiet, float(release - moving[-1]))
    if not np.isfinite(quiet):
        raise measure.MeasureError("no release after the first")
    return quiet


def falling(trace, name):
    if name not in trace:
        raise BenchError(f"the trace has no signal {name}")
    times, values = trace[name]
    previous = np.concatenate(([np.nan], values[:-1]))
    return times[(values == 0) & (previous == 1)]


def at_pin(crossings, events, name, limit=200e-12):
    """The crossing at the divider's pin that follows each event of the logic within limit."""
    found = []
    for event in events:
        after = crossings[(crossings >= event) & (crossings < event + limit)]
        if after.size == 0:
            raise BenchError(f"no {name} at the divider pin within {limit * 1e12:.0f} ps of {event * 1e9:.3f} ns")
        found.append(float(after[0]))
    return np.array(found)


def read_run(corner):
    """Ring and fb edges, and the segments between the releases and resets that the logic drove."""
    folder = Path(corner.folder)
    trace = trajectory.read_vcd(folder / "events.vcd")
    time, (ckdiv, feedback, pin, half) = spicerun.read_table(folder / "codes.txt", 4)
    level = corner.vdd / 2
    ring = measure.crossings(time, ckdiv, level)
    if ring.size < 2:
        raise BenchError(f"the ring made {ring.size} edges")
    finished = trajectory.rising(trace, "done")
    end = float(finished[0]) if finished.size else float(ring[-1])
    released = trajectory.rising(trace, "div_rst_d")
    released = released[released < end]
    if released.size == 0:
        raise BenchError(f"the logic never released the dividers in {time[-1] * 1e9:.1f} ns")
    taken = falling(trace, "div_rst_d")
    taken = taken[(taken > released[0]) & (taken < end)]
    if finished.size and (released.size != STEPS + 1 or taken.size != STEPS):
        raise BenchError(f"{released.size} divider releases and {taken.size} requests taken, "
                         f"{STEPS + 1} and {STEPS} expected")
    if taken.size not in (released.size - 1, released.size):
        raise BenchError(f"{released.size} divider releases against {taken.size} requests taken")
    if trajectory.rising(trace, "bad_request").size:
        raise BenchError("the logic refused a request")

    segments = []
    for release in released:
        segments.append({
            "request": trajectory.bits_at(trace, ("sel2", "sel1", "sel0"), release),
            "p": trajectory.bits_at(trace, ("pcode2", "pcode1", "pcode0"), release),
            "band": trajectory.bits_at(trace, ("band3", "band2", "band1", "band0"), release),
        })
    requested = tuple(segment["request"] for segment in segments)
    if requested != ORDER[:released.size]:
        raise BenchError(f"requests {requested} differ from the order given to the top")

    releases = at_pin(measure.crossings(time, pin, level), released, "rst_n rise")
    resets = at_pin(measure.crossings(time, pin, level, rising=False), taken, "rst_n fall")
    if resets.size < releases.size:
        resets = np.append(resets, end)
    return {
        "finished": bool(finished.size),
        "ring": ring,
        "fb": measure.crossings(time, feedback, level),
        "half": np.sort(np.concatenate([measure.crossings(time, half, level),
                                        measure.crossings(time, half, level, rising=False)])),
        "releases": releases,
        "ends": resets,
        "segments": segments,
    }


def main():
    corner = spicerun.Corner()
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = os.times()
    stored, cycles = calibrate(folder)
    cpu = cpu_of(before)

    # ring alone, for its frequency and the time step
    waves, seconds = divider.simulate(corner, [(0.0, 4)], PRE_RUN, 8e9, "ring", dividers=False)
    cpu += seconds
    ring = waves["ring"][waves["ring"] > PRE_RUN / 3]
    if ring.size < 4:
        raise measure.MeasureError(f"ring: only {ring.size} edges in the pre-run")
    frequency = (ring.size - 1) / (ring[-1] - ring[0])

    cpu += cosimulate(corner, stored, frequency)
    run = read_run(corner)
    codes = [segment["request"] for segment in run["segments"]]
    results = count_segments(run["ring"], run["fb"], run["releases"], run["ends"], codes, periods=PERIODS)

    for address, (band, valid) in enumerate(stored):
        print(f"stored code {address:03b}: band {band}, valid {valid}")
    checked = 0
    for index, (segment, (counts, bad)) in enumerate(zip(run["segments"], results)):
        checked += len(counts)
        expected = 2 * divider.divide(segment["request"])
        print(f"step {index}: n_sel {segment['request']:03b} N {expected} p {segment['p']:03b} "
              f"band {segment['band']} counts {' '.join(str(count) for count in counts) or 'none'} bad {bad}")
    errors = sum(bad for _, bad in results)
    if not run["finished"]:
        raise BenchError(f"run cut short after {len(codes)} of {STEPS + 1} codes, with {errors} bad periods "
                         "among them (a divider slower than its code?)")
    ring = run["ring"][run["ring"] > run["releases"][0]]
    entered = {code for code in codes[1:]}
    left = {code for code in codes[:-1]}
    quiet = reset_quiet(run["half"], run["releases"])
    if quiet < HOLD_CYCLES * REF_PERIOD / 2:
        raise BenchError(f"the divide-by-2 stood still only {quiet * 1e12:.0f} ps of a "
                         f"{HOLD_CYCLES * REF_PERIOD * 1e12:.0f} ps hold before a release")
    print(f"code_errors = {errors}")
    print(f"steps = {len(codes) - 1}")
    print(f"periods_checked = {checked}")
    print(f"codes_entered_and_left = {len(entered & left)}")
    print(f"reset_quiet_ps = {quiet * 1e12:.1f}")
    print(f"calibration_cycles = {cycles}")
    print(f"ring_ghz = {(ring.size - 1) / (ring[-1] - ring[0]) / 1e9:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, ValueError) as exc:
        spicerun.fail(str(exc))
