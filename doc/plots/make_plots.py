#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders that signoff leaves, each marked with the run that made it.

The ring plots read ring.csv of the ring bench at the three corners, the lock plot settle.txt of the loop bench, and
the DVFS and phase noise plots build/dvfs_running.csv, build/dvfs_gated.csv and build/phase_noise.csv of the model
bench, all at tt."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402


def run_folder(build, bench, corner):
    for name in (f"tavlok.sim.{bench}", "tavlok"):
        folder = build / name / "spec" / bench / corner
        if folder.is_dir():
            return folder
    spicerun.fail(f"no run folder of bench {bench} at {corner} under {build}")


def save(figure, path, run):
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.99, 0.01, run, fontsize=6, color="0.4", ha="right", va="bottom")
    figure.savefig(path)
    plt.close(figure)


def tuning(folder, out, run, corner="tt"):
    path = folder / "ring.csv"
    if not path.is_file():
        spicerun.fail(f"missing {path}")
    table = np.genfromtxt(path, delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band in np.unique(table["band"]):
        rows = table[table["band"] == band]
        axes.plot(rows["vctrl_v"], rows["freq_ghz"], marker=".", linewidth=1, color=plt.cm.viridis(band / 15))
    axes.axhspan(2.0, 4.0, color="0.9", zorder=0)
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, 16 bands, {corner} (ring bench)", fontsize=10)
    axes.grid(alpha=0.3)
    save(figure, out / f"tuning_{corner}.png", run)


def lock(folder, out, run):
    time, (ref, fb, vctrl) = spicerun.read_table(folder / "settle.txt", 3)
    phase = np.genfromtxt(folder / "settle_phase.csv", delimiter=",", names=True)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    upper.plot(time * 1e9, vctrl * 1e3, linewidth=1)
    upper.set_ylabel("Vctrl (mV)")
    upper.set_title("Settling from a 100 ps phase step, tt (settling run)", fontsize=10)
    lower.plot(phase["ref_edge_s"] * 1e9, phase["phase_error_s"] * 1e12, marker=".", linewidth=1)
    lower.axhspan(-20, 20, color="0.9", zorder=0)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, out / "lock_tt.png", run)


def dvfs(folder, out, run):
    figure, panels = plt.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
    for axes, mode in zip(panels, ("running", "gated")):
        path = folder / "build" / f"dvfs_{mode}.csv"
        if not path.is_file():
            spicerun.fail(f"missing {path}")
        step = np.genfromtxt(path, delimiter=",", names=True)
        time = (step["time_s"] - step["time_s"][0]) * 1e9
        axes.plot(time, step["f_ratio"], linewidth=0.8)
        axes.axhline(1.01, color="0.5", linestyle="--", linewidth=0.8)
        # the clock reaches the tile only while clk_en is high
        axes.fill_between(time, 0, 1, where=step["clk_en"] < 0.5, step="post", color="0.85",
                          transform=axes.get_xaxis_transform(), label="clk_en low")
        axes.set_ylabel("f / f_target")
        axes.set_title(f"{mode.capitalize()} mode", fontsize=9)
        axes.grid(alpha=0.3)
    panels[1].legend(fontsize=7, loc="lower right")
    panels[-1].set_xlabel("time from 40 reference cycles before the request (ns)")
    figure.suptitle("DVFS step with the largest lock voltage gap, tt (model bench)", fontsize=10)
    save(figure, out / "dvfs_tt.png", run)


SAMPLED = ("pfd", "dividers", "reference")


def phase_noise(folder, out, run):
    path = folder / "build" / "phase_noise.csv"
    if not path.is_file():
        spicerun.fail(f"missing {path}")
    table = np.genfromtxt(path, delimiter=",", names=True)
    sources = [name for name in table.dtype.names if name not in ("freq_hz", "total_dbc", "free_ring_dbc")]
    figure, axes = plt.subplots(figsize=(5, 3.8), dpi=100)
    axes.semilogx(table["freq_hz"], table["free_ring_dbc"], color="0.6", linestyle="--", linewidth=1,
                  label="ring, free-running")
    colors = plt.cm.tab20(np.linspace(0, 1, 20))
    for index, name in enumerate(sources):
        # edge noise at the detector's input: sampled once a reference period, with notches at its multiples
        style = "-." if name[:-4] in SAMPLED else "-"
        axes.semilogx(table["freq_hz"], table[name], linewidth=1, linestyle=style, color=colors[(2 * index) % 20],
                      label=name[:-4].replace("_", " "))
    axes.semilogx(table["freq_hz"], table["total_dbc"], color="k", linewidth=1.5, label="total")
    axes.axvspan(1e6, 125e6, color="0.93", zorder=0)
    axes.set_ylim(max(table["total_dbc"].min() - 60, -200), table["free_ring_dbc"].max() + 10)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source, estimate, N = 16, tt (model bench)", fontsize=10)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    save(figure, out / "phase_noise_tt.png", run)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--run", required=True, help="the run that made the build folder, printed on every plot")
    options = parser.parse_args()
    run = f"run: {options.run}"
    for corner in ("tt", "ss_hot", "ff_cold"):
        tuning(run_folder(options.build, "ring", corner), options.out, run, corner)
    lock(run_folder(options.build, "loop", "tt"), options.out, run)
    dvfs(run_folder(options.build, "model", "tt"), options.out, run)
    phase_noise(run_folder(options.build, "model", "tt"), options.out, run)


if __name__ == "__main__":
    try:
        main()
    except spicerun.BenchError as exc:
        spicerun.fail(str(exc))
