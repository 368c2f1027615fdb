import subprocess
import sys
from pathlib import Path

import spicerun

ROOT = Path(__file__).resolve().parent.parent


def test_behavioural_loop_relocks_after_a_phase_step():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "run_loop.py")], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    found = spicerun.figures(done.stdout)
    assert 0 < found["settle_ns"] < 500
    assert abs(found["phase_error_ps"]) < 20
    assert 5 < found["overshoot_pct"] < 40
