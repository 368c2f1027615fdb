"""The Verilog-A oscillator on its own: phase against the exact integral, and clocking a kit flip-flop."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_loop import ROOT, compiled_model, measure, run_folder, spicerun  # noqa: E402

KIT_NETLIST = "$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp"
KIT_CELLS = ("DFFASRHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")

# far from f0, so the excess phase grows to several hundred cycles
PHASE = dict(f0=4e9, v0=0.35, kv=1.4, kv2=0.5, center=0.45, swing=0.03, rate=3e6, phase0=0.25,
             tdelay=30e-12, stop=1e-6)

PHASE_DECK = """* tavlok oscillator phase against its integral
.options method=trap reltol=1e-4
Vctrl vctrl 0 sin({center} {swing} {rate})
N_vco vctrl out tavlok_vco_model
.model tavlok_vco_model tavlok_vco f0={f0} v0={v0} kv={kv} kv2={kv2} ndiv=1 vhigh=0.7 rise=17p
+ phase0={phase0} tdelay={tdelay}
.tran 20p {stop}
.control
run
wrdata phase_wave.txt v(out)
.endc
.end
"""

OSC_FIGURES = ("period_ns", "period_deviation_pct", "rise_ps", "fall_ps", "clock_to_q_ps", "toggle_ratio")


def kit_cells(source, cells):
    """The kit's subcircuits for the named cells, with M devices renamed for the OSDI BSIM-CMG and W dropped."""
    kept = []
    keep = False
    found = set()
    for line in Path(source).read_text().splitlines():
        low = line.lower()
        if low.startswith(".subckt"):
            name = line.split()[1]
            keep = any(name == cell or name.startswith(f"PM_{cell}%") for cell in cells)
            if name in cells:
                found.add(name)
        if keep:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[Ww]=\S+", "", line)
            kept.append(line)
        if low.startswith(".ends"):
            keep = False
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise spicerun.BenchError(f"kit netlist has no {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def frequency(time, params):
    dv = params["center"] + params["swing"] * np.sin(2 * np.pi * params["rate"] * time) - params["v0"]
    return params["f0"] * np.exp(params["kv"] * dv + params["kv2"] * dv * dv)


def predicted_edges(params, points=4_000_001):
    """Rising mid-level crossings of the ideal oscillator, from its phase integrated on a fine grid."""
    time = np.linspace(0, params["stop"], points)
    freq = frequency(time, params)
    phase = params["phase0"] + np.concatenate(([0], np.cumsum((freq[1:] + freq[:-1]) / 2 * np.diff(time))))
    phase -= freq * params["tdelay"]
    if np.any(np.diff(phase) <= 0):
        raise measure.MeasureError("predicted phase does not increase")
    cycles = np.arange(math.floor(phase[0]) + 1, math.ceil(phase[-1]))
    return np.interp(cycles, phase, time)


def edge_errors(simulated, predicted, guard):
    """Simulated minus predicted edge times, over the predicted edges at least `guard` inside the run."""
    simulated = np.asarray(simulated, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if simulated.size == 0 or predicted.size == 0:
        raise measure.MeasureError("no edges to compare")
    if not (np.all(np.isfinite(simulated)) and np.all(np.isfinite(predicted))):
        raise measure.MeasureError("edge time that is not finite")
    inside = predicted[(predicted > predicted[0] + guard) & (predicted < predicted[-1] - guard)]
    window = simulated[(simulated > inside[0] - guard / 2) & (simulated < inside[-1] + guard / 2)] \
        if inside.size else simulated[:0]
    if inside.size < 2 or window.size != inside.size:
        raise measure.MeasureError(f"{window.size} simulated edges against {inside.size} predicted")
    return window - inside


def phase_run():
    folder = run_folder("phase")
    deck = PHASE_DECK.format(**PHASE)
    _, _, cpu = spicerun.run(deck, folder, "phase", osdi=[compiled_model()])
    time, (out,) = spicerun.read_table(folder / "phase_wave.txt", 1)
    errors = edge_errors(measure.crossings(time, out, 0.35), predicted_edges(PHASE), 1 / PHASE["f0"])
    return {"phase_edges": float(errors.size), "phase_drift_ps": float(np.max(np.abs(errors))) * 1e12}, cpu


def clock_run():
    folder = run_folder("settle_osc", kit=True)
    (folder / "kit_cells.sp").write_text(kit_cells(os.path.expandvars(KIT_NETLIST), KIT_CELLS))
    deck = (ROOT / "model" / "settle_osc.sp").read_text()
    found, _, cpu = spicerun.run(deck, folder, "settle_osc", expect=OSC_FIGURES, osdi=[compiled_model()])
    return {name: found[name] for name in OSC_FIGURES}, cpu


def main():
    try:
        phase, phase_cpu = phase_run()
        clock, clock_cpu = clock_run()
    except (spicerun.BenchError, measure.MeasureError, ValueError, OSError) as exc:
        spicerun.fail(str(exc))

    for name, value in {**phase, **clock}.items():
        print(f"{name} = {value:.4g}")
    print(f"phase_cpu_s = {phase_cpu:.1f}")
    print(f"settle_osc_cpu_s = {clock_cpu:.1f}")
    print(f"cpu_s = {phase_cpu + clock_cpu:.1f}")


if __name__ == "__main__":
    main()
