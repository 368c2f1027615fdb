#!/usr/bin/env python3
"""Jitter of the noise budget's sources at other pump currents and resistors, from a model bench run at one corner."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_gain  # noqa: E402
import noise_budget  # noqa: E402
from measure import MeasureError  # noqa: E402

# transfer that each column of phase_noise.csv went through
KINDS = {"ring": "ring", "ring_bias": "vctrl", "r": "vctrl", "hold": "vctrl", "bias": "current", "pump": "current",
         "pfd": "timing", "dividers": "timing", "reference": "timing"}
SCALES = [(2.0, 1.0), (1.0, 1.0), (0.5, 1.0), (0.5, math.sqrt(2)), (0.25, 2.0)]
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def reshape(offsets, levels, loop, other):
    """Each source's phase noise (1/Hz) moved from the loop that shaped it to another loop."""
    before = noise_budget.loop_transfers(offsets, **loop)
    after = noise_budget.loop_transfers(offsets, **other)
    moved = {}
    for name, level in levels.items():
        if name not in KINDS:
            raise MeasureError(f"no transfer is known for the source {name}")
        kind = KINDS[name]
        # at a multiple of the reference the detector's sources reach the output in neither loop
        shown = np.abs(before[kind]) > 0
        ratio = np.divide(np.abs(after[kind]) ** 2, np.abs(before[kind]) ** 2, out=np.ones(shown.size), where=shown)
        moved[name] = np.asarray(level) * ratio
    return moved


def read_loop(text, n=16):
    """Filter and lock-point figures of the model bench's log at one N."""
    found = {}
    for key, name, scale in (("r", "filter_r_kohm", 1e3), ("c1", "filter_c1_pf", 1e-12), ("c2", "filter_c2_pf", 1e-12)):
        match = re.search(rf"^{name} = {NUMBER}$", text, re.M)
        if not match:
            raise MeasureError(f"the model bench's log has no {name}")
        found[key] = float(match.group(1)) * scale
    match = re.search(rf"^lock point at N {n}: .*kvco {NUMBER} GHz/V, icp {NUMBER} uA", text, re.M)
    if not match:
        raise MeasureError(f"the model bench's log has no lock point at N {n}")
    found["kvco"] = float(match.group(1)) * 1e9
    found["icp"] = float(match.group(2)) * 1e-6
    return dict(found, n=n, tref=4e-9)


def read_levels(path):
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.dtype.names is None or "freq_hz" not in table.dtype.names:
        raise MeasureError(f"{path} has no freq_hz column")
    missing = [name for name in KINDS if name + "_dbc" not in table.dtype.names]
    if missing:
        raise MeasureError(f"{path} has no column for {', '.join(missing)}")
    if not np.all(np.isfinite([table[name + "_dbc"] for name in KINDS])):
        raise MeasureError(f"{path} holds a value that is not a number")
    return table["freq_hz"], {name: 10 ** (table[name + "_dbc"] / 10) for name in KINDS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the model bench's run folder at one corner")
    args = parser.parse_args(argv)
    try:
        log = args.folder / "command.log"
        if not log.is_file():
            raise MeasureError(f"missing {log}")
        loop = read_loop(log.read_text())
        offsets, levels = read_levels(args.folder / "build" / "phase_noise.csv")
        print("icp_scale r_scale bandwidth_mhz phase_margin_deg jitter_ps largest")
        for icp_scale, r_scale in SCALES:
            other = dict(loop, icp=loop["icp"] * icp_scale, r=loop["r"] * r_scale)
            moved = reshape(offsets, levels, loop, other)
            bandwidth, margin = loop_gain.margins(**other)
            jitter = noise_budget.integrated_jitter(offsets, sum(moved.values()), 4e9)
            largest = max(moved, key=lambda name: noise_budget.integrated_jitter(offsets, moved[name], 4e9))
            print(f"{icp_scale:g} {r_scale:.3g} {bandwidth / 1e6:.2f} {margin:.1f} {jitter * 1e12:.2f} {largest}")
    except (MeasureError, OSError, ValueError) as exc:
        print(f"error: bandwidth_jitter: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
