#!/usr/bin/env python3
"""Start-up, one calibration trial and one DVFS step on the transistor PFD, pump, filter and bias."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402

PERIOD = 4e-9
EDGE = 4e-9                    # start of the timeline, after the supply ramp and enable
WAIT = 64                      # power-up wait before the first trial, reference cycles
PRESET = 16                    # hold, reference cycles
TRIAL = 64                     # count window, reference cycles
ERROR = 50e-12                 # feedback lag at the first comparison after release
RAMP = 2e-9
ENABLE = 3e-9
STEP = 50e-12
FIRST_TAP = 27                 # 0.428 V at 0.7 V
LOCK_TAP = 15                  # 0.35 V


def timeline():
    trial = EDGE + WAIT * PERIOD
    step = trial + TRIAL * PERIOD
    release = step + PRESET * PERIOD
    return trial, step, release


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def deck(corner, max_step=STEP):
    vdd = corner.vdd
    trial, step, release = timeline()
    rise = 20e-12
    hold = pwl([(0, vdd), (trial, vdd), (trial + rise, 0), (step, 0), (step + rise, vdd), (release, vdd),
                (release + rise, 0)])
    park = pwl([(0, vdd), (release + PERIOD / 2, vdd), (release + PERIOD / 2 + rise, 0)])
    # tap 27 (0.428 V) until the DVFS step, then the 0.35 V lock tap
    vsel = []
    for bit in range(5):
        before, after = (vdd if FIRST_TAP >> bit & 1 else 0), (vdd if LOCK_TAP >> bit & 1 else 0)
        vsel.append(f"Vsel{bit} vsel{bit} 0 {pwl([(0, before), (step, before), (step + rise, after)])}")
    vsel = "\n".join(vsel)
    stop = release + 4 * PERIOD
    first_fb = release + PERIOD + ERROR
    # the bias finds no operating point with en low, so the run ramps the supplies from zero.
    # ref idles high until the DVFS step, since the PFD is parked before it and its edges
    # would only cost time points
    return f"""* start-up, trial and DVFS step
{corner.preamble()}
Vdd vdd 0 pwl(0 0 {RAMP} {vdd})
Vdrive vdrive 0 pwl(0 0 {RAMP} {vdd})
Vrefin refin 0 pulse(0 {vdd} {step - PERIOD / 2} {rise} {rise} {PERIOD / 2 - rise} {PERIOD})
{spicerun.driver("ref", "refin")}Vfbin fbin 0 pulse(0 {vdd} {first_fb - PERIOD / 2} {rise} {rise} {PERIOD / 2 - rise} {PERIOD})
{spicerun.driver("fb", "fbin")}Ven en 0 pwl(0 0 {ENABLE} 0 {ENABLE + rise} {vdd})
Vhold hold 0 {hold}
Vpark park 0 {park}
{vsel}
Xpfd ref fb park up upb dn dnb up_wide dn_wide vdd 0 tavlok_pfd
Xpump up upb dn dnb vctrl c1 ibias vdd 0 tavlok_pump
Xfilter vctrl c1 hold vpre vdd 0 tavlok_filter
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias
.tran 20p {stop} 0 {max_step:.4g} uic
.control
run
wrdata sequence.txt v(vctrl) v(vpre) v(up) v(dn) v(ref) v(fb)
echo "sequence_done = 1"
.endc
.end
"""


def settle_time(time, value, target, tolerance, start, stop=np.inf):
    """Time after start from which |value - target| stays within tolerance until stop."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise BenchError("settling window lies past the run")
    time, value = time[window], value[window]
    outside = np.abs(value - target) > tolerance
    if outside[-1]:
        return None
    index = np.nonzero(outside)[0]
    return (time[index[-1] + 1] if index.size else time[0]) - start


def first_pulse(time, wave, vdd, after):
    rising = measure.crossings(time, wave, vdd / 2, rising=True)
    falling = measure.crossings(time, wave, vdd / 2, rising=False)
    rising = rising[rising > after]
    if rising.size == 0:
        raise BenchError(f"no pulse after {after * 1e9:.1f} ns")
    ends = falling[falling > rising[0]]
    if ends.size == 0:
        raise BenchError("pulse without an end")
    return rising[0], ends[0] - rising[0]


def simulate(corner):
    """Run the deck and return its CPU seconds.

    At ss, 0 C the step once collapsed during the supply ramp, while a slightly different pump or
    bias ran through, so the run goes through spicerun.run_finer."""
    before = os.times()
    spicerun.run_finer(lambda size: deck(corner, size), STEP, corner.folder, "sequence", expect=("sequence_done",))
    after = os.times()
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def main():
    corner = spicerun.Corner()
    vdd = corner.vdd
    cpu = simulate(corner)
    time, (vctrl, vpre, up, down, ref, fb) = spicerun.read_table(corner.folder / "sequence.txt", 6)
    trial, step, release = timeline()

    # start-up: Vctrl from 0 V to the tap through the hold switch
    startup = settle_time(time, vctrl, np.interp(trial, time, vpre), 2e-3, ENABLE, trial)
    if startup is None:
        raise BenchError("Vctrl did not settle on vpre within the power-up wait")

    # trial: pump parked, hold open
    window = (time >= trial) & (time <= step)
    start_level = np.interp(trial, time, vctrl)
    drift = np.max(np.abs(vctrl[window] - start_level))

    # DVFS step: preset, then the first comparison after release
    preset_error = abs(np.interp(release, time, vctrl) - np.interp(release, time, vpre))
    _, up_width = first_pulse(time, up, vdd, release)
    _, down_width = first_pulse(time, down, vdd, release)
    ref_edge = measure.crossings(time, ref, vdd / 2)
    fb_edge = measure.crossings(time, fb, vdd / 2)
    ref_edge = ref_edge[ref_edge > release + PERIOD / 2][0]
    fb_edge = fb_edge[fb_edge > release][0]
    error = fb_edge - ref_edge
    parked = (time > step) & (time < release + PERIOD / 2 - 50e-12)
    parked_peak = max(np.max(up[parked]), np.max(down[parked]))

    print(f"startup_ns = {startup * 1e9:.2f}")
    print(f"trial_drift_mv = {drift * 1e3:.3f}")
    print(f"preset_error_mv = {preset_error * 1e3:.3f}")
    print(f"parked_peak_v = {abs(parked_peak):.5f}")
    print(f"first_error_ps = {error * 1e12:.2f}")
    print(f"first_up_ps = {up_width * 1e12:.2f}")
    print(f"first_dn_ps = {down_width * 1e12:.2f}")
    print(f"first_pulse_ratio = {up_width / (error + down_width):.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, IndexError) as exc:
        spicerun.fail(f"sequence: {exc}")
