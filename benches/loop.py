"""Transistor runs of the loop bench: the settling run and the ten-cycle run at one corner."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "tavlok_vco.osdi"
REFERENCE = 250e6
DIVIDE = 16
LOW_DIVIDE = 8
TARGET = REFERENCE * DIVIDE
# the ten-cycle run stays at N = 16. An N = 8 run would cost about as much again, and N = 8
# is covered by its own settling run
CODE = 4                      # p = P - 4, so 100 selects P = 8
BLOCKS = ["tavlok_pfd", "tavlok_pump", "tavlok_filter", "tavlok_bias", "tavlok_ring", "tavlok_buffer",
          "tavlok_clkgate", "tavlok_div2", "tavlok_divp"]
SETTLE_TIME = 500e-9
# the N = 8 run feeds no cycle-by-cycle comparison, so it is 100 ns shorter than the N = 16 run.
# At tt its static error read 2.50 ps against 2.48 ps from a 500 ns run
LOW_SETTLE_TIME = 400e-9
FIRST_RISE = 3e-9
# a 200 ps limit once stopped the tt run at 73 ns ("timestep too small" on ref). The stall has not
# come back with the present blocks and its cause was not found, so the limit stays. It costs 2 %
# of the run at tt and 6 % at ff_cold
SETTLE_STEP = "100p"
STEP = 100e-12
DRIVER = 16e-12               # the bench's reference inverter at tt
LAG = 25e-12                  # the ten-cycle run's first error, well above the static error
# the divider is released once the ring's bias has settled from the forced start, which takes
# about 6 ns, and after the reference's first possible edge half a period into the run
RELEASE = 6.05e-9
FIND = 1.0e-9                 # parked pass past the release, enough for the first feedback edge
CYCLES = 10.25                # ten-cycle run length in reference periods, from the first compared edge
# reltol=2e-4 in place of the configuration's 1e-4 takes the ten-cycle run from 1.5 ps steps
# toward its 5 ps limit. At reltol=1e-3 with a 10 ps limit a Newton iterate turns to NaN on an
# edge of the buffer's divider clock, the OSDI devices start every retry from it, and the step
# collapses. That starts in the buffer and not in this deck, so the tolerance and limit stay.
# With the rebuilt ring the operating point at ff_cold meets the same NaN with the divider in
# reset and its clock at the buffer's mid-rail bias. abstol 10 pA and vntol 10 uV in place of
# 1 pA and 1 uV let it converge. This is a tolerance chosen to pass, not a mended cause.
TEN_SOLVER = ".option reltol=2e-4 abstol=1e-11 vntol=1e-5"


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def logic_sources(vdd, **levels):
    lines = []
    for name, level in levels.items():
        lines.append(f"V{name} {name} 0 {vdd if level else 0}")
    return "\n".join(lines)


def reference(corner, first_rise, name="ref"):
    """250 MHz reference through an inverter on the bench supply, idling high."""
    vdd = corner.vdd
    period = 1 / REFERENCE
    delay = first_rise - period / 2
    if delay < -1e-15:
        raise BenchError("the first reference edge must come half a period after the start")
    return (f"Vdrive vdrive 0 {vdd}\n"
            f"V{name}in {name}in 0 pulse(0 {vdd} {max(delay, 0):.6e} 20p 20p {period / 2 - 20e-12} {period})\n"
            + spicerun.driver(name, f"{name}in"))


# block runs

# settling run

def settle_deck(corner, f0, kv, kv2, vlock, first_rise, divide=DIVIDE, name="settle", stop=SETTLE_TIME):
    vdd = corner.vdd
    # feedback edges STEP after the reference edges, as the PFD sees them, so the reference
    # driver's own delay is added
    phase = (-(first_rise + DRIVER + STEP) * REFERENCE) % 1
    return f"""* settling run: transistor pfd, pump, filter and bias, fitted oscillator
{corner.preamble()}
Vdd vdd 0 {vdd}
{reference(corner, first_rise)}
{logic_sources(vdd, en=1, vsel0=1, vsel1=1, vsel2=1, vsel3=1, vsel4=0, hold=0, park=0)}
Xpfd ref fb park up upb dn dnb up_wide dn_wide vdd 0 tavlok_pfd
Xpump up upb dn dnb vctrl c1 ibias vdd 0 tavlok_pump
Xfilter vctrl c1 hold vpre vdd 0 tavlok_filter
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias
Nvco vctrl fb tavlok_vco_fit
.model tavlok_vco_fit tavlok_vco f0={f0:.6e} v0=0.35 kv={kv:.6f} kv2={kv2:.6f} ndiv={divide} vhigh={vdd} phase0={phase:.6f}
.ic v(vctrl)={vlock} v(c1)={vlock}
.save v(ref) v(fb) v(vctrl)
.tran 20p {stop} 0 {SETTLE_STEP}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vctrl)
echo "settle_done = 1"
.endc
.end
"""


def settle_figures(time, ref, fb, vdd):
    """Per-cycle phase error, the settling time and the static phase error."""
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    period = 1 / REFERENCE
    ref_edges = ref_edges[(ref_edges > fb_edges[0] - period / 2) & (ref_edges < fb_edges[-1] + period / 2)] \
        if fb_edges.size else ref_edges
    if ref_edges.size < 20 or fb_edges.size < 20:
        raise BenchError("settling run: too few edges")
    errors = measure.edge_offsets(ref_edges, fb_edges)
    periods = np.diff(fb_edges)
    bad_phase = np.abs(errors) > 20e-12
    bad_frequency = np.concatenate([np.abs(periods / period - 1) > 1e-3, [False]])
    bad_frequency = bad_frequency[:fb_edges.size]
    bad_times = list(ref_edges[bad_phase]) + list(fb_edges[bad_frequency])
    last_bad = max(bad_times) if bad_times else ref_edges[0]
    settle = last_bad - ref_edges[0]
    tail = ref_edges > ref_edges[-1] - 100e-9
    static = float(np.mean(errors[tail]))
    settled = bool(settle < (ref_edges[-1] - ref_edges[0]) - 100e-9)
    return errors, ref_edges, settle, static, settled


# ten-cycle run

TEN_WAVES = ("v(ref)", "v(fb)", "v(xpll.outp)", "v(xpll.outn)", "i(vdd)", "v(xpll.up)", "v(xpll.dn)", "v(xpll.c1)")


def ten_deck(corner, band, vlock, delay, park_until, stop):
    vdd = corner.vdd
    band_levels = bits(band, 4)
    code = bits(CODE, 3)
    sources = logic_sources(vdd, en=1, vsel0=1, vsel1=1, vsel2=1, vsel3=1, vsel4=0, hold=0, clk_en=1,
                            comp_clk=0, band0=band_levels[0], band1=band_levels[1], band2=band_levels[2],
                            band3=band_levels[3], p0=code[0], p1=code[1], p2=code[2], sleep=0)
    waves = " ".join(TEN_WAVES)
    return f"""* ten reference cycles on transistors
{corner.preamble()}{TEN_SOLVER}
.include {ROOT / "blocks" / "tavlok_pll.sp"}
Vdd vdd 0 {vdd}
{reference(corner, delay)}
{sources}
Vpark park 0 pwl(0 {vdd} {park_until} {vdd} {park_until + 20e-12} 0)
Vrst rst_n 0 pwl(0 0 {RELEASE} 0 {RELEASE + 20e-12} {vdd})
Xpll ref clk fb vctrl en vsel0 vsel1 vsel2 vsel3 vsel4 hold park rst_n clk_en band0 band1 band2 band3 p0 p1 p2
+ up_wide dn_wide comp_clk comp_out sleep vdd 0
+ tavlok_pll
Cclk clk 0 20f
.ic v(vctrl)={vlock} v(xpll.c1)={vlock} v(xpll.outp)=0 v(xpll.outn)={vdd}
+ v(xpll.xbuffer.a0)=0 v(xpll.xbuffer.b0)=0
.save {waves}
.tran 5p {stop} 0 5p
.control
run
wrdata ten.txt {waves}
echo "ten_done = 1"
.endc
.end
"""


def first_feedback_edge(time, fb, vdd):
    """The divider's first feedback edge after its reset is released."""
    edges = measure.crossings(time, fb, vdd / 2)
    edges = edges[edges > RELEASE]
    if edges.size == 0:
        raise BenchError("find pass: no feedback edge after the divider's reset")
    return float(edges[0])


def ring_counts(time, ring, fb, vdd):
    """Rising zero crossings of the ring's differential output between consecutive feedback rising edges.

    The ring swings from 0 to its starved top, well under vdd/2, so its edges are read where
    outp crosses outn."""
    ring_edges = measure.crossings(time, ring, 0.0)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    if fb_edges.size < 2:
        raise BenchError("ten-cycle run: fewer than two feedback edges")
    return [int(np.count_nonzero((ring_edges > start) & (ring_edges <= end)))
            for start, end in zip(fb_edges[:-1], fb_edges[1:])]


def pulse_widths(time, wave, vdd, start, stop):
    rising = measure.crossings(time, wave, vdd / 2, rising=True)
    falling = measure.crossings(time, wave, vdd / 2, rising=False)
    widths = []
    for edge in rising[(rising >= start) & (rising < stop)]:
        after = falling[falling > edge]
        if after.size:
            widths.append(after[0] - edge)
    return np.array(widths)


def correction_errors(errors, up_widths, down_widths, floor=2e-12):
    """Comparisons whose UP-minus-DN width has the wrong sign for the phase error seen.

    A feedback edge that lags (positive error) must get the longer UP pulse. Errors under
    floor are too small to judge."""
    count = min(len(errors), len(up_widths), len(down_widths))
    if count == 0:
        raise BenchError("ten-cycle run: no comparison to judge")
    wrong = 0
    for error, up, down in zip(errors[:count], up_widths[:count], down_widths[:count]):
        if abs(error) >= floor and np.sign(up - down) != np.sign(error):
            wrong += 1
    return wrong


def correction_drift(time, c1, ref_edges, cycles=3):
    """Change of the C1 node over the first cycles, from just before the first comparison.

    The C1 node carries the pump's net charge without the per-cycle ripple of Vctrl."""
    if len(ref_edges) <= cycles:
        raise BenchError("ten-cycle run: too few reference edges")
    before = np.interp(ref_edges[0] - 0.1e-9, time, c1)
    after = np.interp(ref_edges[cycles] - 0.1e-9, time, c1)
    return float(after - before)


def device_counts(netlist_path):
    """Transistors in each block of the netlist, kit cells expanded."""
    text = Path(netlist_path).read_text()
    subckts = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            subckts[current] = []
        elif head.startswith(".ends"):
            current = None
        elif current is not None:
            subckts[current].append(words)

    def count(name, seen=()):
        total = 0
        for words in subckts.get(name, []):
            head = words[0][0].lower()
            if head == "n":
                total += 1
            elif head == "x":
                child = [word for word in words[1:] if "=" not in word][-1]
                if child in subckts and child not in seen:
                    total += count(child, seen + (name,))
        return total

    return {block: count(block) for block in BLOCKS if block in subckts}


def ten_figures(time, waves, vdd, start, stop):
    """Counts, correction and power of the ten-cycle run, waves in the order of TEN_WAVES."""
    ref, fb, outp, outn, supply, up, down, c1 = waves
    counts = ring_counts(time, np.asarray(outp) - np.asarray(outn), fb, vdd)
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    ref_edges = ref_edges[(ref_edges > start - 0.1e-9) & (ref_edges < stop - 0.5 / REFERENCE)]
    if ref_edges.size == 0:
        raise BenchError("ten-cycle run: no reference edge")
    errors = measure.edge_offsets(ref_edges, fb_edges)
    up_widths = pulse_widths(time, up, vdd, start - 0.2e-9, stop)
    down_widths = pulse_widths(time, down, vdd, start - 0.2e-9, stop)
    wrong = correction_errors(errors, up_widths, down_widths)
    drift = correction_drift(time, c1, ref_edges)
    window = time >= stop - 8 / REFERENCE
    return {
        "ring_counts_min": min(counts),
        "ring_counts_max": max(counts),
        "feedback_periods": len(counts),
        "exact": int(len(counts) >= 10 and all(count == DIVIDE for count in counts)),
        "first_error_ps": errors[0] * 1e12,
        "first_up_ps": up_widths[0] * 1e12,
        "first_dn_ps": down_widths[0] * 1e12,
        "correction_errors": wrong,
        "c1_drift_mv": drift * 1e3,
        "correction_sign": 1 if wrong == 0 and np.sign(drift) == np.sign(errors[0]) else -1,
        "power_mw": measure.mean_power(time[window], supply[window], vdd) * 1e3,
    }


def check_lock_point(band, f0, kv, kv2, vlock):
    if not isinstance(band, (int, np.integer)) or not 0 <= band <= 15:
        raise BenchError(f"band {band!r} is not a 4-bit code")
    values = {"f0": f0, "kv": kv, "kv2": kv2, "vlock": vlock}
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise BenchError("lock point has no value for " + ", ".join(bad))
    if f0 <= 0 or kv <= 0:
        raise BenchError(f"ring fit f0 = {f0:.4g} Hz, kv = {kv:.4g} per V cannot tune the loop")
    if not 0.15 <= vlock <= 0.6:
        raise BenchError(f"lock voltage {vlock:.4f} V lies outside 0.15 to 0.6 V")


def print_figures(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        elif name.startswith("cpu_"):
            print(f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value:.3f}")


def settle_run(corner, divide, f0, kv, kv2, vlock, name, stop):
    """One settling run; returns the settle_figures and the run's CPU seconds."""
    deck = settle_deck(corner, f0, kv, kv2, vlock, FIRST_RISE, divide, name, stop)
    _, _, seconds = spicerun.run(deck, corner.folder, name, expect=("settle_done",), osdi=[OSDI])
    time, (ref, fb, _) = spicerun.read_table(corner.folder / f"{name}.txt", 3)
    return settle_figures(time, ref, fb, corner.vdd) + (seconds,)


def transistor_runs(corner, band, f0, kv, kv2, vlock, low=None):
    """Settling runs and ten-cycle run at the corner, from the band, ring fit and lock voltage given.

    low is (band, f0, kv, kv2, vlock) at N = 8, for a second settling run. Prints the figures and
    returns them, each run's CPU seconds as cpu_NAME_s."""
    check_lock_point(band, f0, kv, kv2, vlock)
    if low is not None:
        check_lock_point(*low)
    folder = corner.folder
    vdd = corner.vdd
    counts = device_counts(corner.netlist)
    missing = [block for block in BLOCKS if block not in counts]
    if missing:
        raise BenchError("netlist lacks " + ", ".join(missing))
    if not OSDI.is_file():
        raise BenchError(f"missing {OSDI.relative_to(ROOT)} (run make model)")
    for block in BLOCKS:
        print(f"devices {block}: {counts[block]} transistors")
    settling = ["tavlok_pfd", "tavlok_pump", "tavlok_filter", "tavlok_bias"]
    print("settling runs: " + ", ".join(f"{block} {counts[block]}" for block in settling)
          + f" transistors ({sum(counts[block] for block in settling)}), and the fitted Verilog-A oscillator,"
          + (" at N = 16 and N = 8" if low is not None else " at N = 16"))
    print(f"ten-cycle run: every block of tavlok_pll, {sum(counts.values())} transistors, at N = 16")
    cpu = {}

    # the settling runs at N = 16 and N = 8 and the find and ten-cycle runs share nothing, so the
    # three go together
    def high():
        return settle_run(corner, DIVIDE, f0, kv, kv2, vlock, "settle", SETTLE_TIME)

    def low_run():
        _, low_f0, low_kv, low_kv2, low_vlock = low
        return settle_run(corner, LOW_DIVIDE, low_f0, low_kv, low_kv2, low_vlock, "settle_n8", LOW_SETTLE_TIME)

    def ten_chain():
        # find pass, parked, for the first feedback edge after the divider's release
        find = ten_deck(corner, band, vlock, 100e-9, 100e-9, RELEASE + FIND)
        _, _, find_seconds = spicerun.run(find, folder, "find", expect=("ten_done",))
        time, waves = spicerun.read_table(folder / "ten.txt", len(TEN_WAVES))
        edge = first_feedback_edge(time, waves[1], vdd)

        # ten-cycle run, the reference placed so that the PFD sees the feedback LAG late
        start = edge - LAG - DRIVER
        stop = start + CYCLES / REFERENCE
        _, _, ten_seconds = spicerun.run(ten_deck(corner, band, vlock, start, start - 0.5e-9, stop), folder, "ten",
                                         expect=("ten_done",))
        time, waves = spicerun.read_table(folder / "ten.txt", len(TEN_WAVES))
        return ten_figures(time, waves, vdd, start, stop), find_seconds, ten_seconds

    runs = [high, ten_chain] + ([low_run] if low is not None else [])
    results = spicerun.together(*runs)
    errors, edges, settle, static, settled, cpu["settle"] = results[0]
    ten, cpu["find"], cpu["ten"] = results[1]
    if low is not None:
        _, _, low_settle, low_static, low_settled, cpu["settle_n8"] = results[2]
    np.savetxt(folder / "settle_phase.csv", np.column_stack([edges, errors[:edges.size]]), delimiter=",",
               header="ref_edge_s,phase_error_s", comments="")

    figures = {"settle_ns": settle * 1e9, "settle_first_error_ps": errors[0] * 1e12}
    figures.update((name, value) for name, value in ten.items() if name not in ("exact", "power_mw"))
    figures.update((f"cpu_{name}_s", seconds) for name, seconds in cpu.items())
    figures["static_phase_error_ps"] = abs(static) * 1e12
    figures["power_mw"] = ten["power_mw"]
    figures["locked"] = int(settled and ten["exact"] and ten["correction_sign"] == 1)
    if low is not None:
        figures["settle_n8_ns"] = low_settle * 1e9
        figures["static_phase_error_n8_ps"] = abs(low_static) * 1e12
        figures["locked_n8"] = int(low_settled)
    print_figures(figures)
    return figures
