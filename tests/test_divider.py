import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402
import measure  # noqa: E402

RING = 125e-12


def chain(codes, cycles=200, delay=90e-12):
    """Ring edges and the fb edges of an ideal divider that reloads at each terminal count."""
    ring = np.arange(cycles) * RING + 10e-12
    feedback = []
    index = 1
    for code in codes:
        feedback.append(ring[index] + delay)
        index += 2 * divider.divide(code)
    return ring, np.array(feedback)


def test_divide_maps_codes_and_clamps_the_unused_ones():
    assert [divider.divide(code) for code in range(8)] == [4, 5, 6, 7, 8, 8, 8, 8]
    with pytest.raises(ValueError):
        divider.divide(8)


def test_counts_are_twice_p():
    ring, feedback = chain([4, 4, 4, 4])
    assert list(divider.cycle_counts(ring, feedback)) == [16, 16, 16]
    ring, feedback = chain([0, 0, 0])
    assert list(divider.cycle_counts(ring, feedback)) == [8, 8]


def test_an_exact_divider_has_no_errors():
    ring, feedback = chain([2] * 6)
    assert divider.count_errors(ring, feedback, [(0.0, 2)]) == 0


def test_a_divider_off_by_a_factor_of_two_fails_every_period():
    ring, feedback = chain([0] * 5)
    assert divider.count_errors(ring, feedback, [(0.0, 4)]) == 4


def test_a_short_cycle_is_counted():
    ring, feedback = chain([4] * 5)
    feedback[3] -= RING
    assert divider.count_errors(ring, feedback, [(0.0, 4)]) == 2


def test_a_change_at_the_terminal_count_is_clean():
    ring, feedback = chain([4, 4, 4, 0, 0, 0, 4, 4])
    first = (feedback[2] + feedback[3]) / 2
    second = (feedback[5] + feedback[6]) / 2
    schedule = [(0.0, 4), (first, 0), (second, 4)]
    assert divider.count_errors(ring, feedback, schedule) == 0


def test_a_change_taken_one_period_late_is_an_error():
    ring, feedback = chain([4, 4, 4, 0, 0])
    change = (feedback[1] + feedback[2]) / 2
    assert divider.count_errors(ring, feedback, [(0.0, 4), (change, 0)]) == 1
    ring, feedback = chain([0, 0, 0, 4, 4])
    change = (feedback[1] + feedback[2]) / 2
    assert divider.count_errors(ring, feedback, [(0.0, 0), (change, 4)]) == 1


def test_either_side_is_allowed_near_an_fb_edge():
    for codes in ([4, 4, 0, 0], [4, 4, 4, 0]):
        ring, feedback = chain(codes)
        near = feedback[2] - 0.1e-9
        assert divider.count_errors(ring, feedback, [(0.0, 4), (near, 0)]) == 0


def test_delay_is_read_past_one_ring_cycle():
    ring, feedback = chain([4] * 4, delay=160e-12)
    half = ring[1::2] + 20e-12
    assert divider.edge_delay(ring, half, feedback) == pytest.approx(160e-12, abs=1e-15)
    ring, feedback = chain([4] * 4, delay=60e-12)
    assert divider.edge_delay(ring, half, feedback) == pytest.approx(60e-12, abs=1e-15)


def test_release_edge_counts_from_rst_n():
    ring, feedback = chain([4] * 3)
    half = ring[1::2] + 20e-12
    assert divider.release_edge(ring, half, feedback, ring[0] + 1e-12) == 1
    assert divider.release_edge(ring, half, feedback, ring[0] - 1e-12) == 2


def test_missing_or_garbled_edges_fail():
    ring, feedback = chain([4] * 3)
    with pytest.raises(measure.MeasureError):
        divider.cycle_counts(ring, feedback[:1])
    with pytest.raises(measure.MeasureError):
        divider.cycle_counts(ring, feedback[::-1])
    with pytest.raises(measure.MeasureError):
        divider.cycle_counts(ring[:20], feedback)
    with pytest.raises(measure.MeasureError):
        divider.cycle_counts([np.nan, 1.0], feedback)
    with pytest.raises(measure.MeasureError):
        divider.count_errors(ring, feedback, [])
    with pytest.raises(measure.MeasureError):
        divider.edge_delay(ring, [], feedback)


# supply power
def supply_run(low=50e-6, high=1e-3, start=3e-9, stop=9e-9):
    """Ring and fb edges at N = 16 and a divider supply that draws `low` between start and stop."""
    ring, feedback = chain([4] * 8, delay=0.0)
    time = np.arange(0, ring[-1], 1e-12)
    current = -np.where((time > start) & (time < stop), low, high)
    return time, current, ring, feedback


def test_supply_power_known_answer():
    time, current, ring, feedback = supply_run()
    power, frequency = divider.supply_power(time, current, ring, feedback, 3e-9, 9e-9, 0.7)
    assert power == pytest.approx(35e-6, rel=1e-3)
    assert frequency == pytest.approx(1 / RING, rel=1e-6)


def test_supply_power_of_wrong_sign_fails():
    time, current, ring, feedback = supply_run()
    with pytest.raises(measure.MeasureError, match="power"):
        divider.supply_power(time, -current, ring, feedback, 3e-9, 9e-9, 0.7)


def test_supply_power_window_at_another_n_fails():
    ring, feedback = chain([0] * 12, delay=0.0)
    time = np.arange(0, ring[-1], 1e-12)
    with pytest.raises(measure.MeasureError, match="counts"):
        divider.supply_power(time, np.full(time.size, -50e-6), ring, feedback, 3e-9, 9e-9, 0.7)


def test_supply_power_without_fb_edges_fails():
    time, current, ring, feedback = supply_run()
    with pytest.raises(measure.MeasureError, match="fb edges"):
        divider.supply_power(time, current, ring, feedback, 3e-9, 3.5e-9, 0.7)
    with pytest.raises(measure.MeasureError):
        divider.supply_power(time, current[:-10], ring, feedback, 3e-9, 9e-9, 0.7)
