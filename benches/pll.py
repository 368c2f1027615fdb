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
GAIN_SESSIONS = 4
# band 15 at 0.35 V lies well inside these (4.2 to 7.2 GHz at the corners, clean-clone CI run of f1f2704)
TOP_BAND = (2.4e9, 12e9)
# the ring's bias takes nanoseconds to settle from the forced start, and reads about 1 % slow
# in its first two cycles, so each run is timed after this
RING_SETTLE = 4e-9
# a 25 ps step limit gives the charge and ripple of a 4 ps limit within 0.2 %, in 40 % of the time
RIPPLE_STEP = 25e-12
HOLD_CURRENT = 2e-6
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
    for code in range(3):
        alters += [f"alter Vsel0 {corner.vdd if code & 1 else 0}", f"alter Vsel1 {corner.vdd if code & 2 else 0}",
                   "op"]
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
Xbias en vsel0 vsel1 ibias vpre vdd 0 tavlok_bias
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

def ripple_deck(corner, vctrl):
    vdd = corner.vdd
    stop = (RIPPLE_CYCLES + 0.5) * TREF
    clock = f"pulse(0 {vdd} {TREF / 2:.4e} 20p 20p {TREF / 2 - 20e-12:.4e} {TREF:.4e})"
    return f"""* pfd, pump and filter in lock, reference and feedback edges aligned
{corner.preamble()}
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vrefin refin 0 {clock}
Vfbin fbin 0 {clock}
{spicerun.driver("ref", "refin")}{spicerun.driver("fb", "fbin")}Ven en 0 {vdd}
Vsel0 vsel0 0 {vdd}
Vsel1 vsel1 0 0
Vhold hold 0 0
Vpark park 0 0
Xpfd ref fb park up upb dn dnb up_wide dn_wide vdd 0 tavlok_pfd
Xpump up upb dn dnb out c1 ibias vdd 0 tavlok_pump
Xfilter out c1 hold vpre vdd 0 tavlok_filter
Xbias en vsel0 vsel1 ibias vpre vdd 0 tavlok_bias
.ic v(out)={vctrl} v(c1)={vctrl}
.tran 2p {stop:.4e} 0 {RIPPLE_STEP:.3g}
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

    def one(vctrl, name):
        _, _, seconds = spicerun.run(ripple_deck(corner, vctrl), corner.folder, name, expect=("ripple_done",))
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
CAL_ALLOW = 3600
LOCK_WAIT = 250
SPACING = 300
SETTLE = 250
EVENTS = ("ref_d", "fb_d", "n_req", "lock", "lock_lost", "hold_d", "park", "done", "cal_busy", "cal_fail",
          "bad_request", "fit_switch", "band3", "band2", "band1", "band0", "p2", "p1", "p0",
          "valid4", "valid3", "valid2", "valid1", "valid0")


def table(name, points, values):
    pairs = ", ".join(f"{point:.6g}, {value:.8g}" for point, value in zip(points, values))
    return f".func {name}(x) = pwl(x, {pairs})"


def fit_lines(blocks, shift, fit_start):
    """The .param and .func lines of fit.sp."""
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
        f".param fit_start={fit_start}",
        table("icp_up", volts, pump_fit["up"]),
        table("icp_dn", volts, pump_fit["down"]),
        table("offset_charge", [point["vctrl"] for point in ripple], extra),
        table("tap", range(3), filter_fit["taps"]),
        table("ln_f0", bands, ring_fit["ln_f0"]),
        table("ln_shift", bands, shift),
        table("kv_band", bands, ring_fit["kv"]),
        table("kv2_band", bands, ring_fit["kv2"]),
    ]
    return "\n".join(lines) + "\n"


def compile_logic(folder, mode):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no rtl/*.sv to compile")
    settings = {"Mode": mode, "CalAllow": CAL_ALLOW, "LockWait": LOCK_WAIT, "Spacing": SPACING, "Settle": SETTLE}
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


def run_length(mode):
    """End of a run: reset, the calibration allowance, the first lock, the fit switch and the steps,
    with a few cycles to spare."""
    cycles = RESET_CYCLES + CAL_ALLOW + 12 + LOCK_WAIT + (SETTLE if mode else 0) + (20 if mode == 0 else 5) * (
        SPACING + 2) + 16
    return (cycles + 1) * TREF


def behavioural_run(corner, blocks, name, mode, shift, fit_start, cpu):
    """One run of the behavioural loop; returns the event trace and the analog samples."""
    for path in OSDI:
        if not path.is_file():
            raise BenchError(f"missing {path.relative_to(ROOT)} (run make model)")
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fit.sp").write_text(fit_lines(blocks, shift, fit_start))
    compile_logic(folder, mode)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    deck = MODEL.read_text() + f"""
.control
save v(out) v(c1) v(fit)
tran 1n {run_length(mode):.6g} 0 0.5n
eprvcd {' '.join(EVENTS)} > events.vcd
linearize v(out) v(c1) v(fit)
wrdata analog.txt v(out) v(c1) v(fit)
echo "model_done = 1"
.endc
.end
"""
    _, _, seconds = spicerun.run(deck, folder, "model", expect=("model_done",), osdi=OSDI)
    cpu.add("model", seconds)
    trace = trajectory.read_vcd(folder / "events.vcd")
    time, (vctrl, node_c1, fit) = spicerun.read_table(folder / "analog.txt", 3)
    return trace, {"time": time, "vctrl": vctrl, "c1": node_c1, "fit": fit}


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
    """Band and p loaded at each request, read half a hold after it."""
    found = {}
    for request, _, _ in steps:
        when = request + 8 * TREF
        code = trajectory.bits_at(trace, ("p2", "p1", "p0"), when)
        band = trajectory.bits_at(trace, ("band3", "band2", "band1", "band0"), when)
        if code not in CODES:
            raise BenchError(f"p = {code} after the request at {request * 1e6:.3f} us")
        found.setdefault(code, set()).add(band)
    return found


def run_steps(corner, blocks, name, mode, shift, fit_start, cpu):
    trace, analog = behavioural_run(corner, blocks, name, mode, shift, fit_start, cpu)
    finished = trajectory.rising(trace, "done")
    if finished.size == 0:
        raise BenchError(f"{name}: the last step did not end within {run_length(mode) * 1e6:.2f} us"
                         " (calibration longer than its allowance?)")
    steps = trajectory.step_times(trace, TREF, float(finished[0]))
    expected = 20 if mode == 0 else 5
    if len(steps) != expected:
        raise BenchError(f"{name}: {len(steps)} requests seen, {expected} made")
    return trace, analog, steps


def write_step(path, trace, analog, request, stop):
    """Trajectory of one DVFS step: Vctrl, hold, park, lock and the frequency error at each edge."""
    ref = trajectory.rising(trace, "ref_d")
    fb = trajectory.rising(trace, "fb_d")
    edges = ref[(ref > request - 10 * TREF) & (ref < stop)]
    phase, frequency = trajectory.edge_errors(edges, fb, TREF)
    rows = ["time_s,vctrl_v,hold,park,lock,phase_error_s,frequency_error"]
    for edge, error, offset in zip(edges, phase, frequency):
        levels = [trajectory.level_at(trace, signal, edge) for signal in ("hold_d", "park", "lock")]
        vctrl = np.interp(edge, analog["time"], analog["vctrl"])
        rows.append(f"{edge:.6e},{vctrl:.6f}," + ",".join(f"{level:.0f}" for level in levels)
                    + f",{error:.4e},{offset:.4e}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(rows) + "\n")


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


def model_mode(corner, blocks, cpu):
    """The behavioural runs, printing each figure as soon as it is known."""
    ring_fit = blocks["ring"]
    window = (SPACING - 1) * TREF

    # cold start at the corner and the twenty ordered steps
    trace, analog, steps = run_steps(corner, blocks, "steps", 0, [0.0] * 16, 0, cpu)
    valid = [trajectory.bits_at(trace, (f"valid{code}",), steps[0][0]) for code in CODES]
    bands = stored_bands(trace, steps)
    slowest = max(range(len(steps)), key=lambda index: np.nan_to_num(steps[index][1], nan=window))
    stop = steps[slowest + 1][0] if slowest + 1 < len(steps) else steps[slowest][0] + window
    write_step(corner.folder / "build" / "dvfs_step.csv", trace, analog, steps[slowest][0], stop)

    # loop gain at each N's lock point
    rows = loop_figures(blocks, bands)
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

    # relock and lock over the twenty steps
    unsettled = sorted({CODES[trajectory.bits_at(trace, ("p2", "p1", "p0"), request + 8 * TREF)]
                        for request, relock, _ in steps if np.isnan(relock)})
    missing = [CODES[code] for code in CODES if not valid[code]]
    for request, relock, lock in steps:
        code = trajectory.bits_at(trace, ("p2", "p1", "p0"), request + 8 * TREF)
        print(f"step at {request * 1e6:.3f} us to N = {CODES[code]}: relock {relock * 1e6:.3f} us,"
              f" lock {lock * 1e6:.3f} us")
    if missing:
        print("no stored code for N = " + ", ".join(str(n) for n in missing))
    if unsettled:
        print("steps that did not settle before the next request, to N = " + ", ".join(str(n) for n in unsettled))
    print(f"lock_lost_events = {trajectory.rising(trace, 'lock_lost').size}")
    print(f"bad_requests = {trajectory.rising(trace, 'bad_request').size}")
    print(f"relock_us = {trajectory.worst([relock for _, relock, _ in steps], window) * 1e6:.4f}")
    print(f"lock_us = {trajectory.worst([lock for _, _, lock in steps], window) * 1e6:.4f}")
    print(f"calibration_misses = {len(missing) + len(unsettled)}")

    # cold starts at the other temperature end and at the other supply end, where the fit moves
    # back to the corner's own and five steps follow, and the loop's own phase step against the
    # prediction: these run while the noise budget at the N = 16 lock point runs and prints, and
    # print after it
    others = (("drift", ring_fit["shift_temp"], "drift_relock_us"),
              ("supply", ring_fit["shift_supply"], "supply_relock_us"))
    top = min((row for row in rows if row["n"] == 16), key=lambda row: row["phase_margin_deg"])
    _, *found = spicerun.together(
        lambda: noise.budget(corner, blocks, rows, cpu),
        *[functools.partial(run_steps, corner, blocks, name, 1, shift, 1, cpu) for name, shift, _ in others],
        lambda: phase_step_overshoot(corner, blocks, top, cpu))
    for (name, _, figure), (_, _, other_steps) in zip(others, found):
        for request, relock, lock in other_steps:
            print(f"{name} step at {request * 1e6:.3f} us: relock {relock * 1e6:.3f} us, lock {lock * 1e6:.3f} us")
        print(f"{figure} = {trajectory.worst([relock for _, relock, _ in other_steps], window) * 1e6:.4f}")
    print(f"predicted_overshoot_pct = {top['overshoot_pct']:.2f}")
    print(f"phase_step_overshoot_pct = {found[-1]:.2f}")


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
