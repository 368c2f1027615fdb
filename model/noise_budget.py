"""Phase noise and random jitter of the loop at its output, source by source.

The ring's share comes from its impulse sensitivity (edge shift per injected charge, read from
small kicks in a transient) and the noise current into the kicked nodes at points of its cycle.
The other sources are spectra at Vctrl or into the filter, each shaped by its own loop transfer.
Every figure is an estimate, because ngspice devices are silent in transient."""
import math

import numpy as np

import loop_gain
from measure import MeasureError

JITTER_BAND = (1e6, 125e6)
OFFSETS = np.logspace(4, 9, 101)
GRID = 512


def _array(name, value, ndim=1):
    value = np.asarray(value, dtype=float)
    if value.ndim != ndim or value.size == 0:
        raise MeasureError(f"{name} must be a {ndim}-D array with values")
    if not np.all(np.isfinite(value)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return value


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be a positive number, not {value!r}")


# noise tables

def read_noise_table(path, names):
    """A wrdata table of .noise vectors, as (frequency, {name: PSD}). ngspice prints noise
    densities as V/sqrt(Hz), so each column is squared."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except FileNotFoundError as exc:
        raise MeasureError(f"missing .noise table {path}") from exc
    except ValueError as exc:
        raise MeasureError(f"garbled .noise table {path}: {exc}") from exc
    if data.shape[1] != 2 * len(names) or data.shape[0] < 2:
        raise MeasureError(f"garbled .noise table {path}: {data.shape[1]} columns and {data.shape[0]} rows,"
                           f" {2 * len(names)} columns expected")
    freq = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"garbled .noise table {path}: a value that is not finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(data[:, 0::2] != freq[:, None]):
        raise MeasureError(f"garbled .noise table {path}: its frequencies are not one rising sweep")
    if np.any(data[:, 1::2] < 0):
        raise MeasureError(f"garbled .noise table {path}: a negative noise density")
    return freq, {name: data[:, 2 * index + 1] ** 2 for index, name in enumerate(names)}


def on_offsets(freq, psd, offsets=OFFSETS):
    """A spectrum moved onto the offsets, interpolated in log-log (linear where it touches zero)."""
    freq = _array("frequency", freq)
    psd = _array("noise density", psd)
    offsets = _array("offsets", offsets)
    if freq.shape != psd.shape or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("a spectrum needs rising positive frequencies, one value each")
    if offsets.min() < freq[0] * (1 - 1e-9) or offsets.max() > freq[-1] * (1 + 1e-9):
        raise MeasureError(f"the spectrum covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not the offsets"
                           f" {offsets.min():.3g} to {offsets.max():.3g} Hz")
    if np.any(psd < 0):
        raise MeasureError("a negative noise density")
    if np.all(psd > 0):
        return np.exp(np.interp(np.log(offsets), np.log(freq), np.log(psd)))
    return np.interp(np.log(offsets), np.log(freq), psd)


# impulse sensitivity

def edge_times(time, value, rising=True):
    """Zero crossings, each from a cubic through the four samples around it."""
    time = _array("time", time)
    value = _array("waveform", value)
    if time.shape != value.shape or time.size < 4:
        raise MeasureError("time and waveform must be equal arrays of four points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    above = value > 0
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    index = index[(index >= 1) & (index + 2 < time.size)]
    edges = np.empty(index.size)
    for slot, at in enumerate(index):
        scale = time[at + 1] - time[at]
        x = (time[at - 1:at + 3] - time[at]) / scale
        roots = np.roots(np.polyfit(x, value[at - 1:at + 3], 3))
        real = roots[np.abs(roots.imag) < 1e-9].real
        real = real[(real >= -1e-9) & (real <= 1 + 1e-9)]
        linear = -value[at] / (value[at + 1] - value[at])
        edges[slot] = time[at] + scale * (real[np.argmin(np.abs(real - linear))] if real.size else linear)
    return edges


def kick_steps(edges, kicks, period, skip=1.5, count=5):
    """Shift of the edges across each kick (s, positive when they come later).

    The edges before and after a kick, skip periods clear of it and of its neighbours, are fitted
    together with a quadratic in the edge count, so a slow drift of the period does not read as a
    step."""
    edges = _array("edges", edges)
    kicks = _array("kicks", kicks)
    _positive("period", period)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edges and kicks must rise")
    bounds = np.concatenate([[-np.inf], kicks, [np.inf]])
    steps = np.empty(kicks.size)
    for index, kick in enumerate(kicks):
        before = edges[(edges > bounds[index] + skip * period) & (edges < kick)][-count:]
        after = edges[(edges > kick + skip * period) & (edges < bounds[index + 2])][:count]
        if before.size < 3 or after.size < 3:
            raise MeasureError(f"no kick response: {before.size} edges before and {after.size} after"
                               f" the kick at {kick * 1e9:.4f} ns")
        span = np.concatenate([before, after])
        count_index = np.round((span - span[0]) / period)
        fit = np.column_stack([np.ones(span.size), count_index, count_index ** 2,
                               np.r_[np.zeros(before.size), np.ones(after.size)]])
        steps[index] = np.linalg.lstsq(fit, span, rcond=None)[0][3]
    return steps


def kick_phases(rising, kicks, period):
    """Where each kick falls in the cycle, as a share of the period after the rising edge before it."""
    rising = _array("rising edges", rising)
    kicks = _array("kicks", kicks)
    _positive("period", period)
    slot = np.searchsorted(rising, kicks) - 1
    if np.any(slot < 0):
        raise MeasureError("a kick comes before the first rising edge")
    return np.mod((kicks - rising[slot]) / period, 1.0)


def sensitivity(phases, steps, charge, floor=10e-15, largest_gap=0.25):
    """Impulse sensitivity (s/C, edge shift per injected charge) at the kicks' phases, sorted."""
    phases = _array("kick phases", phases)
    steps = _array("kick steps", steps)
    _positive("kick charge", charge)
    if phases.shape != steps.shape or phases.size < 8:
        raise MeasureError("the sensitivity needs eight kicks or more, one step each")
    if np.max(np.abs(steps)) < floor:
        raise MeasureError(f"no kick response: the largest edge shift is {np.max(np.abs(steps)) * 1e15:.2f} fs")
    phases = np.mod(phases, 1.0)
    order = np.argsort(phases)
    phases, steps = phases[order], steps[order]
    gaps = np.diff(np.append(phases, phases[0] + 1))
    if gaps.max() > largest_gap:
        raise MeasureError(f"the kicks leave {gaps.max():.2f} of the cycle uncovered")
    return phases, steps / charge


def _periodic(phases, values, grid):
    """Linear interpolation over one cycle, along the first axis of values."""
    values = np.asarray(values, dtype=float)
    order = np.argsort(np.mod(phases, 1.0))
    phases = np.mod(phases, 1.0)[order]
    values = values[order]
    if values.ndim == 1:
        return np.interp(grid, phases, values, period=1.0)
    return np.stack([np.interp(grid, phases, column, period=1.0) for column in values.T], axis=1)


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function known at some phases."""
    grid = (np.arange(GRID) + 0.5) / GRID
    return float(np.mean(_periodic(phases, values, grid)))


def difference(first, second):
    """Sensitivity to a charge moved from the second node into the first, on a uniform phase grid."""
    grid = (np.arange(GRID) + 0.5) / GRID
    return grid, _periodic(*first, grid) - _periodic(*second, grid)


def ring_phase_noise(offsets, f0, bias_phases, freq, devices):
    """Single-sideband phase noise (1/Hz) of the free-running ring from its devices' noise currents.

    devices maps each device to (sensitivity phases, sensitivity in s/C, total PSD, flicker PSD), the
    PSDs in A^2/Hz at the bias points, shape (points, freq). White noise folds through the whole
    sensitivity, L = f0^2 <h^2 S> / (2 f^2). Flicker folds through its mean, device by device,
    L = f0^2 sum <h sqrt(S)>^2 / (2 f^2)."""
    _positive("f0", f0)
    offsets = _array("offsets", offsets)
    freq = _array("frequency", freq)
    bias_phases = _array("bias phases", bias_phases)
    if bias_phases.size < 8:
        raise MeasureError("the ring's noise needs eight bias points or more")
    if not (freq[0] <= offsets.min() and f0 <= freq[-1] and offsets.max() <= freq[-1]):
        raise MeasureError(f"the .noise sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover the offsets and f0")
    if not devices:
        raise MeasureError("no device noise for the ring")
    grid = (np.arange(GRID) + 0.5) / GRID
    white = 0.0
    folded = np.zeros(freq.size)
    for device, (isf_phases, isf, total, flicker) in devices.items():
        h = _periodic(isf_phases, _array(f"sensitivity of {device}", isf), grid)
        total = _array(f"noise of {device}", total, ndim=2)
        flicker = _array(f"flicker of {device}", flicker, ndim=2)
        if total.shape != (bias_phases.size, freq.size) or flicker.shape != total.shape:
            raise MeasureError(f"noise of {device} is not one spectrum a bias point")
        thermal = [np.interp(math.log(f0), np.log(freq), row) for row in np.clip(total - flicker, 0, None)]
        white += np.mean(h ** 2 * _periodic(bias_phases, thermal, grid))
        folded += np.mean(h[:, None] * _periodic(bias_phases, np.sqrt(flicker), grid), axis=0) ** 2
    return f0 ** 2 * (white + on_offsets(freq, folded, offsets)) / (2 * offsets ** 2)


# loop transfers

def check_convergence(icp, r, c1, c2, kvco, n, tref, order=6):
    """Fails unless every pole of 1/(1+T) lies in the left half-plane, with the Tref/2 lag as a
    Pade approximant. Time is counted in reference periods to keep the coefficients near one."""
    import control

    for name, value in dict(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, tref=tref).items():
        _positive(name, value)
    s = control.tf("s")
    gain = icp * kvco * tref ** 2 / (n * (c1 + c2))
    zero = r * c1 / tref
    pole = r * c1 * c2 / ((c1 + c2) * tref)
    lag = control.tf(*control.pade(0.5, order))
    loop = gain * (1 + zero * s) / (s ** 2 * (1 + pole * s)) * lag
    poles = control.poles(control.feedback(1, loop))
    if poles.size == 0 or not np.all(np.isfinite(poles)):
        raise MeasureError("the loop's transfer does not converge: its closed-loop poles cannot be found")
    worst = poles[np.argmax(poles.real)]
    if worst.real >= 0:
        raise MeasureError(f"the loop's transfer does not converge: a closed-loop pole at"
                           f" {abs(worst) / (2 * math.pi * tref) / 1e6:.3g} MHz has a real part >= 0")
    return poles / tref


def loop_transfers(offsets, icp, r, c1, c2, kvco, n, tref):
    """Output phase per unit of each kind of source: ring phase, Vctrl voltage (rad/V) and current
    into the filter (rad/A).

    The detector samples once a reference period, so a source at offset f is corrected through the
    sampled loop Ts: the output keeps (1 + Ts - T) / (1 + Ts) of it, T being the loop without its
    lag. Its images from the nearest multiples of the reference are left out: with the tt figures
    and a source that reaches the output as 1/f^2 (the ring, and R through kvco) they add about
    1.4 % at 1 MHz and 0.1 % at 125 MHz."""
    check_convergence(icp, r, c1, c2, kvco, n, tref)
    offsets = _array("offsets", offsets)
    s = 2j * np.pi * offsets
    lag_free = loop_gain.open_loop(offsets, icp, r, c1, c2, kvco, n, tref) * np.exp(s * tref / 2)

    # at a multiple of the reference an image sits at dc, Ts is infinite and nothing is corrected
    harmonic = np.isclose(offsets * tref, np.round(offsets * tref), rtol=0, atol=1e-9)
    correction = np.zeros(offsets.size, dtype=complex)
    if np.any(~harmonic):
        sampled = loop_gain.sampled_loop(offsets[~harmonic], icp, r, c1, c2, kvco, n, tref)
        correction[~harmonic] = lag_free[~harmonic] / (1 + sampled)
    sensitivity_function = 1 - correction
    vctrl = 2 * np.pi * kvco / s * sensitivity_function
    current = vctrl * loop_gain.filter_impedance(s, r, c1, c2)
    # timing noise at the detector's input, in seconds, comes out as seconds of output timing
    timing = correction
    for name, value in (("ring", sensitivity_function), ("vctrl", vctrl), ("current", current), ("timing", timing)):
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"the loop's transfer does not converge: the {name} transfer is not finite")
    return {"ring": sensitivity_function, "vctrl": vctrl, "current": current, "timing": timing}


def sampled_current(offsets, freq, thermal, flicker, duty, fref):
    """PSD (A^2/Hz) that a source switched onto the filter for a share duty of each reference period
    puts into it. Flicker is slow, so its amplitude scales with the duty. Thermal noise folds from
    every harmonic of the window, and the table's top value stands beyond its end."""
    offsets = _array("offsets", offsets)
    _positive("fref", fref)
    if not (0 < duty <= 1):
        raise MeasureError(f"the on share of the pump must lie in (0, 1], not {duty!r}")
    slow = duty ** 2 * on_offsets(freq, flicker, offsets)
    harmonics = np.arange(-int(math.ceil(20 / duty)), int(math.ceil(20 / duty)) + 1)
    weights = duty ** 2 * np.sinc(harmonics * duty) ** 2
    freq = _array("frequency", freq)
    thermal = _array("thermal noise", thermal)
    folded = np.empty(offsets.size)
    for index, offset in enumerate(offsets):
        at = np.abs(offset + harmonics * fref)
        at = np.clip(at, freq[0], freq[-1])
        folded[index] = np.sum(weights * np.interp(np.log(at), np.log(freq), thermal))
    return slow + folded


def closed_loop(offsets, loop, free_ring, vctrl_noise, current_noise, timing_noise=None):
    """Single-sideband phase noise (1/Hz) at the output by source: the free-running ring's L(f), and
    one-sided PSDs at Vctrl (V^2/Hz), into the filter (A^2/Hz) and of the edge times at the
    detector's input (s^2/Hz)."""
    transfer = loop_transfers(offsets, **loop)
    f0 = loop["n"] / loop["tref"]
    found = {}
    for name, level in free_ring.items():
        found[name] = _array(f"phase noise of {name}", level) * np.abs(transfer["ring"]) ** 2
    for name, psd in vctrl_noise.items():
        found[name] = np.abs(transfer["vctrl"]) ** 2 * _array(f"noise of {name}", psd) / 2
    for name, psd in current_noise.items():
        found[name] = np.abs(transfer["current"]) ** 2 * _array(f"noise of {name}", psd) / 2
    for name, psd in (timing_noise or {}).items():
        found[name] = (2 * np.pi * f0) ** 2 * np.abs(transfer["timing"]) ** 2 * _array(f"noise of {name}", psd) / 2
    for name, level in found.items():
        if level.shape != np.shape(offsets) or np.any(level < 0):
            raise MeasureError(f"phase noise of {name} is not one positive value an offset")
    return found


# detector and dividers

def edge_slopes(time, value, level, rising=True):
    """Times (s) and slopes (V/s) of the crossings of level, each from the two samples around it."""
    time = _array("time", time)
    value = _array("waveform", value)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and waveform must be equal arrays of two points or more")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    times = time[index] + (level - value[index]) / slopes
    return times, slopes


def edge_timing(offsets, freq, thermal, flicker, current, slope, swing, fref):
    """One-sided PSD (s^2/Hz) of the time of one edge a reference period, from the noise current
    into its node held at the crossing (A^2/Hz) and the node's charging current there (A).

    Charge that the noise puts on the node over the window it takes the edge to swing to its
    crossing, swing / slope, moves the crossing by that charge over the current. Flicker is slow
    and moves it by its whole window. Thermal noise averaged over the window is white, and each
    edge samples it once, so it folds into the band below fref / 2."""
    offsets = _array("offsets", offsets)
    for name, value in (("swing", swing), ("fref", fref)):
        _positive(name, value)
    for name, value in (("charging current", current), ("slope", slope)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value != 0):
            raise MeasureError(f"the {name} of an edge must be a number other than zero, not {value!r}")
    if (current > 0) != (slope > 0):
        raise MeasureError(f"an edge of slope {slope:.3g} V/s against a charging current of {current:.3g} A:"
                           " the node is not held where it switches")
    thermal = _array("thermal noise", thermal)
    if np.any(thermal < 0):
        raise MeasureError("a negative noise density")
    window = swing / abs(slope)
    white = float(np.median(thermal))
    return (window / current) ** 2 * (on_offsets(freq, flicker, offsets) + white / (fref * window))


def reference_timing(offsets, floor_dbc, fref):
    """One-sided PSD (s^2/Hz) of the reference's edge times from a white phase-noise floor (dBc/Hz)."""
    offsets = _array("offsets", offsets)
    _positive("fref", fref)
    if not (isinstance(floor_dbc, (int, float)) and math.isfinite(floor_dbc) and floor_dbc < 0):
        raise MeasureError(f"a phase-noise floor must be a negative figure in dBc/Hz, not {floor_dbc!r}")
    return np.full(offsets.size, 2 * 10 ** (floor_dbc / 10) / (2 * math.pi * fref) ** 2)


# supply

def supply_pushing(f0, nodes):
    """Frequency pushing (Hz/V, complex, one value a modulation frequency) of the ring by its supply.

    nodes maps each node to (sensitivity phases, sensitivity in s/C, bias phases, current into the
    held node per volt of supply with shape (points, freq), count of such nodes in the ring). A
    current i into a node of sensitivity h delays the edges at the rate <h i> over the cycle, so
    the frequency moves by -f0 <h i>."""
    _positive("f0", f0)
    if not nodes:
        raise MeasureError("no supply currents for the ring")
    grid = (np.arange(GRID) + 0.5) / GRID
    total = None
    for node, (isf_phases, isf, bias_phases, current, count) in nodes.items():
        h = _periodic(isf_phases, _array(f"sensitivity of {node}", isf), grid)
        bias_phases = _array("bias phases", bias_phases)
        current = np.asarray(current, dtype=complex)
        if current.ndim != 2 or current.shape[0] != bias_phases.size or current.shape[1] == 0:
            raise MeasureError(f"supply current of {node} is not one spectrum a bias point")
        if not np.all(np.isfinite(current)):
            raise MeasureError(f"supply current of {node} holds a value that is not finite")
        if not (isinstance(count, int) and count > 0):
            raise MeasureError(f"count of node {node} must be a positive integer")
        if total is not None and current.shape[1] != total.size:
            raise MeasureError(f"supply current of {node} has another frequency sweep")
        mean = (np.mean(h[:, None] * _periodic(bias_phases, current.real, grid), axis=0)
                + 1j * np.mean(h[:, None] * _periodic(bias_phases, current.imag, grid), axis=0))
        total = count * mean if total is None else total + count * mean
    return -f0 * total


def run_pushing(low, high, step, f0):
    """Pushing (Hz/V at f0) from two ring runs a step (V) apart, low and high their frequencies:
    f0 (high / low - 1) / step."""
    _positive("f0", f0)
    for name, value in (("low frequency", low), ("high frequency", high), ("step", step)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"the {name} must be a positive number, not {value!r}")
    return f0 * (high / low - 1) / step


def pushing_ratio(pushing, shift, step, f0):
    """The dc pushing (Hz/V) over the pushing of a ring run's shift of ln f over a supply step (V)."""
    _positive("f0", f0)
    for name, value in (("pushing", pushing), ("supply shift", shift), ("supply step", step)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value != 0):
            raise MeasureError(f"the {name} must be a number other than zero, not {value!r}")
    return pushing / (f0 * math.expm1(shift) / step)


def pushing_agrees(pushing, shift, step, f0, tolerance=0.2):
    """Fails unless the dc pushing (Hz/V) and a ring run's shift of ln f over a supply step (V)
    have one sign and lie within the tolerance of each other. Returns the ratio."""
    ratio = pushing_ratio(pushing, shift, step, f0)
    measured = pushing / ratio
    if not (1 - tolerance <= ratio <= 1 + tolerance):
        raise MeasureError(f"the supply pushing at dc, {pushing / 1e6:.4g} MHz/V, does not agree with the ring"
                           f" run's {measured / 1e6:.4g} MHz/V")
    return ratio


def supply_phase_noise(offsets, freq, pushing, transfer, psd):
    """Single-sideband phase noise (1/Hz) at the output from a one-sided supply PSD (V^2/Hz), through
    the pushing (Hz/V, complex, on freq) and the loop's transfer of the ring's phase on the offsets."""
    offsets = _array("offsets", offsets)
    psd = _array("supply noise", psd)
    transfer = np.asarray(transfer, dtype=complex)
    if psd.shape != offsets.shape or transfer.shape != offsets.shape:
        raise MeasureError("supply noise and transfer need one value an offset")
    magnitude = on_offsets(freq, np.abs(np.asarray(pushing, dtype=complex)), offsets)
    return np.abs(transfer) ** 2 * magnitude ** 2 * psd / (2 * offsets ** 2)


def white_supply(offsets, rms, band=JITTER_BAND):
    """One-sided PSD (V^2/Hz) of white supply noise of the given rms over the band, zero outside it."""
    offsets = _array("offsets", offsets)
    _positive("rms", rms)
    inside = (offsets >= band[0] * (1 - 1e-9)) & (offsets <= band[1] * (1 + 1e-9))
    return np.where(inside, rms ** 2 / (band[1] - band[0]), 0.0)


def tone_spur_dbc(amplitude, tones, pushing, transfer):
    """Level (dBc) of each sideband that a supply tone of the given amplitude (V, peak) makes at each
    tone frequency, from the pushing (Hz/V) and the loop's transfer of the ring's phase there. The
    peak phase deviation is |transfer pushing| amplitude / f, and each sideband holds half of it."""
    _positive("amplitude", amplitude)
    tones = _array("tone frequencies", tones)
    if np.any(tones <= 0):
        raise MeasureError("tone frequencies must be positive")
    pushing = np.asarray(pushing, dtype=complex)
    transfer = np.asarray(transfer, dtype=complex)
    if pushing.shape != tones.shape or transfer.shape != tones.shape:
        raise MeasureError("pushing and transfer need one value a tone")
    deviation = np.abs(transfer * pushing) * amplitude / tones
    if not np.all(np.isfinite(deviation)) or np.any(deviation <= 0):
        raise MeasureError("a supply tone that moves no phase")
    return 20 * np.log10(deviation / 2)


def worst_tone(tones, levels):
    """(frequency, level) of the largest spur."""
    tones = _array("tone frequencies", tones)
    levels = _array("spur levels", levels)
    if tones.shape != levels.shape:
        raise MeasureError("one spur level a tone")
    index = int(np.argmax(levels))
    return float(tones[index]), float(levels[index])


# figures

def integrated_jitter(offsets, level, f0, band=JITTER_BAND, points=4001):
    """RMS jitter (s) from single-sideband phase noise integrated over the band: sqrt(2 int L) / (2 pi f0)."""
    _positive("f0", f0)
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    value = on_offsets(offsets, level, grid)
    return math.sqrt(2 * np.trapezoid(value, grid)) / (2 * math.pi * f0)


def dbc(level):
    level = np.asarray(level, dtype=float)
    if np.any(level <= 0) or not np.all(np.isfinite(level)):
        raise MeasureError("phase noise must be positive to give dBc/Hz")
    return 10 * np.log10(level)


def worst(values):
    """The largest of a set of figures."""
    values = _array("figures", list(values))
    return float(values.max())


def dominant(figures):
    """Name of the largest figure."""
    if not figures:
        raise MeasureError("no figures to compare")
    for name, value in figures.items():
        _array(name, [value])
    return max(figures, key=lambda name: figures[name])


def figure_of_merit(jitter, power):
    """10 log10((jitter / 1 s)^2 power / 1 mW), jitter in s and power in W."""
    _positive("jitter", jitter)
    _positive("power", power)
    return 10 * math.log10(jitter ** 2 * power / 1e-3)
