"""Open-loop gain, bandwidth, phase margin and reference spur of the charge-pump loop."""
import math

import numpy as np

from measure import MeasureError


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value!r}")


def filter_impedance(s, r, c1, c2):
    """Z(s) of the R-C1-C2 filter seen by the pump."""
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(freq, icp, r, c1, c2, kvco, n, tref):
    """T(s) = Icp Z(s) Kvco / (N s), with Kvco in Hz/V and the Tref/2 lag of a sampling detector."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return icp * filter_impedance(s, r, c1, c2) * kvco / (n * s) * np.exp(-s * tref / 2)


def sampled_loop(freq, icp, r, c1, c2, kvco, n, tref, aliases=4000):
    """Loop gain of the detector that puts Icp times each edge's error into the filter once a
    reference period: the loop without the lag, summed over its images at every multiple of the
    reference. It has the cycle-by-cycle loop's response at the edges, which the Tref/2 lag only
    approximates. The images beyond the last fall as 1/k^2 and are added as a tail."""
    freq = np.asarray(freq, dtype=float)
    shifts = np.arange(-aliases, aliases + 1) / tref
    at = freq[..., None] + shifts
    if np.any(np.isclose(at, 0, rtol=0, atol=1e-9 / tref)):
        raise MeasureError("the sampled loop is not defined at a multiple of the reference frequency")
    lag_free = open_loop(at, icp, r, c1, c2, kvco, n, tref) * np.exp(1j * np.pi * at * tref)
    total = lag_free.sum(axis=-1)
    # far images go as 1/k^2, scaled from the outermost pair
    edge = (lag_free[..., 0] + lag_free[..., -1]) / 2
    tail = edge * aliases ** 2 * (np.pi ** 2 / 6 - np.sum(1 / np.arange(1, aliases + 1) ** 2))
    return total + 2 * tail


def margins(icp, r, c1, c2, kvco, n, tref):
    """Unity-gain frequency (Hz) and phase margin (degrees) of T(s)."""
    _positive(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, tref=tref)
    freq = np.logspace(3, 11, 8001)
    gain = np.abs(open_loop(freq, icp, r, c1, c2, kvco, n, tref))
    below = np.nonzero(gain < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the loop gain does not cross unity between 1 kHz and 100 GHz")
    upper = below[0]
    low, high = freq[upper - 1], freq[upper]
    # |T| falls monotonically, so bisect on the bracketing pair
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(open_loop(middle, icp, r, c1, c2, kvco, n, tref)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    # -T has the phase margin as its angle, which stays clear of the +-180 degree wrap
    margin = math.degrees(np.angle(-open_loop(crossover, icp, r, c1, c2, kvco, n, tref)))
    return crossover, margin


def step_response(icp, r, c1, c2, kvco, n, tref, cycles, step=100e-12, charge=0.0, start=0.0):
    """Feedback-minus-reference error at each reference edge after a phase step, positive when fb lags.

    The loop is taken cycle by cycle: each edge puts Icp times its error, plus the pump's net charge
    with aligned edges, into C2 as an impulse, and the filter and the oscillator's excess phase are
    then solved exactly over one reference period. Vctrl starts `start` volts above its lock value."""
    _positive(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, tref=tref)
    if not (isinstance(cycles, (int, np.integer)) and cycles > 0):
        raise MeasureError(f"cycles must be a positive count, not {cycles!r}")
    if not (math.isfinite(step) and math.isfinite(charge) and math.isfinite(start)):
        raise MeasureError("step, charge and start must be finite")
    total = c1 + c2
    tau = r * c1 * c2 / total
    decay = math.exp(-tref / tau)
    v_out = v_c1 = start
    excess = 0.0
    errors = np.empty(cycles)
    for index in range(cycles):
        error = step - excess * tref
        errors[index] = error
        v_out += (icp * error + charge) / c2

        # exact filter solution to the next edge
        mean = (c1 * v_c1 + c2 * v_out) / total
        difference = v_out - v_c1
        area = mean * tref + difference * c1 / total * tau * (1 - decay)
        v_out = mean + difference * c1 / total * decay
        v_c1 = mean - difference * c2 / total * decay
        excess += kvco / n * area
    if not np.isfinite(errors).all():
        raise MeasureError("the cycle-by-cycle loop diverges")
    return errors


def continuous_step_response(icp, r, c1, c2, kvco, n, tref, cycles, step=100e-12, charge=0.0, oversample=32,
                             window=4096):
    """The same errors from the continuous loop T(s) of open_loop, sampled at the reference edges.

    The step response of T / (1 + T) comes from the impulse response on a grid of window reference
    periods, which must be long enough for it to die out."""
    _positive(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, tref=tref)
    if not (isinstance(cycles, (int, np.integer)) and 0 < cycles < window // 2):
        raise MeasureError(f"cycles must be a positive count under {window // 2}, not {cycles!r}")
    dt = tref / oversample
    points = window * oversample
    freq = np.fft.rfftfreq(points, dt)
    gain = open_loop(freq[1:], icp, r, c1, c2, kvco, n, tref)
    closed = np.concatenate([[1.0], gain / (1 + gain)])
    impulse = np.fft.irfft(closed, points) / dt
    if np.max(np.abs(impulse[points // 4:points // 2])) * tref > 1e-6:
        raise MeasureError("the closed loop has not died out within the window")
    follow = np.concatenate([[0.0], np.cumsum((impulse[1:] + impulse[:-1]) / 2) * dt])
    follow = follow[::oversample][:cycles]
    # the net charge pulls the loop to -charge / Icp, through the same closed loop as the step
    return step - (step + charge / icp) * follow


def step_overshoot(icp, r, c1, c2, kvco, n, tref, cycles=400):
    """Peak overshoot of the feedback after a reference phase step, from the cycle-by-cycle loop."""
    step = 100e-12
    errors = step_response(icp, r, c1, c2, kvco, n, tref, cycles, step=step)
    if np.max(np.abs(errors[-cycles // 10:])) > step:
        raise MeasureError("the cycle-by-cycle loop does not settle")
    return max(0.0, float(np.max(-errors / step)))


def ripple_amplitude(time, value, period, cycles):
    """Amplitude of the fundamental at 1/period over the last whole cycles, linear drift removed."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 10:
        raise MeasureError("ripple needs equal time and value arrays")
    if not (np.isfinite(time).all() and np.isfinite(value).all()) or np.any(np.diff(time) <= 0):
        raise MeasureError("garbled ripple waveform")
    _positive(period=period, cycles=cycles)
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError("the waveform is shorter than the cycles asked for")
    grid = np.linspace(start, time[-1], int(cycles) * 400 + 1)
    samples = np.interp(grid, time, value)
    # the ends are a whole number of cycles apart, so their difference is the drift alone
    samples = samples - (samples[-1] - samples[0]) * (grid - start) / (grid[-1] - start)
    phasor = np.exp(-2j * np.pi * (grid - start) / period)
    return float(abs(2 * np.trapezoid(samples * phasor, grid) / (grid[-1] - grid[0])))


def spur_dbc(amplitude, kvco, fref):
    """Reference sideband of a carrier frequency-modulated by a ripple of the given amplitude (V)."""
    _positive(kvco=kvco, fref=fref)
    if not (math.isfinite(amplitude) and amplitude > 0):
        raise MeasureError("the ripple amplitude must be a positive number")
    beta = kvco * amplitude / fref
    return 20 * math.log10(beta / 2)
