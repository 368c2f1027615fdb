import math

import numpy as np
import pytest

import trajectory
from measure import MeasureError

TREF = 4e-9


def vcd(signals, timescale="1 ps"):
    """A VCD of one-bit signals given as {name: [(time_ps, value), ...]}."""
    codes = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = [f"$timescale {timescale} $end", "$scope module top $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in signals]
    lines += ["$upscope $end", "$enddefinitions $end"]
    events = sorted((time, name, value) for name, changes in signals.items() for time, value in changes)
    for time, name, value in events:
        lines += [f"#{time}", f"{value}{codes[name]}"]
    return "\n".join(lines) + "\n"


def clock(edges_ps):
    changes = []
    for edge in edges_ps:
        changes += [(int(round(edge)), 1), (int(round(edge + 2000)), 0)]
    return [(0, 0)] + changes


def made_up_run(errors_ps, lock_at=None, request_at=10):
    """Reference edges every 4 ns, one request, feedback edges at the given errors (None: no edge)."""
    ref = [1000 + 4000 * k for k in range(len(errors_ps))]
    fb = [edge + error for edge, error in zip(ref, errors_ps) if error is not None]
    signals = {"ref_d": clock(ref), "fb_d": clock(fb),
               "n_req": [(0, 0), (ref[request_at] + 100, 1), (ref[request_at + 1] + 100, 0)],
               "lock": [(0, 0)] + ([(ref[lock_at] + 50, 1)] if lock_at is not None else [])}
    return trajectory.parse_vcd(vcd(signals)), ref


def test_vcd_reading_and_units():
    trace = trajectory.parse_vcd(vcd({"a": [(0, 0), (1500, 1), (2500, 0)]}, timescale="10 ps"))
    times, values = trace["a"]
    assert times == pytest.approx([0, 15e-9, 25e-9])
    assert list(values) == [0, 1, 0]
    assert trajectory.rising(trace, "a") == pytest.approx([15e-9])


def test_garbled_vcd_fails():
    good = vcd({"a": [(0, 0), (10, 1)]})
    with pytest.raises(MeasureError):
        trajectory.parse_vcd(good.replace("$timescale 1 ps $end", ""))
    with pytest.raises(MeasureError):
        trajectory.parse_vcd(good.replace("#10", "#ten"))
    with pytest.raises(MeasureError):
        trajectory.parse_vcd(good + "1?\n")
    with pytest.raises(MeasureError):
        trajectory.parse_vcd(good.replace("$enddefinitions", "$nodefinitions"))


def test_relock_and_lock_from_a_made_up_step():
    # request after edge 10, hold until edge 15, then the error decays past 20 ps at edge 22
    errors = [0] * 11 + [None] * 5 + [300, 200, 120, 80, 50, 30, 21, 15, 10, 5] + [2] * 30
    trace, ref = made_up_run(errors, lock_at=40)
    (request, relock, lock), = trajectory.step_times(trace, TREF, ref[-1] * 1e-12 + 1e-9)
    assert request == pytest.approx((ref[10] + 100) * 1e-12)
    # the phase is inside 20 ps from edge 23, but the periods ending at edges 23 to 25 are 5 or 6 ps
    # short, over 0.1 % of 4 ns, so the loop counts as settled from edge 26
    assert relock == pytest.approx((ref[26] - ref[10] - 100) * 1e-12)
    assert lock == pytest.approx((ref[40] - ref[10] - 50) * 1e-12)


def test_relock_waits_for_the_frequency_too():
    # the phase is inside 20 ps from edge 16, but the periods ending at edges 17 to 20 are 5 to 10 ps
    # off, over 0.1 %
    errors = [0] * 11 + [None] * 5 + [15, 5, -3, 5, 10, 10, 10] + [10] * 30
    trace, ref = made_up_run(errors)
    (_, relock, lock), = trajectory.step_times(trace, TREF, ref[-1] * 1e-12 + 1e-9)
    assert relock == pytest.approx((ref[21] - ref[10] - 100) * 1e-12)
    assert math.isnan(lock)


def test_unsettled_step_is_nan_and_counts_as_the_window():
    errors = [0] * 11 + [None] * 5 + [300, 200, 100] + [40] * 20
    trace, ref = made_up_run(errors)
    (_, relock, _), = trajectory.step_times(trace, TREF, ref[-1] * 1e-12 + 1e-9)
    assert math.isnan(relock)
    assert trajectory.worst([0.3e-6, relock, 0.5e-6], 1.5e-6) == 1.5e-6


def test_worst_in_either_order():
    assert trajectory.worst([0.2, 0.7, 0.4], 9) == 0.7
    assert trajectory.worst([0.7, 0.2, 0.4], 9) == 0.7
    with pytest.raises(MeasureError):
        trajectory.worst([], 9)


def test_missing_signals_fail():
    trace, ref = made_up_run([0] * 20)
    del trace["n_req"]
    with pytest.raises(MeasureError):
        trajectory.step_times(trace, TREF, 1e-6)
    trace, ref = made_up_run([0] * 20)
    trace["n_req"] = (np.array([0.0]), np.array([0.0]))
    with pytest.raises(MeasureError):
        trajectory.step_times(trace, TREF, 1e-6)


def test_bits_at_reads_the_most_significant_first():
    times = np.array([0.0, 1e-6])
    trace = {"b1": (times, np.array([1.0, 0.0])), "b0": (times, np.array([0.0, 1.0]))}
    assert trajectory.bits_at(trace, ("b1", "b0"), 0.5e-6) == 2
    assert trajectory.bits_at(trace, ("b0", "b1"), 0.5e-6) == 1
    assert trajectory.bits_at(trace, ("b1", "b0"), 1.5e-6) == 1
    trace["b0"] = (times, np.array([0.0, np.nan]))
    with pytest.raises(MeasureError, match="b0 is unknown"):
        trajectory.bits_at(trace, ("b1", "b0"), 1.5e-6)


def test_wake_times_from_each_fall_of_sleep():
    signals = {"sleep": [(0, 0), (1000, 1), (5000, 0), (20000, 1), (24000, 0)],
               "lock": [(0, 0), (9000, 1), (19000, 0), (40000, 1)]}
    trace = trajectory.parse_vcd(vcd(signals))
    assert trajectory.falling(trace, "sleep") == pytest.approx([5e-9, 24e-9])
    first, second = trajectory.wake_times(trace, 30e-9)
    assert first == pytest.approx((5e-9, 4e-9))
    assert second[0] == pytest.approx(24e-9) and math.isnan(second[1])
    _, second = trajectory.wake_times(trace, 50e-9)
    assert second[1] == pytest.approx(16e-9)


def test_wake_times_need_a_wake():
    trace = trajectory.parse_vcd(vcd({"sleep": [(0, 0)], "lock": [(0, 0), (10, 1)]}))
    with pytest.raises(MeasureError):
        trajectory.wake_times(trace, 1e-6)


def test_step_times_leave_out_requests_from_until():
    errors = [0] * 11 + [None] * 5 + [2] * 40
    trace, ref = made_up_run(errors, lock_at=40)
    end = ref[-1] * 1e-12 + 1e-9
    assert len(trajectory.step_times(trace, TREF, end)) == 1
    with pytest.raises(MeasureError):
        trajectory.step_times(trace, TREF, end, until=(ref[10] + 100) * 1e-12)
    (_, _, lock), = trajectory.step_times(trace, TREF, end, until=ref[30] * 1e-12)
    assert math.isnan(lock)
