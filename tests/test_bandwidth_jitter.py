import numpy as np
import pytest

import bandwidth_jitter
import noise_budget
from measure import MeasureError

LOOP = dict(icp=53.5e-6, r=3e3, c1=20e-12, c2=1e-12, kvco=6.76e9, n=16, tref=4e-9)
OFFSETS = np.logspace(6, 8, 9)
LOG = """filter_r_kohm = 3.0000
filter_c1_pf = 20.0011
filter_c2_pf = 1.0011
lock point at N 14: band 12, vctrl 0.3720 V, kvco 6.099 GHz/V, icp 53.50 uA, predicted overshoot 16.2 %
lock point at N 16: band 13, vctrl 0.3848 V, kvco 6.763 GHz/V, icp 53.49 uA, predicted overshoot 16.5 %
"""


def shaped(loop, psd=1e-16):
    return noise_budget.closed_loop(OFFSETS, loop, {}, {"r": np.full(OFFSETS.size, psd)},
                                    {"pump": np.full(OFFSETS.size, 1e-22)}, {"pfd": np.full(OFFSETS.size, 1e-34)})


def test_same_loop_changes_nothing():
    levels = shaped(LOOP)
    moved = bandwidth_jitter.reshape(OFFSETS, levels, LOOP, LOOP)
    for name in levels:
        assert moved[name] == pytest.approx(levels[name], rel=1e-12)


def test_reshaped_source_equals_the_other_loop_shaping_it():
    other = dict(LOOP, icp=LOOP["icp"] / 2, r=LOOP["r"] * 2)
    moved = bandwidth_jitter.reshape(OFFSETS, shaped(LOOP), LOOP, other)
    direct = shaped(other)
    for name in direct:
        assert moved[name] == pytest.approx(direct[name], rel=1e-9)
    # a narrower loop lets more Vctrl noise through near its bandwidth, and less of the detector's
    assert moved["r"][2] > shaped(LOOP)["r"][2]
    assert moved["pfd"][-1] < shaped(LOOP)["pfd"][-1]


def test_unknown_source_fails():
    with pytest.raises(MeasureError, match="supply"):
        bandwidth_jitter.reshape(OFFSETS, {"supply": np.ones(OFFSETS.size)}, LOOP, LOOP)


def test_reads_the_lock_point_of_n16():
    loop = bandwidth_jitter.read_loop(LOG)
    assert loop["kvco"] == pytest.approx(6.763e9)
    assert loop["icp"] == pytest.approx(53.49e-6)
    assert loop["r"] == pytest.approx(3e3)
    assert loop["c1"] == pytest.approx(20.0011e-12)


def test_log_without_the_lock_point_fails():
    with pytest.raises(MeasureError, match="N 16"):
        bandwidth_jitter.read_loop(LOG.replace("at N 16", "at N 15"))
    with pytest.raises(MeasureError, match="filter_c2_pf"):
        bandwidth_jitter.read_loop(LOG.replace("filter_c2_pf", "filter_c2"))


def test_garbled_noise_table_fails(tmp_path):
    path = tmp_path / "phase_noise.csv"
    path.write_text("freq_hz,ring_dbc\n1e6,-100\n")
    with pytest.raises(MeasureError, match="no column"):
        bandwidth_jitter.read_levels(path)
    assert bandwidth_jitter.main([str(tmp_path)]) == 1


def test_detector_sources_at_a_multiple_of_the_reference():
    offsets = np.array([1e7, 1e9])
    levels = {"pfd": np.array([1e-13, 1e-30])}
    other = dict(LOOP, icp=LOOP["icp"] / 2)
    moved = bandwidth_jitter.reshape(offsets, levels, LOOP, other)
    assert np.all(np.isfinite(moved["pfd"]))
    assert moved["pfd"][1] == pytest.approx(1e-30)
