#!/usr/bin/env python3
"""Model and loop benches: block runs at the corner, then the behavioural loop or the transistor decks."""
import functools
import math
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
import agreement  # noqa: E402
import fits  # noqa: E402
import loop  # noqa: E402
import loop_gain  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
import trajectory  # noqa: E402
from spicerun import BenchError  # noqa: E402

REFERENCE = 250e6
TREF = 1 / REFERENCE
CODES = {code: 2 * (code + 4) for code in range(5)}
TAPS = (0.27, 0.35, 0.43)
RING_START = {"xring.p1": 0, "xring.n1": 1, "xring.p2": 1, "xring.n2": 0}
TEMPERATURE_ENDS = (0.0, 100.0)
SUPPLY_ENDS = (0.665, 0.735)
RIPPLE_POINTS = (0.27, 0.35, 0.43)
RIPPLE_CYCLES = 6
RING_CYCLES = 4
# the loop bench's settling runs, at the bands nearest these N's targets
SETTLE_NS = (16, 8)
# the gain runs of the bands in use, shared out over sessions that run together
GAIN_SESSIONS = 8
# band 15 at 0.35 V lies well inside these (4.2 to 7.2 GHz at the corners, clean-clone CI run of f1f2704)
TOP_BAND = (2.4e9, 12e9)
# the ring's bias takes nanoseconds to settle from the forced start, and reads about 1 % slow
# in its first two cycles, so each run is timed after this
RING_SETTLE = 4e-9
# a 25 ps step limit gives the charge and ripple of a 4 ps limit within 0.2 %, in 40 % of the time
RIPPLE_STEP = 25e-12
HOLD_CURRENT = 2e-6
HOLD_TAPS = (3, 15, 27)         # 0.272, 0.35 and 0.428 V, the presets of the model
FILTER_BAND = (1e5, 1e9)


class Cpu:
    def __init__(self):
        self.seconds = {}
        self.lock = threading.Lock()

    def add(self, name, seconds):
        with self.lock:
            self.seconds[name] = self.seconds.get(name, 0.0) + seconds

    def total(self):
        return sum(self.seconds.values())


def other_end(value, ends):
    """The end of the range farther from the corner's value, the lower one on a tie."""
    low, high = ends
    return high if abs(high - value) > abs(value - low) + 1e-9 else low


# ring

def ring_session(corner, runs, name, cpu, temperature=None):
    """Frequencies of (label, vctrl, band, vdd, slowest, fastest) runs of ring and buffer."""
    entries = []
    for label, vctrl, band, vdd, slowest, fastest in runs:
        stop, step = ring.window(slowest, fastest, cycles=RING_CYCLES)
        entries.append((label, vctrl, band, vdd, RING_SETTLE + stop, step))
    deck = ring.deck(corner, RING_START, entries)
    if temperature is not None:
        deck = deck.replace(".control\n", f".control\noption temp={temperature}\n", 1)
    _, _, seconds = spicerun.run(deck, corner.folder, name)
    cpu.add("ring", seconds)
    return {label: ring.read_run(corner.folder, label, vdd, after=RING_SETTLE)[0]
            for label, _, _, vdd, _, _ in entries}


def nearest_band(middle, n):
    """The band whose 0.35 V frequency lies nearest N times the reference."""
    return int(np.argmin(np.abs(np.log(np.asarray(middle) / (n * REFERENCE)))))


def ring_runs(corner, cpu, settle_ns=None):
    """Band frequencies at 0.35 V and tuning laws with shifts to the other temperature and supply
    ends, for the model bench; for the loop bench (settle_ns given) only the laws of the bands
    nearest each N's target, which are all that its settling runs take."""
    vdd = corner.vdd

    # bands at 0.35 V: the two ends first, then the others together, each timed from the period
    # that a bank capacitance linear in the band code gives between the ends; a band found outside
    # its window, or with too few edges in it, runs again in a window about what it found
    def middle_run(band, slowest, fastest):
        def once(low, high):
            return ring_session(corner, [(f"mid{band}", fits.V_MID, band, vdd, low, high)], f"ring_mid{band}",
                                cpu)[f"mid{band}"]

        try:
            found = once(slowest, fastest)
        except measure.MeasureError:
            found = once(ring.FIRST_BAND[0], TOP_BAND[1])
        if not slowest <= found <= fastest:
            found = once(0.9 * found, 1.1 * found)
        return found

    low, high = spicerun.together(lambda: middle_run(0, *ring.FIRST_BAND), lambda: middle_run(15, *TOP_BAND))
    step = (1 / low - 1 / high) / 15
    middle = [low] + spicerun.together(*[
        functools.partial(middle_run, band, 0.9 / (1 / high + step * (15 - band)),
                          1.15 / (1 / high + step * (15 - band))) for band in range(1, 15)]) + [high]
    middle = np.array(middle)
    if np.any(np.diff(middle) <= 0):
        raise BenchError("ring: band frequencies at 0.35 V do not rise with the band")

    # gain on the bands that calibration can pick, or on those that the settling runs take
    if settle_ns is None:
        in_use = sorted({band for code in CODES for band in fits.bracketing_bands(middle, CODES[code] * REFERENCE)})
    else:
        in_use = sorted({nearest_band(middle, n) for n in settle_ns})
    runs = []
    for band in in_use:
        runs.append((f"gain{band}_0", TAPS[0], band, vdd, 0.75 * middle[band], middle[band]))
        runs.append((f"gain{band}_1", TAPS[2], band, vdd, middle[band], 1.3 * middle[band]))

    # shift to the other temperature end and the other supply end, on three bands; these sessions
    # and the gain runs, split in GAIN_SESSIONS, go together
    few = sorted({in_use[0], in_use[len(in_use) // 2], in_use[-1]}) if settle_ns is None else []
    temperature = other_end(corner.temp, TEMPERATURE_ENDS)
    supply = other_end(vdd, SUPPLY_ENDS)
    temp_runs = [(f"temp{band}", fits.V_MID, band, vdd, 0.85 * middle[band], 1.15 * middle[band]) for band in few]
    supply_runs = [(f"supply{band}", fits.V_MID, band, supply, 0.85 * middle[band], 1.15 * middle[band])
                   for band in few]
    parts = [runs[index::GAIN_SESSIONS] for index in range(GAIN_SESSIONS) if runs[index::GAIN_SESSIONS]]
    shifts = [lambda: ring_session(corner, temp_runs, "ring_temp", cpu, temperature=temperature),
              lambda: ring_session(corner, supply_runs, "ring_supply", cpu)] if few else []
    found = spicerun.together(
        *[functools.partial(ring_session, corner, part, f"ring_gain{index}", cpu) for index, part in enumerate(parts)],
        *shifts)
    found_temp, found_supply = found[len(parts):] if few else ({}, {})
    found = {label: value for part in found[:len(parts)] for label, value in part.items()}
    laws = {}
    for band in in_use:
        frequencies = [found[f"gain{band}_0"], middle[band], found[f"gain{band}_1"]]
        laws[band] = fits.tuning_law([TAPS[0], fits.V_MID, TAPS[2]], frequencies)

    shift_temp = {band: math.log(found_temp[f"temp{band}"] / middle[band]) for band in few}
    shift_supply = {band: math.log(found_supply[f"supply{band}"] / middle[band]) for band in few}

    fit = {
        "middle": middle,
        "in_use": in_use,
        "ln_f0": [float(math.log(value)) for value in middle],
        "kv": fits.spread_over_bands({band: laws[band][1] for band in in_use}),
        "kv2": fits.spread_over_bands({band: laws[band][2] for band in in_use}),
        "laws": laws,
        "few": few,
    }
    if few:
        fit.update(temperature=temperature, supply=supply, shift_temp=fits.spread_over_bands(shift_temp),
                   shift_supply=fits.spread_over_bands(shift_supply))
    return fit


# pump currents

def pump_runs(corner, cpu):
    _, _, seconds = spicerun.run(pump.dc_deck(corner), corner.folder, "pump_dc", expect=("branch_ua",))
    cpu.add("pump", seconds)
    volts, up, down = pump.sweep_currents(corner.folder)
    return {"volts": volts, "up": up, "down": down}


# filter impedance and hold switch

def filter_ac_deck(corner):
    return f"""* filter impedance at out, hold low
{corner.preamble()}
Vdd vdd 0 {corner.vdd}
Vhold hold0 0 0
Rhold hold0 hold 1k
Vtap vpre 0 {fits.V_MID}
Xfilter out c1 hold vpre vdd 0 tavlok_filter
Iac 0 out dc 0 ac 1
.control
ac dec 20 {FILTER_BAND[0]:.3g} {FILTER_BAND[1]:.3g}
wrdata filter_ac.txt v(out)
echo "filter_done = 1"
.endc
.end
"""


def read_complex(path):
    data = spicerun.load_data(path, 3, rows=4)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def hold_deck(corner):
    alters = []
    for code, tap in enumerate(HOLD_TAPS):
        alters += [f"alter Vsel{bit} {corner.vdd if tap >> bit & 1 else 0}" for bit in range(5)]
        alters.append("op")
        for node in ("out", "c1", "vpre"):
            alters.append(f"echo \"hold_{node}_{code} = $&v({node})\"")
    body = "\n".join(alters)
    return f"""* hold switch and vpre taps with the pump parked, a small current forced into out
{corner.preamble()}
Vdd vdd 0 {corner.vdd}
Ven en0 0 {corner.vdd}
Ren en0 en 1k
Vhold hold0 0 {corner.vdd}
Rhold hold0 hold 1k
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
Vsel2 vsel2 0 0
Vsel3 vsel3 0 0
Vsel4 vsel4 0 0
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias
Xpump 0 vdd 0 vdd out c1 ibias vdd 0 tavlok_pump
Xfilter out c1 hold vpre vdd 0 tavlok_filter
Iforce 0 out {HOLD_CURRENT}
.control
{body}
.endc
.end
"""


def filter_runs(corner, cpu):
    _, _, seconds = spicerun.run(filter_ac_deck(corner), corner.folder, "filter_ac", expect=("filter_done",))
    cpu.add("filter", seconds)
    freq, impedance = read_complex(corner.folder / "filter_ac.txt")
    figures = fits.filter_values(freq, impedance)

    names = [f"hold_{node}_{code}" for code in range(3) for node in ("out", "c1", "vpre")]
    found, _, seconds = spicerun.run(hold_deck(corner), corner.folder, "hold", expect=names)
    cpu.add("filter", seconds)
    taps, switches = [], []
    for code in range(3):
        taps.append(found[f"hold_vpre_{code}"])
        switches.append(fits.hold_resistance(HOLD_CURRENT, found[f"hold_out_{code}"], found[f"hold_c1_{code}"],
                                             found[f"hold_vpre_{code}"], figures["r"]))
    figures["taps"] = taps
    figures["r_hold_out"] = max(pair[0] for pair in switches)
    figures["r_hold_c1"] = max(pair[1] for pair in switches)
    return figures


# pfd, pump and filter with aligned reference and feedback

def ripple_deck(corner, vctrl, step=RIPPLE_STEP):
    vdd = corner.vdd
    stop = (RIPPLE_CYCLES + 0.5) * TREF
    clock = f"pulse(0 {vdd} {TREF / 2:.4e} 20p 20p {TREF / 2 - 20e-12:.4e} {TREF:.4e})"
    return f"""* pfd, pump and filter in lock, reference and feedback edges aligned
{corner.preamble()}{spicerun.SHUNT}
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vrefin refin 0 {clock}
Vfbin fbin 0 {clock}
{spicerun.driver("ref", "refin")}{spicerun.driver("fb", "fbin")}Ven en 0 {vdd}
Vsel0 vsel0 0 {vdd}
Vsel1 vsel1 0 {vdd}
Vsel2 vsel2 0 {vdd}
Vsel3 vsel3 0 {vdd}
Vsel4 vsel4 0 0
Vhold hold 0 0
Vpark park 0 0
Xpfd ref fb park up upb dn dnb up_wide dn_wide vdd 0 tavlok_pfd
Xpump up upb dn dnb out c1 ibias vdd 0 tavlok_pump
Xfilter out c1 hold vpre vdd 0 tavlok_filter
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias
.ic v(out)={vctrl} v(c1)={vctrl}
.tran 2p {stop:.4e} 0 {step:.3g}
.control
run
wrdata ripple_{int(round(vctrl * 1000))}.txt v(out) v(c1) v(up) v(dn)
echo "ripple_done = 1"
.endc
.end
"""


def pulse_width(time, wave, vdd, start):
    rising = measure.crossings(time, wave, vdd / 2)
    falling = measure.crossings(time, wave, vdd / 2, rising=False)
    rising = rising[rising > start]
    if rising.size == 0:
        raise measure.MeasureError("no pulse after the start")
    after = falling[falling > rising[0]]
    if after.size == 0:
        raise measure.MeasureError("a pulse that never ends")
    return float(after[0] - rising[0])


def ripple_runs(corner, cpu, c1, c2):
    vdd = corner.vdd
    names = [f"ripple_{int(round(vctrl * 1000))}" for vctrl in RIPPLE_POINTS]

    # the deck rests until the first edge at 2 ns, and yet at ff_cold its step has collapsed on a
    # NaN in that time, so the runs go through run_finer
    def one(vctrl, name):
        _, _, seconds = spicerun.run_finer(lambda size: ripple_deck(corner, vctrl, size), RIPPLE_STEP,
                                           corner.folder, name, expect=("ripple_done",))
        cpu.add("ripple", seconds)

    spicerun.together(*[functools.partial(one, vctrl, name) for vctrl, name in zip(RIPPLE_POINTS, names)])
    points = []
    for vctrl, name in zip(RIPPLE_POINTS, names):
        time, (out, node_c1, up, down) = spicerun.read_table(corner.folder / f"{name}.txt", 4)

        # widths and charge over the last whole cycles, after the first comparison has settled
        start = time[-1] - (RIPPLE_CYCLES - 2) * TREF - TREF / 4
        stop = start + (RIPPLE_CYCLES - 2) * TREF
        width_up = pulse_width(time, up, vdd, start)
        width_down = pulse_width(time, down, vdd, start)
        charge = ((np.interp(stop, time, node_c1) - np.interp(start, time, node_c1)) * c1
                  + (np.interp(stop, time, out) - np.interp(start, time, out)) * c2) / (RIPPLE_CYCLES - 2)
        amplitude = loop_gain.ripple_amplitude(time[time <= stop], out[time <= stop], TREF, RIPPLE_CYCLES - 2)
        points.append({"vctrl": vctrl, "reset": min(width_up, width_down), "width_up": width_up,
                       "width_down": width_down, "charge": float(charge), "amplitude": amplitude})
    return points


def block_runs(corner, cpu, settle_ns=None):
    def others():
        found = {"pump": pump_runs(corner, cpu), "filter": filter_runs(corner, cpu)}
        found["ripple"] = ripple_runs(corner, cpu, found["filter"]["c1"], found["filter"]["c2"])
        return found

    ring_fit, blocks = spicerun.together(lambda: ring_runs(corner, cpu, settle_ns), others)
    return {"ring": ring_fit, **blocks}


# behavioural loop

MODEL = ROOT / "model" / "tavlok_model.sp"
TOP = ROOT / "model" / "tavlok_model_top.sv"
OSDI = [ROOT / "build" / "model" / "tavlok_vco.osdi", ROOT / "build" / "model" / "tavlok_divphase.osdi"]
GATE_DELAY = 1e-12
WIDE_MARGIN = 100e-12
REF_PHASE = 0.6
RESET_CYCLES = 8
# band search, then a gated lock and a tap read for each N
CAL_ALLOW = 7200
LOCK_WAIT = 250
SPACING = 300
# each move of the moved run ramps over RAMP, and the steps start SETTLE cycles after the ramp began
SETTLE = 1000
RAMP = 2e-6
# the running steps end with a quiet stretch at N = 16, where the kick spur is read, before the gated ones
TAIL = 1024
SPUR_CYCLES = 768
COMPARE_CYCLES = 64
STEPS = 20
# each run ends with a wake to each N: asleep for ASLEEP cycles, the request for the N made while asleep,
# then WAKE_WAIT cycles from the fall of sleep. The moved run flips the ring's fit between the
# temperature ends during each sleep, over FLIP_RAMP.
WAKES = 5
ASLEEP = 32
WAKE_WAIT = 420
FLIP_RAMP = 40e-9
# the wake written for the timing plot runs from this many cycles before sleep rises
WAKE_LEAD = 40
# kickback of tavlok_vcomp into vctrl at each decision: kick_charge_fc of the comparator bench, the
# largest of its three corners (ff_cold, comparator of commit 15ddfb7)
KICK_CHARGE = 0.0373e-15
# taps are a fraction of the supply, tap k at (0.2525 + 0.0065 k) / 0.7 of vdd
TAP_BASE = 0.2525
TAP_STEP = 0.0065
SAMPLE = 0.2e-9
EVENTS = ("ref_d", "fb_d", "n_req", "lock", "lock_lost", "hold_d", "park", "done", "cal_busy", "cal_fail",
          "bad_request", "supply_move", "drift_move", "band3", "band2", "band1", "band0", "p2", "p1", "p0",
          "valid4", "valid3", "valid2", "valid1", "valid0", "vsel4", "vsel3", "vsel2", "vsel1", "vsel0",
          "clk_en", "comp_clk", "comp_out", "code_edge", "sleep", "asleep", "drift_flip")
VSEL = ("vsel4", "vsel3", "vsel2", "vsel1", "vsel0")
BAND = ("band3", "band2", "band1", "band0")
P_CODE = ("p2", "p1", "p0")


def table(name, points, values):
    pairs = ", ".join(f"{point:.6g}, {value:.8g}" for point, value in zip(points, values))
    return f".func {name}(x) = pwl(x, {pairs})"


def fit_lines(blocks, shift, fit_start, drift=None, supply=(0.7, 0.7), kick=KICK_CHARGE):
    """The .param and .func lines of fit.sp: shift is the supply's, taken from fit_start to nothing at the
    supply move, and drift the temperature's, taken from nothing to all of it at the drift move."""
    ring_fit, pump_fit, filter_fit = blocks["ring"], blocks["pump"], blocks["filter"]
    ripple = blocks["ripple"]
    reset = float(np.mean([point["reset"] for point in ripple]))
    volts = pump_fit["volts"]
    mismatch_charge = [(np.interp(point["vctrl"], volts, pump_fit["up"]) -
                        np.interp(point["vctrl"], volts, pump_fit["down"])) * reset for point in ripple]
    extra = [point["charge"] - charge for point, charge in zip(ripple, mismatch_charge)]
    bands = range(16)
    lines = [
        f".param fref={REFERENCE:.6g} ref_phase={REF_PHASE} gate_delay={GATE_DELAY:.3g}",
        f".param reset_delay={max(reset - 2 * GATE_DELAY, GATE_DELAY):.4g} reset_width={reset:.4g}"
        f" wide_delay={reset + WIDE_MARGIN:.4g}",
        f".param r_filter={filter_fit['r']:.6g} c1_filter={filter_fit['c1']:.6g} c2_filter={filter_fit['c2']:.6g}",
        f".param r_hold_out={filter_fit['r_hold_out']:.6g} r_hold_c1={filter_fit['r_hold_c1']:.6g}",
        f".param fit_start={fit_start} ramp={RAMP:.4g} flip_ramp={FLIP_RAMP:.4g}",
        f".param vdd_start={supply[0]:.4g} vdd_end={supply[1]:.4g}",
        f".param kick_charge={kick:.4g}",
        table("icp_up", volts, pump_fit["up"]),
        table("icp_dn", volts, pump_fit["down"]),
        table("offset_charge", [point["vctrl"] for point in ripple], extra),
        table("ln_f0", bands, ring_fit["ln_f0"]),
        table("ln_shift", bands, shift),
        table("drift_shift", bands, [0.0] * 16 if drift is None else drift),
        table("kv_band", bands, ring_fit["kv"]),
        table("kv2_band", bands, ring_fit["kv2"]),
    ]
    return "\n".join(lines) + "\n"


def compile_logic(folder, move, tail=0):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no rtl/*.sv to compile")
    settings = {"Move": move, "CalAllow": CAL_ALLOW, "LockWait": LOCK_WAIT,
                "Spacing": SPACING, "Settle": SETTLE, "Tail": tail, "Wakes": WAKES, "Asleep": ASLEEP,
                "WakeWait": WAKE_WAIT}
    command = ["iverilog", "-g2012", "-s", "tavlok_model_top", "-o", str(folder / "ctrl.vvp")]
    command += [f"-Ptavlok_model_top.{name}={value}" for name, value in settings.items()]
    command += [str(TOP)] + sources
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise BenchError("iverilog not found") from exc
    errors = [line for line in done.stderr.splitlines() if "error" in line.lower()]
    if done.returncode != 0 or errors:
        raise BenchError(f"iverilog: {(errors or done.stderr.splitlines() or ['failed'])[0]}")


def run_length(move, tail=0):
    """End of a run: reset, the calibration allowance, the first lock, the moves or the tail, two passes of
    steps and the wakes, with a few cycles to spare."""
    cycles = (RESET_CYCLES + CAL_ALLOW + 12 + LOCK_WAIT + (2 * SETTLE if move else tail) + 2 * STEPS * (SPACING + 2)
              + WAKES * (ASLEEP + WAKE_WAIT + 2) + 16)
    return (cycles + 1) * TREF


def behavioural_run(corner, blocks, name, setup, cpu):
    """One run of the behavioural loop; returns the event trace and the analog samples."""
    for path in OSDI:
        if not path.is_file():
            raise BenchError(f"missing {path.relative_to(ROOT)} (run make model)")
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.sp").write_text(fit_lines(blocks, setup["shift"], setup["fit_start"], setup["drift"],
                                             setup["supply"]))
    compile_logic(folder, setup["move"], setup["tail"])
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    deck = MODEL.read_text() + f"""
.control
save v(out) v(c1) v(fit) v(freq) v(supply)
tran {SAMPLE:.3g} {run_length(setup["move"], setup["tail"]):.6g} 0 0.5n
eprvcd {' '.join(EVENTS)} > events.vcd
linearize v(out) v(c1) v(fit) v(freq) v(supply)
wrdata analog.txt v(out) v(c1) v(fit) v(freq) v(supply)
echo "model_done = 1"
.endc
.end
"""
    _, _, seconds = spicerun.run(deck, folder, "model", expect=("model_done",), osdi=OSDI)
    cpu.add("model", seconds)
    trace = trajectory.read_vcd(folder / "events.vcd")
    time, (vctrl, node_c1, fit, freq, supply) = spicerun.read_table(folder / "analog.txt", 5)
    return trace, {"time": time, "vctrl": vctrl, "c1": node_c1, "fit": fit, "freq": freq * 1e9, "supply": supply}


def lock_point(blocks, band, n):
    """Vctrl, Kvco (Hz/V) and pump current where the fitted band runs at N times the reference."""
    laws = blocks["ring"]["laws"]
    if band not in laws:
        raise BenchError(f"band {band} was stored for N = {n}, but its gain was not measured")
    ln_f0, kv, kv2 = laws[band]
    target = n * REFERENCE
    vctrl = fits.lock_voltage(ln_f0, kv, kv2, target)
    kvco = (kv + 2 * kv2 * (vctrl - fits.V_MID)) * target
    pump_fit = blocks["pump"]
    icp = (np.interp(vctrl, pump_fit["volts"], pump_fit["up"]) + np.interp(vctrl, pump_fit["volts"],
                                                                           pump_fit["down"])) / 2
    return vctrl, kvco, float(icp)


def stored_bands(trace, steps):
    """Band and p loaded at each request, read once the preset has settled and a band held back for a
    downward tap is in."""
    found = {}
    for request, _, _ in steps:
        when = request + 24 * TREF
        code = trajectory.bits_at(trace, P_CODE, when)
        band = trajectory.bits_at(trace, BAND, when)
        if code not in CODES:
            raise BenchError(f"p = {code} after the request at {request * 1e6:.3f} us")
        found.setdefault(code, set()).add(band)
    return found


def run_steps(corner, blocks, name, setup, cpu):
    """One run's trace, samples, steps and the end of its last step; steps and end are None for a run whose
    last step did not end within its length (calibration past its allowance), whose figures the caller
    then reports as unmet."""
    trace, analog = behavioural_run(corner, blocks, name, setup, cpu)
    finished = trajectory.rising(trace, "done")
    if finished.size == 0:
        print(f"{name}: the last step did not end within {run_length(setup['move'], setup['tail']) * 1e6:.2f} us"
              " (calibration past its allowance)")
        return trace, analog, None, None
    sleeps = trajectory.rising(trace, "sleep")
    if sleeps.size != WAKES:
        raise BenchError(f"{name}: {sleeps.size} sleeps seen, {WAKES} made")
    steps = trajectory.step_times(trace, TREF, float(finished[0]), SPACING * TREF, until=float(sleeps[0]))
    if len(steps) != 2 * STEPS:
        raise BenchError(f"{name}: {len(steps)} requests seen, {2 * STEPS} made")
    return trace, analog, steps, float(finished[0])


def step_codes(trace, steps):
    """N before and after each request, the first taken from the lock ahead of the steps."""
    after = [CODES[trajectory.bits_at(trace, P_CODE, request + 24 * TREF)] for request, _, _ in steps]
    before = [CODES[trajectory.bits_at(trace, P_CODE, steps[0][0] - TREF)]] + after[:-1]
    return before, after


def mean_vctrl(analog, start, stop):
    inside = (analog["time"] >= start) & (analog["time"] <= stop)
    if not inside.any():
        raise BenchError(f"no analog sample between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return float(np.mean(analog["vctrl"][inside])), float(np.mean(analog["supply"][inside]))


def ideal_tap(vctrl, supply):
    return (vctrl * 0.7 / supply - TAP_BASE) / TAP_STEP


def nearest_tap(vctrl, supply):
    """The ladder's tap nearest a voltage, at the ends of the ladder for a voltage beyond them."""
    return min(max(int(round(ideal_tap(vctrl, supply))), 0), 31)


def step_table(trace, analog, steps, end):
    """For each request: N before and after, lock voltages before and after, the tap loaded, the tap
    nearest the new lock voltage, and the peak per-cycle frequency from the request to lock."""
    before, after = step_codes(trace, steps)
    rows = []
    for index, (request, relock, lock) in enumerate(steps):
        stop = min(steps[index + 1][0] if index + 1 < len(steps) else end, request + SPACING * TREF)
        old, _ = mean_vctrl(analog, request - 32 * TREF, request - TREF)
        new, supply = mean_vctrl(analog, stop - 32 * TREF, stop - TREF)
        loaded = trajectory.bits_at(trace, VSEL, request + 12 * TREF)
        until = request + lock if np.isfinite(lock) else stop
        peak = float(np.max(trajectory.period_frequency(analog["time"], analog["freq"], request,
                                                        max(until, request + 2 * TREF), TREF)))
        shortest = float(np.max(trajectory.cycle_frequency(analog["time"], analog["freq"], request, until)))
        rows.append({"request": request, "relock": relock, "lock": lock, "n_old": before[index],
                     "n_new": after[index], "v_old": old, "v_new": new, "tap": loaded,
                     "ideal": ideal_tap(new, supply), "nearest": nearest_tap(new, supply), "peak": peak,
                     "shortest": shortest})
    return rows


def write_step(path, trace, analog, request, stop, target):
    """Frequency of one DVFS step over its target and clk_en, on the analog samples."""
    inside = (analog["time"] >= request - 40 * TREF) & (analog["time"] <= stop)
    rows = ["time_s,f_ratio,clk_en"]
    for time, freq in zip(analog["time"][inside], analog["freq"][inside]):
        rows.append(f"{time:.6e},{freq / target:.6f},{trajectory.level_at(trace, 'clk_en', time):.0f}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(rows) + "\n")


def wake_table(trace, end):
    """For each wake: the fall of sleep, the time from it to lock, the N locked, the mode and whether
    clk_en stayed low from the sleep gate until lock."""
    rises = trajectory.rising(trace, "sleep")
    clk_rises = trajectory.rising(trace, "clk_en")
    rows = []
    for index, (fall, lock) in enumerate(trajectory.wake_times(trace, end)):
        start = float(rises[rises < fall][-1])
        stop = fall + lock if np.isfinite(lock) else fall + WAKE_WAIT * TREF
        n = CODES.get(trajectory.bits_at(trace, P_CODE, stop + TREF)) if np.isfinite(lock) else None
        closed = trajectory.level_at(trace, "clk_en", start + 4 * TREF) == 0
        closed &= not np.any((clk_rises > start) & (clk_rises < stop))
        opened = bool(np.any((clk_rises >= stop) & (clk_rises <= stop + 2 * TREF)))
        rows.append({"sleep": start, "wake": fall, "lock": lock, "n": n, "mode": "gated" if index % 2 else "running",
                     "gate": bool(closed and opened)})
    return rows


def wake_errors(rows):
    """Wakes that did not lock at the N requested while asleep (N = 8 first, then upward), or whose
    clk_en was not low from the sleep gate until lock and high at it."""
    return sum(row["n"] != CODES[index % len(CODES)] or not row["gate"] for index, row in enumerate(rows))


def print_wakes(name, rows):
    for row in rows:
        lock = f"{row['lock'] * 1e6:.3f} us" if np.isfinite(row["lock"]) else "none"
        print(f"{name} wake at {row['wake'] * 1e6:.3f} us, {row['mode']}, to N {row['n']}: lock {lock},"
              f" clk_en closed until lock and opened at it {'yes' if row['gate'] else 'no'}")


def write_wake(path, trace, analog, row):
    """Mean frequency and Vctrl over each reference cycle of one sleep and wake, with clk_en, asleep and
    lock at the cycle's end."""
    start = row["sleep"] - WAKE_LEAD * TREF
    stop = row["wake"] + (row["lock"] if np.isfinite(row["lock"]) else WAKE_WAIT * TREF) + WAKE_LEAD * TREF
    # the phase is integrated from a cycle earlier, so that the first cycle starts on an interpolated sample
    freq = trajectory.period_frequency(analog["time"], analog["freq"], start - TREF, stop, TREF)[1:]
    rows = ["time_s,f_hz,vctrl_v,clk_en,asleep,lock"]
    for index, value in enumerate(freq):
        time = start + (index + 1) * TREF
        inside = (analog["time"] >= time - TREF) & (analog["time"] <= time)
        vctrl = float(np.mean(analog["vctrl"][inside])) if inside.any() else float(np.interp(time, analog["time"],
                                                                                            analog["vctrl"]))
        levels = [trajectory.level_at(trace, name, time) for name in ("clk_en", "asleep", "lock")]
        rows.append(f"{time:.6e},{value:.6e},{vctrl:.5f}," + ",".join(f"{level:.0f}" for level in levels))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(rows) + "\n")


def kick_spur(analog, kvco, end):
    """Largest sideband at 4 GHz from Vctrl over the last SPUR_CYCLES before the end, at the harmonics of
    the comparator clock that are not harmonics of the reference. Returns (dBc, harmonic)."""
    count = int(round(SPUR_CYCLES * TREF / SAMPLE))
    start = end - count * SAMPLE
    times = start + SAMPLE * np.arange(count)
    if times[0] < analog["time"][0] or times[-1] > analog["time"][-1]:
        raise BenchError("the spur window lies outside the run")
    values = np.interp(times, analog["time"], analog["vctrl"])
    spectrum = 2 * np.abs(np.fft.rfft(values - values.mean())) / count
    step = SPUR_CYCLES // COMPARE_CYCLES
    found = []
    for harmonic in range(1, COMPARE_CYCLES):
        amplitude = float(spectrum[harmonic * step])
        if amplitude > 0:
            found.append((loop_gain.spur_dbc(amplitude, kvco, harmonic * REFERENCE / COMPARE_CYCLES), harmonic))
    if not found:
        raise BenchError("no comparator harmonic in Vctrl to read a spur from")
    return max(found)


def loop_figures(blocks, bands):
    """Bandwidth, phase margin and predicted overshoot at each N's lock point."""
    filter_fit = blocks["filter"]
    rows = []
    for code, n in CODES.items():
        if code not in bands:
            raise BenchError(f"no step to N = {n} to read its band from")
        for band in sorted(bands[code]):
            vctrl, kvco, icp = lock_point(blocks, band, n)
            loop = dict(icp=icp, r=filter_fit["r"], c1=filter_fit["c1"], c2=filter_fit["c2"], kvco=kvco, n=n,
                        tref=TREF)
            crossover, margin = loop_gain.margins(**loop)
            rows.append({"n": n, "band": band, "vctrl": vctrl, "kvco": kvco, "icp": icp,
                         "bandwidth_mhz": crossover / 1e6, "phase_margin_deg": margin,
                         "overshoot_pct": loop_gain.step_overshoot(**loop) * 100})
    return rows


def reach_figures(blocks, rows):
    """Bandwidth and phase margin of each stored band at the 0.27 and 0.43 V taps, the ends of the
    reach that calibration accepts, so a lock point moved by drift stays covered."""
    filter_fit = blocks["filter"]
    pump_fit = blocks["pump"]
    found = []
    for row in rows:
        ln_f0, kv, kv2 = blocks["ring"]["laws"][row["band"]]
        for vctrl in (TAPS[0], TAPS[2]):
            offset = vctrl - fits.V_MID
            kvco = (kv + 2 * kv2 * offset) * math.exp(ln_f0 + kv * offset + kv2 * offset ** 2)
            icp = (np.interp(vctrl, pump_fit["volts"], pump_fit["up"])
                   + np.interp(vctrl, pump_fit["volts"], pump_fit["down"])) / 2
            found.append(loop_gain.margins(icp=float(icp), r=filter_fit["r"], c1=filter_fit["c1"],
                                           c2=filter_fit["c2"], kvco=kvco, n=row["n"], tref=TREF))
    return found


def spur(blocks, rows):
    """Spur at 4 GHz from the ripple at the N = 16 lock point and the fitted gain there."""
    top = [row for row in rows if row["n"] == 16]
    ripple = blocks["ripple"]
    points = [point["vctrl"] for point in ripple]
    values = []
    for row in top:
        amplitude = float(np.interp(row["vctrl"], points, [point["amplitude"] for point in ripple]))
        values.append(loop_gain.spur_dbc(amplitude, row["kvco"], REFERENCE))
    return max(values)


def step_run(corner, name, overrides, cpu):
    """One run of model/loop.sp with its .param values overridden; returns what it prints and its waveform."""
    import run_loop

    deck = run_loop.with_params((ROOT / "model" / "loop.sp").read_text(), overrides)
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    found, _, seconds = spicerun.run(deck, folder, "loop", expect=("tjump", "tref", "phase_step", "vdd"),
                                     osdi=[OSDI[0]])
    cpu.add(name, seconds)
    return found, folder / "loop_wave.txt"


def phase_step_overshoot(corner, blocks, row, cpu):
    """Overshoot of the behavioural loop of model/loop.sp after a 100 ps reference step at N = 16."""
    import run_loop

    law = blocks["ring"]["laws"][row["band"]]
    filter_fit = blocks["filter"]
    reset = float(np.mean([point["reset"] for point in blocks["ripple"]]))
    overrides = {"vdd": corner.vdd, "f0": f"{math.exp(law[0]):.6e}", "kv": f"{row['kvco'] / (16 * REFERENCE):.5f}",
                 "n": 16, "icp": f"{row['icp']:.5e}", "rz": f"{filter_fit['r']:.5e}",
                 "c1": f"{filter_fit['c1']:.5e}", "c2": f"{filter_fit['c2']:.5e}", "reset_delay": f"{reset:.4e}",
                 "settle_time": "3u"}
    # the deck's own vlock is the exponential law with this kv, which lands on the fitted lock point
    found, wave = step_run(corner, "phase_step", overrides, cpu)
    time, (ref_wave, fb_wave, _) = spicerun.read_table(wave, 3)
    level = found["vdd"] / 2
    figures = run_loop.loop_figures(measure.crossings(time, ref_wave, level), measure.crossings(time, fb_wave, level),
                                    found["tjump"], found["tref"], found["phase_step"])
    return figures["overshoot_pct"]


def step_agreement(corner, blocks, band, cpu):
    """The behavioural loop and the budget's loop against the settling run, from its 100 ps step at N = 16."""
    edges, transistor = agreement.read_settle_phase(corner.folder / "settle_phase.csv", TREF)
    agreement.check_first_edge(transistor, loop.STEP, "settling run")
    cycles = transistor.size

    # block figures at the settling run's lock point
    vctrl, kvco, icp = lock_point(blocks, band, 16)
    ln_f0, kv, kv2 = blocks["ring"]["laws"][band]
    pump_fit, filter_fit, ripple = blocks["pump"], blocks["filter"], blocks["ripple"]
    up = float(np.interp(vctrl, pump_fit["volts"], pump_fit["up"]))
    down = float(np.interp(vctrl, pump_fit["volts"], pump_fit["down"]))
    reset = float(np.mean([point["reset"] for point in ripple]))
    charge = float(np.interp(vctrl, [point["vctrl"] for point in ripple], [point["charge"] for point in ripple]))

    # the model starts with the step on its first reference edge, fb late and Vctrl where the settling
    # run starts it, so row k of each run is the k-th edge after the step
    overrides = {"vdd": corner.vdd, "f0": f"{math.exp(ln_f0):.8e}", "kv": f"{kv:.8f}", "kv2": f"{kv2:.8f}",
                 "n": 16, "icp": f"{icp:.6e}", "mismatch": f"{(up - down) / icp:.6e}",
                 "offset_charge": f"{charge - (up - down) * reset:.6e}", "rz": f"{filter_fit['r']:.6e}",
                 "c1": f"{filter_fit['c1']:.6e}", "c2": f"{filter_fit['c2']:.6e}",
                 "reset_delay": f"{max(reset - GATE_DELAY, GATE_DELAY):.4e}", "phase_step": f"{-loop.STEP:.4e}",
                 "jump_cycles": 0, "settle_time": f"{(cycles + 2) * TREF:.6e}", "vstart": repr(vctrl)}
    found, wave = step_run(corner, "agreement", overrides, cpu)
    model = agreement.model_errors(wave, found["vdd"] / 2, found["tjump"])
    agreement.check_first_edge(model, loop.STEP, "behavioural loop")

    # the budget's loop from its first edge, with the same net charge each cycle and the start's
    # offset from the exact lock voltage, which lock_point gives on a 0.1 mV grid
    offset = vctrl - fits.V_MID
    start = (ln_f0 + kv * offset + kv2 * offset ** 2 - math.log(16 * REFERENCE)) / (kv + 2 * kv2 * offset)
    figures = dict(icp=icp, r=filter_fit["r"], c1=filter_fit["c1"], c2=filter_fit["c2"], kvco=kvco, n=16, tref=TREF)
    budget = loop_gain.step_response(**figures, cycles=cycles, step=loop.STEP, charge=charge, start=start)
    continuous = loop_gain.continuous_step_response(**figures, cycles=cycles, step=loop.STEP, charge=charge)

    rows = ["cycle,ref_edge_s,transistor_ps,model_ps,budget_ps,continuous_ps"]
    for index in range(cycles):
        rows.append(f"{index},{edges[index]:.6e},{transistor[index] * 1e12:.4f},{model[index] * 1e12:.4f},"
                    f"{budget[index] * 1e12:.4f},{continuous[index] * 1e12:.4f}")
    (corner.folder / "agreement.csv").write_text("\n".join(rows) + "\n")

    print(f"agreement: {cycles} reference cycles from the step's edge, lock point {vctrl:.4f} V,"
          f" icp {icp * 1e6:.2f} uA, kvco {kvco / 1e9:.3f} GHz/V, net charge {charge * 1e15:.4f} fC a cycle")
    gaps = {}
    for name, errors in (("model", model), ("budget", budget), ("budget_continuous", continuous)):
        gap, worst = agreement.phase_gap(transistor, errors, loop.STEP)
        print(f"{name} gap largest at cycle {worst}: {errors[worst] * 1e12:.2f} ps against"
              f" {transistor[worst] * 1e12:.2f} ps")
        gaps[f"{name}_error_pct"] = gap * 100
    return gaps


def run_setups(corner, blocks):
    """The two behavioural runs: running then gated steps at the corner, and running steps after the supply
    has moved from the other end to the corner's own, then after the ring has moved to the other
    temperature end."""
    ring_fit = blocks["ring"]
    still = [0.0] * 16
    return {
        "steps": dict(move=0, tail=TAIL, shift=still, fit_start=0, drift=still, supply=(corner.vdd, corner.vdd)),
        "moved": dict(move=1, tail=0, shift=ring_fit["shift_supply"], fit_start=1, drift=ring_fit["shift_temp"],
                      supply=(other_end(corner.vdd, SUPPLY_ENDS), corner.vdd)),
    }


def print_steps(name, rows):
    for row in rows:
        print(f"{name} step at {row['request'] * 1e6:.3f} us, N {row['n_old']} to {row['n_new']}:"
              f" relock {row['relock'] * 1e6:.3f} us, lock {row['lock'] * 1e6:.3f} us,"
              f" Vctrl {row['v_old']:.4f} to {row['v_new']:.4f} V, tap {row['tap']} against {row['ideal']:.2f},"
              f" peak f/f_new {row['peak'] / (row['n_new'] * REFERENCE):.4f},"
              f" over the larger target {row['peak'] / (max(row['n_old'], row['n_new']) * REFERENCE):.4f},"
              f" shortest period over it {row['shortest'] / (max(row['n_old'], row['n_new']) * REFERENCE):.4f}")


def tap_errors(name, rows):
    """Worst tap error of each N in a run, the loaded tap against the one nearest the lock voltage."""
    worst = {}
    for row in rows:
        error = row["tap"] - row["nearest"]
        if abs(error) >= abs(worst.get(row["n_new"], 0)):
            worst[row["n_new"]] = error
    for n, error in sorted(worst.items()):
        print(f"{name} tap error at N {n}: {error:+d}")
    return max(abs(error) for error in worst.values())


def gated_open(trace, rows):
    """Gated steps in which clk_en was high between two cycles after the request and lock, or did not
    rise within four cycles of lock."""
    rises = trajectory.rising(trace, "clk_en")
    count = 0
    for row in rows:
        request, lock = row["request"], row["lock"]
        if not np.isfinite(lock):
            count += 1
            continue
        early = trajectory.level_at(trace, "clk_en", request + 2 * TREF) != 0
        early |= bool(np.any((rises > request) & (rises < request + lock - TREF)))
        late = not np.any((rises >= request + lock - TREF) & (rises <= request + lock + 4 * TREF))
        count += int(early or late)
    return count


def model_mode(corner, blocks, cpu):
    """The behavioural runs, printing each figure as soon as it is known."""
    window = (SPACING - 1) * TREF
    setups = run_setups(corner, blocks)
    # the noise budget and phase step at the band nearest 4 GHz at 0.35 V, which calibration stores for
    # N = 16 at every corner so far, go alongside the behavioural runs; a band stored otherwise gets its own
    # runs once they end
    early = [row for row in loop_figures(blocks, {code: {nearest_band(blocks["ring"]["middle"], n)}
                                                  for code, n in CODES.items()}) if row["n"] == 16][0]
    *runs, early_budget, early_overshoot = spicerun.together(
        *[functools.partial(run_steps, corner, blocks, name, setup, cpu) for name, setup in setups.items()],
        lambda: noise.budget_at(corner, blocks, early, cpu), lambda: phase_step_overshoot(corner, blocks, early, cpu))
    found = dict(zip(setups, runs))
    known = (early["band"], early_budget, early_overshoot)
    if found["steps"][2] is None:
        raise BenchError("steps: no step was made, so no figure of this bench can be read")
    tables = {}
    for name, (trace, analog, steps, finished) in found.items():
        if steps is None:
            continue
        table = step_table(trace, analog, steps, finished)
        first, second = ("running", "gated") if name == "steps" else ("supply", "drift")
        tables[first], tables[second] = table[:STEPS], table[STEPS:]

    # loop gain at each N's lock point
    trace, analog, steps, finished = found["steps"]
    valid = [trajectory.bits_at(trace, (f"valid{code}",), steps[0][0]) for code in CODES]
    rows = loop_figures(blocks, stored_bands(trace, steps))
    for row in rows:
        print(f"lock point at N {row['n']}: band {row['band']}, vctrl {row['vctrl']:.4f} V,"
              f" kvco {row['kvco'] / 1e9:.3f} GHz/V, icp {row['icp'] * 1e6:.2f} uA,"
              f" predicted overshoot {row['overshoot_pct']:.1f} %")
        print(f"bandwidth_mhz = {row['bandwidth_mhz']:.4f}")
        print(f"phase_margin_deg = {row['phase_margin_deg']:.3f}")
    print(f"spur_dbc = {spur(blocks, rows):.3f}")
    reach = reach_figures(blocks, rows)
    print(f"reach_bandwidth_min_mhz = {min(value for value, _ in reach) / 1e6:.4f}")
    print(f"reach_bandwidth_max_mhz = {max(value for value, _ in reach) / 1e6:.4f}")
    print(f"reach_phase_margin_deg = {min(margin for _, margin in reach):.3f}")

    # running steps: relock, lock and the frequency over the larger of the two targets
    table = tables["running"]
    print_steps("running", table)
    unsettled = sorted({row["n_new"] for row in table if np.isnan(row["relock"])})
    missing = [CODES[code] for code in CODES if not valid[code]]
    if missing:
        print("no stored code for N = " + ", ".join(str(n) for n in missing))
    if unsettled:
        print("steps that did not settle before the next request, to N = " + ", ".join(str(n) for n in unsettled))
    print(f"lock_lost_events = {trajectory.rising(trace, 'lock_lost').size}")
    print(f"bad_requests = {trajectory.rising(trace, 'bad_request').size}")
    print(f"relock_us = {trajectory.worst([row['relock'] for row in table], window) * 1e6:.4f}")
    print(f"lock_us = {trajectory.worst([row['lock'] for row in table], window) * 1e6:.4f}")
    print(f"calibration_misses = {len(missing) + len(unsettled)}")
    ratios = [row["peak"] / (max(row["n_old"], row["n_new"]) * REFERENCE) for row in table]
    gap = max(range(len(table)), key=lambda index: abs(table[index]["v_new"] - table[index]["v_old"]))
    print(f"largest lock voltage gap: step at {table[gap]['request'] * 1e6:.3f} us, N {table[gap]['n_old']} to"
          f" {table[gap]['n_new']}, {(table[gap]['v_new'] - table[gap]['v_old']) * 1e3:+.1f} mV")
    print(f"gap_step_overshoot = {ratios[gap]:.5f}")
    print(f"step_overshoot = {max(ratios):.5f}")
    shortest = [row["shortest"] / (max(row["n_old"], row["n_new"]) * REFERENCE) for row in table]
    print(f"step_cycle_overshoot = {max(shortest):.5f}")

    # kick spur at N = 16 over the tail, with tracking running
    end = steps[STEPS][0] - TREF
    _, kvco, _ = lock_point(blocks, trajectory.bits_at(trace, BAND, end), 16)
    spur_found, harmonic = kick_spur(analog, kvco, end)
    print(f"kick charge {KICK_CHARGE * 1e15:.4f} fC, largest sideband at {harmonic} x ref/{COMPARE_CYCLES}")
    print(f"comp_clk_edges = {trajectory.rising(trace, 'comp_clk').size}")
    print(f"kickback_spur_dbc = {spur_found:.3f}")

    # gated steps
    table = tables["gated"]
    print_steps("gated", table)
    print(f"relock_gated_us = {trajectory.worst([row['relock'] for row in table], window) * 1e6:.4f}")
    print(f"lock_gated_us = {trajectory.worst([row['lock'] for row in table], window) * 1e6:.4f}")
    print(f"gated_open_steps = {gated_open(trace, table)}")

    # the step with the largest gap in both modes, for the plot
    for name in ("running", "gated"):
        row = tables[name][gap]
        stop = row["request"] + (row["lock"] if np.isfinite(row["lock"]) else window) + 40 * TREF
        write_step(corner.folder / "build" / f"dvfs_{name}.csv", trace, analog, row["request"], stop,
                   row["n_new"] * REFERENCE)

    # wakes at the corner, the first written for the timing plot
    wake_window = WAKE_WAIT * TREF
    wakes = wake_table(trace, finished)
    print_wakes("wake", wakes)
    write_wake(corner.folder / "build" / "sleep_wake.csv", trace, analog, wakes[0])
    failures = wake_errors(wakes)
    print(f"wake_lock_us = {trajectory.worst([row['lock'] for row in wakes], wake_window) * 1e6:.4f}")

    # wakes after the ring's fit has moved between the temperature ends while asleep
    moved_trace, _, moved_steps, moved_finished = found["moved"]
    if moved_steps is None:
        unfinished(moved_trace, run_length(1) * 1e6, failures)
        return noise_figures(corner, blocks, rows, cpu, known)
    wakes = wake_table(moved_trace, moved_finished)
    print_wakes("drift", wakes)
    print(f"wake_lock_drift_us = {trajectory.worst([row['lock'] for row in wakes], wake_window) * 1e6:.4f}")
    print(f"wake_errors = {failures + wake_errors(wakes)}")

    # relock from the tracked taps at the other supply end and after drift
    print(f"moved_lock_lost_events = {trajectory.rising(moved_trace, 'lock_lost').size}")
    errors = []
    for name, first in (("supply", 0), ("drift", STEPS)):
        move = float(trajectory.rising(moved_trace, f"{name}_move")[0])
        print(f"{name}: running tap {trajectory.bits_at(moved_trace, VSEL, move)} at the move,"
              f" {trajectory.bits_at(moved_trace, VSEL, moved_steps[first][0] - TREF)} before the first step")
        table = tables[name]
        print_steps(name, table)
        relock = trajectory.worst([row["relock"] for row in table], window) * 1e6
        # the older rows of codes stored at the other end read these passes too
        print(f"{name}_relock_us = {relock:.4f}")
        print(f"{name}_relock_tracked_us = {relock:.4f}")
        errors.append(tap_errors(name, table))
    print(f"tap_error = {max(errors)}")
    noise_figures(corner, blocks, rows, cpu, known)


def unfinished(trace, length_us, failures):
    """Figures of the moved run when its last step did not end: no wake or step was made within the run, so
    each time is printed as the run's length, a bound it did not meet, and each wake as an error. The tap
    error has nothing to be read from and is not printed, so its row fails as unmeasured."""
    print(f"moved run unfinished: wake, relock and tap figures bounded by the run's {length_us:.2f} us;"
          " tap_error not measured")
    print(f"wake_lock_drift_us = {length_us:.4f}")
    print(f"wake_errors = {failures + WAKES}")
    print(f"moved_lock_lost_events = {trajectory.rising(trace, 'lock_lost').size}")
    for name in ("supply", "drift"):
        print(f"{name}_relock_us = {length_us:.4f}")
        print(f"{name}_relock_tracked_us = {length_us:.4f}")


def noise_figures(corner, blocks, rows, cpu, known):
    """Noise budget at the N = 16 lock point, and the loop's own phase step against the prediction; known is
    (band, budget_at result, phase-step overshoot) made ahead for one band."""
    band, budget_found, overshoot_found = known
    top = min((row for row in rows if row["n"] == 16), key=lambda row: row["phase_margin_deg"])
    _, overshoot = spicerun.together(
        lambda: noise.budget(corner, blocks, rows, cpu, {band: budget_found}),
        lambda: overshoot_found if top["band"] == band else phase_step_overshoot(corner, blocks, top, cpu))
    print(f"predicted_overshoot_pct = {top['overshoot_pct']:.2f}")
    print(f"phase_step_overshoot_pct = {overshoot:.2f}")


def settle_point(blocks, n):
    """Band nearest N times the reference at 0.35 V, its fitted law and lock voltage."""
    ring_fit = blocks["ring"]
    band = nearest_band(ring_fit["middle"], n)
    vctrl, _, _ = lock_point(blocks, band, n)
    ln_f0, kv, kv2 = ring_fit["laws"][band]
    return band, math.exp(ln_f0), kv, kv2, vctrl


def print_blocks(blocks):
    ring_fit, filter_fit = blocks["ring"], blocks["filter"]
    for band, value in enumerate(ring_fit["middle"]):
        print(f"band_{band}_ghz = {value / 1e9:.4f}")
    for band, (ln_f0, kv, kv2) in ring_fit["laws"].items():
        print(f"band {band}: f0 {math.exp(ln_f0) / 1e9:.4f} GHz, kv {kv:.3f} /V, kv2 {kv2:.3f} /V^2")
    for band in ring_fit["few"]:
        print(f"band {band} at {ring_fit['temperature']:.0f} C: {100 * math.expm1(ring_fit['shift_temp'][band]):+.2f} %,"
              f" at {ring_fit['supply']:.3f} V: {100 * math.expm1(ring_fit['shift_supply'][band]):+.2f} %")
    print(f"filter_r_kohm = {filter_fit['r'] / 1e3:.4f}")
    print(f"filter_c1_pf = {filter_fit['c1'] * 1e12:.4f}")
    print(f"filter_c2_pf = {filter_fit['c2'] * 1e12:.4f}")
    print(f"hold_r_ohm = {max(filter_fit['r_hold_out'], filter_fit['r_hold_c1']):.1f}")
    for code, tap in enumerate(filter_fit["taps"]):
        print(f"vpre_{code}_v = {tap:.4f}")
    for point in blocks["ripple"]:
        millivolts = int(round(point["vctrl"] * 1000))
        print(f"reset_{millivolts}_ps = {point['reset'] * 1e12:.2f}")
        print(f"offset_charge_{millivolts}_fc = {point['charge'] * 1e15:.4f}")
        print(f"ripple_{millivolts}_uv = {point['amplitude'] * 1e6:.2f}")
    pump_fit = blocks["pump"]
    print(f"pump_up_ua = {np.interp(fits.V_MID, pump_fit['volts'], pump_fit['up']) * 1e6:.3f}")
    print(f"pump_dn_ua = {np.interp(fits.V_MID, pump_fit['volts'], pump_fit['down']) * 1e6:.3f}")


def main(argv):
    if len(argv) != 1 or argv[0] not in ("model", "loop"):
        spicerun.fail("usage: pll.py model | loop")
    cpu = Cpu()
    try:
        corner = spicerun.Corner()
        blocks = block_runs(corner, cpu, None if argv[0] == "model" else SETTLE_NS)
        print_blocks(blocks)
        if argv[0] == "model":
            model_mode(corner, blocks, cpu)
        else:
            # the bands nearest 4 GHz and 2 GHz at 0.35 V, as calibration would store them for N = 16 and 8
            points = {n: settle_point(blocks, n) for n in SETTLE_NS}
            for n, (band, f0, kv, kv2, vctrl) in points.items():
                print(f"settling run at N {n}: band {band}, f0 {f0 / 1e9:.4f} GHz, kv {kv:.3f} /V,"
                      f" kv2 {kv2:.3f} /V^2, lock point {vctrl:.4f} V")
            band, f0, kv, kv2, vctrl = points[16]
            figures = loop.transistor_runs(corner, band=band, f0=f0, kv=kv, kv2=kv2, vlock=vctrl, low=points[8])
            for name, value in figures.items():
                if name.startswith("cpu_") and name.endswith("_s"):
                    cpu.add(f"loop_{name[4:-2]}", value)
            for name, value in step_agreement(corner, blocks, band, cpu).items():
                print(f"{name} = {value:.3f}")
    except (BenchError, measure.MeasureError, OSError) as exc:
        spicerun.fail(str(exc))
    except (ValueError, KeyError, IndexError) as exc:
        spicerun.fail(f"{type(exc).__name__}: {exc}")
    for name, seconds in cpu.seconds.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {cpu.total():.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
