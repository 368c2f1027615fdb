#!/usr/bin/env python3
"""Pump mismatch run: the pump sweep under 20 fixed seeds, with delvtrand on every pump and bias device."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pump  # noqa: E402
import spicerun  # noqa: E402

SEEDS = range(1, 21)
PROBES = [
    ("dvt_up01_mv", "@n.xpump.nup01[delvtrand]*1e3"),
    ("dvt_up02_mv", "@n.xpump.nup02[delvtrand]*1e3"),
    ("dvt_rp01_mv", "@n.xpump.nrp01[delvtrand]*1e3"),
    ("dvt_dn01_mv", "@n.xpump.ndn01[delvtrand]*1e3"),
    ("dvt_dio1_mv", "@n.xbias.ndio1[delvtrand]*1e3"),
    ("dvt_gm1_mv", "@n.xbias.ngm1[delvtrand]*1e3"),
]


def own_draws(draws):
    measure.own_draws(draws, [name for name, _ in PROBES])


def worst(results):
    """(worst mismatch, its seed) from (seed, mismatch) pairs."""
    results = list(results)
    if not results:
        raise measure.MeasureError("no seed was run")
    seed, value = max(results, key=lambda item: item[1])
    if not np.isfinite(value):
        raise measure.MeasureError(f"seed {seed} gave no mismatch")
    return value, seed


def main():
    try:
        corner = spicerun.Corner()
        results, draws, cpu = [], [], 0.0
        for seed in SEEDS:
            folder = corner.folder / f"seed{seed}"
            deck = pump.dc_deck(corner, mismatch=1, seed=seed, probes=PROBES)
            expect = ["branch_ua"] + [name for name, _ in PROBES]
            found, _, seconds = spicerun.run(deck, folder, "pump_dc", expect=expect)
            cpu += seconds
            volts, up, down = pump.sweep_currents(folder)
            results.append((seed, pump.sweep_figures(volts, up, down)["mismatch_pct"]))
            draws.append(found)
        own_draws(draws)
        value, seed = worst(results)
    except (spicerun.BenchError, measure.MeasureError) as exc:
        spicerun.fail(f"pump_mismatch: {exc}")

    for each, mismatch in results:
        print(f"seed {each}: {mismatch:.3f} %")
    print(f"mismatch_pct = {value:.4g}")
    print(f"mismatch_seed = {seed}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
