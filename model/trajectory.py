"""Event traces of the behavioural loop, and the relock and lock times read from them."""
import re
from pathlib import Path

import numpy as np

from measure import MeasureError

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
PHASE_WINDOW = 20e-12
FREQUENCY_WINDOW = 1e-3


def parse_vcd(text):
    """Value changes of every one-bit signal, as {name: (times, values)} with values 0, 1 or nan."""
    match = re.search(r"\$timescale\s+(\d+)\s*([a-z]+)\s+\$end", text)
    if not match or match.group(2) not in UNITS:
        raise MeasureError("VCD without a readable $timescale")
    unit = int(match.group(1)) * UNITS[match.group(2)]
    names = {}
    for code, name in re.findall(r"\$var\s+\S+\s+1\s+(\S+)\s+(\S+)(?:\s+\S+)?\s+\$end", text):
        names[code] = name
    if not names:
        raise MeasureError("VCD declares no one-bit signal")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise MeasureError("VCD has no $enddefinitions")
    changes = {name: ([], []) for name in names.values()}
    # the $dumpvars block comes ahead of the first time stamp
    now = 0.0
    for word in body[1].split("$end", 1)[-1].split():
        if word.startswith("#"):
            try:
                now = int(word[1:]) * unit
            except ValueError as exc:
                raise MeasureError(f"VCD time {word!r} is not a number") from exc
            continue
        if word.startswith("$"):
            continue
        if word[0] not in "01xXzZ" or word[1:] not in names:
            raise MeasureError(f"VCD line {word!r} cannot be read")
        value = {"0": 0.0, "1": 1.0}.get(word[0], np.nan)
        times, values = changes[names[word[1:]]]
        times.append(now)
        values.append(value)
    return {name: (np.array(times), np.array(values)) for name, (times, values) in changes.items()}


def read_vcd(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing event trace {path}")
    return parse_vcd(path.read_text())


def rising(trace, name):
    """Times at which a signal goes from 0 to 1."""
    if name not in trace:
        raise MeasureError(f"the trace has no signal {name}")
    times, values = trace[name]
    previous = np.concatenate(([np.nan], values[:-1]))
    return times[(values == 1) & (previous == 0)]


def falling(trace, name):
    """Times at which a signal goes from 1 to 0."""
    if name not in trace:
        raise MeasureError(f"the trace has no signal {name}")
    times, values = trace[name]
    previous = np.concatenate(([np.nan], values[:-1]))
    return times[(values == 0) & (previous == 1)]


def level_at(trace, name, time):
    """Value of a signal just after the given time."""
    if name not in trace:
        raise MeasureError(f"the trace has no signal {name}")
    times, values = trace[name]
    index = np.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise MeasureError(f"{name} has no value at {time:.4g} s")
    return values[index]


def bits_at(trace, names, time):
    """Unsigned value of the given signals, most significant first, just after the given time."""
    value = 0
    for name in names:
        level = level_at(trace, name, time)
        if np.isnan(level):
            raise MeasureError(f"{name} is unknown at {time * 1e9:.3f} ns")
        value = 2 * value + int(level)
    return value


def edge_errors(ref, fb, period):
    """For each reference edge: the nearest feedback edge minus it (nan when none lies within half a
    period), and the feedback period ending at that edge over the reference period, minus one."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size == 0 or not np.isfinite(ref).all() or not np.isfinite(fb).all() or not period > 0:
        raise MeasureError("edge errors need finite reference edges and a positive period")
    phase = np.full(ref.size, np.nan)
    frequency = np.full(ref.size, np.nan)
    if fb.size == 0:
        return phase, frequency
    index = np.clip(np.searchsorted(fb, ref), 1, max(fb.size - 1, 1)) if fb.size > 1 else np.zeros(ref.size, int)
    before = fb[index - 1] if fb.size > 1 else fb[index]
    after = fb[index] if fb.size > 1 else fb[index]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    close = np.abs(nearest - ref) <= period / 2
    phase[close] = (nearest - ref)[close]
    position = np.searchsorted(fb, nearest)
    has_previous = close & (position >= 1)
    previous = fb[np.maximum(position - 1, 0)]
    frequency[has_previous] = ((nearest - previous) / period - 1)[has_previous]
    return phase, frequency


def settle_time(ref, fb, period, start, stop):
    """From start until the edge after which every reference edge up to stop lies within 20 ps and
    0.1 %. Returns nan when the last edge before stop is still outside."""
    ref = np.asarray(ref, dtype=float)
    window = ref[(ref > start) & (ref < stop)]
    if window.size < 3:
        raise MeasureError("fewer than three reference edges between the request and the window's end")
    phase, frequency = edge_errors(window, fb, period)
    good = (np.abs(phase) <= PHASE_WINDOW) & (np.abs(frequency) <= FREQUENCY_WINDOW)
    if not good[-1]:
        return float("nan")
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    return float(window[first] - start)


def step_times(trace, period, end, spacing=None, until=None):
    """Relock and lock times of every request in the trace (those before until, when given): a list of
    (request time, relock, lock).

    A request whose loop has not settled, or has not locked, by the next request (or the end of the
    run, or spacing after the request when given) gets nan."""
    requests = rising(trace, "n_req")
    if until is not None:
        requests = requests[requests < until]
        end = min(end, until)
    if requests.size == 0:
        raise MeasureError("the trace holds no request")
    ref = rising(trace, "ref_d")
    fb = rising(trace, "fb_d")
    locks = rising(trace, "lock")
    results = []
    for index, request in enumerate(requests):
        stop = requests[index + 1] if index + 1 < requests.size else end
        if spacing is not None:
            stop = min(stop, request + spacing)
        relock = settle_time(ref, fb, period, request, stop)
        later = locks[(locks > request) & (locks < stop)]
        lock = float(later[0] - request) if later.size else float("nan")
        results.append((float(request), relock, lock))
    return results


def wake_times(trace, end):
    """For each fall of sleep: (time, lock), lock the time to the first rise of lock after it, nan
    when none comes before the next rise of sleep or the end."""
    falls = falling(trace, "sleep")
    rises = rising(trace, "sleep")
    if falls.size == 0:
        raise MeasureError("the trace holds no wake")
    locks = rising(trace, "lock")
    results = []
    for fall in falls:
        later = rises[rises > fall]
        stop = min(float(later[0]), end) if later.size else end
        found = locks[(locks > fall) & (locks < stop)]
        results.append((float(fall), float(found[0] - fall) if found.size else float("nan")))
    return results


def worst(values, window):
    """Largest of the values, an unsettled (nan) entry counting as the whole window."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no value to take the worst of")
    return float(np.max(np.where(np.isnan(values), window, values)))


def cycle_frequency(time, freq, start, stop):
    """Frequency of each whole oscillator cycle between start and stop, from samples of its
    instantaneous frequency: the phase is their integral, and a cycle ends at each whole turn."""
    time = np.asarray(time, dtype=float)
    freq = np.asarray(freq, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or not np.isfinite(freq[inside]).all():
        raise MeasureError("too few finite frequency samples between start and stop")
    time, freq = time[inside], freq[inside]
    phase = np.concatenate(([0.0], np.cumsum(np.diff(time) * (freq[1:] + freq[:-1]) / 2)))
    turns = np.arange(1, np.floor(phase[-1]) + 1)
    if turns.size < 2:
        raise MeasureError("fewer than two whole cycles between start and stop")
    ends = np.interp(turns, phase, time)
    return 1 / np.diff(ends)


def period_frequency(time, freq, start, stop, period):
    """Mean frequency over each whole period from start to stop (the cycles counted in each
    reference cycle over its length), from samples of the instantaneous frequency."""
    time = np.asarray(time, dtype=float)
    freq = np.asarray(freq, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2 or not np.isfinite(freq[inside]).all():
        raise MeasureError("too few finite frequency samples between start and stop")
    time, freq = time[inside], freq[inside]
    phase = np.concatenate(([0.0], np.cumsum(np.diff(time) * (freq[1:] + freq[:-1]) / 2)))
    edges = start + period * np.arange(int(np.floor((time[-1] - start) / period + 1e-9)) + 1)
    if edges.size < 2:
        raise MeasureError("no whole period between start and stop")
    return np.diff(np.interp(edges, time, phase)) / period
