"""Measurements on simulated waveforms."""
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = _checked(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, skip=1):
    """Mean frequency from rising crossings, the first `skip` edges left out."""
    edges = crossings(time, value, level)[skip:]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} usable rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_offsets(reference, feedback):
    """Feedback edge time minus the nearest reference edge, for each reference edge matched.

    Positive means the feedback lags."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1) if feedback.size > 1 else \
        np.zeros(reference.size, dtype=int)
    if feedback.size > 1:
        before = feedback[index - 1]
        after = feedback[index]
        nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    else:
        nearest = feedback[index]
    return nearest - reference


def mean_power(time, current, supply):
    """Mean power drawn from a supply whose source current is `current` (ngspice sign: negative out)."""
    time, current = _checked(time, current)
    energy = np.trapezoid(-current, time) * supply
    return energy / (time[-1] - time[0])


def mismatch_pct(up, down):
    """Worst |UP - DN| over the mean of the two, in per cent, over matched points."""
    up = np.abs(np.asarray(up, dtype=float))
    down = np.abs(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise MeasureError("UP and DN need equal, non-empty sweeps")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(down)):
        raise MeasureError("current that is not finite")
    mean = (up + down) / 2
    if np.any(mean <= 0):
        raise MeasureError("a pump current of zero")
    return float(np.max(np.abs(up - down) / mean) * 100)


def own_draws(draws, names):
    """Fails unless every named instance drew its own nonzero offset in every seed, and seeds differ."""
    values = np.array([[seed_draws[name] for name in names] for seed_draws in draws], dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no delvtrand read back")
    if np.any(values == 0):
        raise MeasureError("an instance drew no offset, so mismatch is off")
    for row in values:
        if np.unique(row).size != row.size:
            raise MeasureError("two instances share one draw")
    if values.shape[0] > 1 and np.unique(values[:, 0]).size != values.shape[0]:
        raise MeasureError("two seeds gave the same draw")
