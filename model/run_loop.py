"""Behavioural loop of the Tavlok PLL: relock after a reference phase step."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402

BUILD = ROOT / "build" / "model"
SOURCE = ROOT / "model" / "tavlok_vco.va"
MODEL = BUILD / "tavlok_vco.osdi"
BSIMCMG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

PHASE_WINDOW = 20e-12
FREQUENCY_WINDOW = 1e-3
TAIL = 10


def compiled_model():
    if MODEL.is_file() and MODEL.stat().st_mtime >= SOURCE.stat().st_mtime:
        return MODEL
    BUILD.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["openvaf", str(SOURCE), "-o", str(MODEL)], capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise spicerun.BenchError("openvaf not found") from exc
    if done.returncode != 0 or not MODEL.is_file():
        raise spicerun.BenchError(f"openvaf could not compile {SOURCE.name}")
    return MODEL


def run_folder(name, kit=False):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    if kit:
        lines.append(f"osdi {BSIMCMG}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def with_params(deck, overrides):
    """Set plain values on the deck's .param lines; expressions in braces stay as they are."""
    for name, value in overrides.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){re.escape(name)}=[^{{\s]\S*", re.MULTILINE | re.IGNORECASE)
        deck, count = pattern.subn(lambda match: f"{match.group(1)}{name}={value}", deck)
        if count != 1:
            raise ValueError(f"no plain .param {name} in the deck")
    return deck


def loop_figures(ref, fb, tjump, tref, step):
    """Settling, final phase error and overshoot of the feedback after a reference phase step."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise measure.MeasureError("edge time that is not finite")
    if tref <= 0 or step == 0:
        raise measure.MeasureError("reference period and phase step must be non-zero")
    offsets = measure.edge_offsets(ref, fb)
    matched = ref + offsets
    before = np.nonzero(ref < tjump)[0]
    after = np.nonzero(ref > tjump)[0]
    if before.size < 2 or after.size < TAIL + 2:
        raise measure.MeasureError(f"{before.size} edges before and {after.size} after the step")

    drift = np.abs(np.diff(matched) / tref - 1)
    settled = (np.abs(offsets[after]) <= PHASE_WINDOW) & (drift[after - 1] <= FREQUENCY_WINDOW)
    if not settled[-1]:
        raise measure.MeasureError("the loop has not settled by the end of the run")
    first = after.size - np.argmin(settled[::-1]) if not settled.all() else 0
    if after.size - first < TAIL:
        raise measure.MeasureError("the loop settled too close to the end of the run to judge")

    final = offsets[-TAIL:].mean()
    overshoot = max(0.0, float(np.max((offsets[after] - final) / step)))
    return {
        "start_error_ps": offsets[before[1:]].mean() * 1e12,
        "settle_ns": (ref[after[first]] - tjump) * 1e9,
        "phase_error_ps": final * 1e12,
        "overshoot_pct": overshoot * 100,
    }


def main(argv):
    overrides = {}
    for item in argv:
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            spicerun.fail(f"argument {item!r} is not name=value")
        overrides[name] = value

    try:
        model = compiled_model()
        deck = with_params((ROOT / "model" / "loop.sp").read_text(), overrides)
        folder = run_folder("loop")
        found, _, cpu = spicerun.run(deck, folder, "loop", expect=("tjump", "tref", "phase_step", "vdd"),
                                     osdi=[model])
        time, (ref_wave, fb_wave, _) = spicerun.read_table(folder / "loop_wave.txt", 3)
        level = found["vdd"] / 2
        figures = loop_figures(measure.crossings(time, ref_wave, level), measure.crossings(time, fb_wave, level),
                               found["tjump"], found["tref"], found["phase_step"])
    except (spicerun.BenchError, measure.MeasureError, ValueError, OSError) as exc:
        spicerun.fail(str(exc))

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
