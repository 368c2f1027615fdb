"""Block figures fitted from bench runs: filter values, hold switch, ring tuning law."""
import math

import numpy as np

from measure import MeasureError

V_MID = 0.35


def _array(name, values, count=None):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0 or (count is not None and values.size != count):
        raise MeasureError(f"{name} must be a 1-D array" + (f" of {count}" if count else ""))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return values


def filter_values(freq, impedance):
    """R, C1 and C2 from the impedance of the filter seen at its out node.

    Y (1 + s R C1) = s (C1 + C2) + s^2 R C1 C2 is linear in R C1, C1 + C2 and R C1 C2, so the fit
    is a weighted linear least-squares problem."""
    freq = _array("frequency", freq)
    impedance = _array("impedance", impedance, freq.size)
    if freq.size < 4 or np.any(freq <= 0) or np.any(impedance == 0):
        raise MeasureError("the impedance fit needs four points or more at positive frequencies")
    s = 2j * np.pi * freq
    admittance = 1 / impedance
    columns = np.column_stack([-s * admittance, s, s * s]) / admittance[:, None]
    target = np.ones_like(admittance)
    stacked = np.vstack([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])
    scale = np.abs(stacked).max(axis=0)
    solution, *_ = np.linalg.lstsq(stacked / scale, rhs, rcond=None)
    tau, total, product = solution / scale
    if not (tau > 0 and total > 0 and product > 0):
        raise MeasureError("the impedance does not fit an R-C1-C2 filter")
    c2 = product / tau
    c1 = total - c2
    if c1 <= 0:
        raise MeasureError("the impedance fit gives a C1 that is not positive")
    r = tau / c1
    fitted = (1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total))
    error = float(np.max(np.abs(fitted / impedance - 1)))
    if error > 0.05:
        raise MeasureError(f"the R-C1-C2 fit misses the impedance by {error * 100:.1f} %")
    return {"r": float(r), "c1": float(c1), "c2": float(c2), "fit_error": error}


def hold_resistance(current, v_out, v_c1, v_pre, r):
    """On-resistance of the out and c1 preset switches, from a current forced into out.

    The current splits between the out switch and the path through R and the c1 switch."""
    for name, value in (("current", current), ("v_out", v_out), ("v_c1", v_c1), ("v_pre", v_pre), ("r", r)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    if current == 0 or r <= 0:
        raise MeasureError("hold resistance needs a non-zero current and a positive R")
    through_r = (v_out - v_c1) / r
    direct = current - through_r
    if direct * current <= 0 or through_r * current <= 0:
        raise MeasureError("the forced current does not flow through both switches")
    return (v_out - v_pre) / direct, (v_c1 - v_pre) / through_r


def tuning_law(points, frequencies):
    """ln f = ln f0 + kv (v - 0.35) + kv2 (v - 0.35)^2 through three or more points."""
    points = _array("Vctrl points", points)
    frequencies = _array("frequencies", frequencies, points.size)
    if points.size < 3 or np.any(frequencies <= 0) or np.unique(points).size != points.size:
        raise MeasureError("the tuning law needs three distinct points with positive frequencies")
    kv2, kv, ln_f0 = np.polyfit(points - V_MID, np.log(frequencies), 2)
    return float(ln_f0), float(kv), float(kv2)


def lock_voltage(ln_f0, kv, kv2, target, low=0.0, high=0.7):
    """Vctrl at which the tuning law gives the target, on the rising branch nearest 0.35 V."""
    if not all(math.isfinite(value) for value in (ln_f0, kv, kv2)) or not target > 0:
        raise MeasureError("tuning law or target is not a finite number")
    grid = np.linspace(low, high, 7001)
    law = ln_f0 + kv * (grid - V_MID) + kv2 * (grid - V_MID) ** 2
    rising = np.gradient(law, grid) > 0
    error = np.abs(law - math.log(target))
    error[~rising] = np.inf
    best = int(np.argmin(error))
    if not error[best] < 1e-3:
        raise MeasureError(f"the band does not reach {target / 1e9:.3f} GHz between {low} and {high} V")
    return float(grid[best])


def spread_over_bands(measured, bands=16):
    """A value per band, linear between the measured bands and flat past the end ones."""
    if not measured:
        raise MeasureError("no measured band to spread")
    known = sorted(measured)
    if any(not 0 <= band < bands for band in known):
        raise MeasureError("band outside the bank")
    values = [measured[band] for band in known]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("measured value that is not finite")
    return [float(np.interp(band, known, values)) for band in range(bands)]


def bracketing_bands(frequencies, target):
    """The two adjacent bands whose 0.35 V frequencies bracket the target (the end pair if none)."""
    frequencies = _array("band frequencies", frequencies)
    if frequencies.size < 2 or np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("band frequencies must be positive and rise with the band")
    upper = int(np.searchsorted(frequencies, target))
    upper = min(max(upper, 1), frequencies.size - 1)
    return upper - 1, upper
