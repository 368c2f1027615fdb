import subprocess
import sys

import pytest

import logic
from spicerun import BenchError

KNOWN = """PASS reset_clears_outputs: bias_en 0 hold 1
FAIL code_reaches_n8: valid 0, band 0
PASS dvfs_step_01_n8_to_n10: lock 1 after 634 ns
FAIL capped_short_1pct_never_locks: 2 lock assertions in 1000 cycles
PASS release_order

failures = 2
"""


def test_known_log_counts():
    results, count = logic.parse_log(KNOWN, "failures")
    assert count == 2
    assert len(results) == 5
    assert [name for name, passed in results.items() if not passed] == [
        "code_reaches_n8", "capped_short_1pct_never_locks"]


def test_reset_log_counts():
    results, count = logic.parse_log("FAIL outputs_known_after_reset: 3 of 900 samples unknown\n"
                                     "reset_unknowns = 3\n", "reset_unknowns")
    assert count == 3
    assert results == {"outputs_known_after_reset": False}
    _, count = logic.parse_log("PASS outputs_known_after_reset: 900 samples\nreset_unknowns = 0\n",
                               "reset_unknowns")
    assert count == 0


@pytest.mark.parametrize("text", [
    KNOWN.replace("failures = 2\n", ""),
    KNOWN.replace("failures = 2", "failures = two"),
    KNOWN + "failures = 2\n",
    KNOWN.replace("failures = 2", "failures = 1"),
    KNOWN.replace("failures = 2", "failures = 3"),
    KNOWN.replace("PASS release_order", "PASS release order"),
    KNOWN.replace("PASS release_order", "PASS reset_clears_outputs"),
    KNOWN + "Segmentation fault\n",
    KNOWN[:40],
    "",
    "failures = 0\n",
])
def test_garbled_or_missing_summary_fails(text):
    with pytest.raises(BenchError):
        logic.parse_log(text, "failures")


def test_reset_summary_must_agree():
    with pytest.raises(BenchError):
        logic.parse_log("FAIL outputs_known_after_reset\nreset_unknowns = 0\n", "reset_unknowns")
    with pytest.raises(BenchError):
        logic.parse_log("PASS outputs_known_after_reset\nreset_unknowns = 4\n", "reset_unknowns")
    with pytest.raises(BenchError):
        logic.parse_log("PASS outputs_known_after_reset\nfailures = 0\n", "reset_unknowns")


def test_compile_failure_is_an_error(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (; endmodule\n")
    monkeypatch.setattr(logic, "RTL", [broken])
    with pytest.raises(BenchError, match="compile failed"):
        logic.simulate("reset_tb", tmp_path)


def test_script_exits_nonzero_on_error(tmp_path):
    done = subprocess.run([sys.executable, str(logic.ROOT / "benches" / "logic.py")], capture_output=True,
                          text=True, env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0
    assert done.stderr.strip().splitlines() == ["error: logic: logic_tb: iverilog not found"]


def test_extra_figures_read_once():
    extra = {"calibration_cycles": None, "tap_error": None}
    text = KNOWN + "calibration_cycles = 6405\ntap_error = 0\n"
    _, count = logic.parse_log(text, "failures", extra)
    assert count == 2
    assert extra == {"calibration_cycles": 6405, "tap_error": 0}


@pytest.mark.parametrize("text", [
    KNOWN + "calibration_cycles = 6405\n",
    KNOWN + "calibration_cycles = 6405\ntap_error = 0\ntap_error = 1\n",
    KNOWN + "calibration_cycles = -1\ntap_error = 0\n",
])
def test_extra_figures_missing_or_repeated_fail(text):
    with pytest.raises(BenchError):
        logic.parse_log(text, "failures", {"calibration_cycles": None, "tap_error": None})
