#!/usr/bin/env python3
"""tavlok_pll on transistors put to sleep as tavlok_ctrl does it: with clk_en already low and the
dividers in reset, sleep rises and en falls, while hold stays low, park high, the stored band and
divider codes stay on their pins, Vctrl is held on the filter and the reference keeps running."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import spicerun  # noqa: E402
from loop import TEN_SOLVER, reference  # noqa: E402

REF_PERIOD = 4e-9
FIRST_RISE = 3e-9
# with en low from the start the bias, pump and ladder lines are held by leakage alone, and the
# operating point at tt found none, so the run starts awake and goes to sleep at ASLEEP. The
# dividers and the gate are in reset from the start, since with them running the operating point
# at tt and 100 C found none either. At ff_cold it found one only with the reference idling high
# and the ten-cycle run's tolerances, a tolerance chosen to pass as there
ASLEEP = 2e-9
EDGE = 20e-12
STOP = 60e-9
WINDOW = 4 * REF_PERIOD       # supply averaged over the last four reference cycles
STEP = 10e-12
VCTRL = 0.35                  # the preset level, held on C1 and C2 asleep
BAND = (0, 0, 0, 1)           # band 8, mid-range; the ring is stopped, so the band sets only leakage
PCODE = (0, 0, 1)             # N = 16
TAP = (1, 1, 1, 1, 0)         # tap 15, near 0.35 V
REST_SHARE = 0.1              # clk must rest below this share of vdd


def deck(corner):
    vdd = corner.vdd
    levels = {"hold": 0, "park": vdd, "clk_en": 0, "comp_clk": 0, "rst_n": 0}
    levels.update({f"band{bit}": vdd * value for bit, value in enumerate(BAND)})
    levels.update({f"p{bit}": vdd * value for bit, value in enumerate(PCODE)})
    levels.update({f"vsel{bit}": vdd * value for bit, value in enumerate(TAP)})
    sources = "".join(f"V{name} {name} 0 {level:.4g}\n" for name, level in levels.items())
    falling = f"pwl(0 {vdd} {ASLEEP:.4g} {vdd} {ASLEEP + EDGE:.4g} 0)"
    rising = f"pwl(0 0 {ASLEEP:.4g} 0 {ASLEEP + EDGE:.4g} {vdd})"
    sources += f"Ven en 0 {falling}\nVsleep sleep 0 {rising}\n"
    return f"""* tavlok_pll asleep
{corner.preamble()}{TEN_SOLVER}
.include {ROOT / "blocks" / "tavlok_pll.sp"}
Vdd vdd 0 {vdd}
{reference(corner, FIRST_RISE)}{sources}Xpll ref clk fb vctrl en vsel0 vsel1 vsel2 vsel3 vsel4 hold park rst_n clk_en band0 band1 band2 band3
+ p0 p1 p2 up_wide dn_wide comp_clk comp_out sleep vdd 0 tavlok_pll
Cclk clk 0 20f
.ic v(vctrl)={VCTRL} v(xpll.c1)={VCTRL} v(xpll.outp)=0 v(xpll.outn)={vdd}
+ v(xpll.xbuffer.a0)=0 v(xpll.xbuffer.b0)=0

.control
tran {STEP:.4g} {STOP:.4g}
wrdata sleep.txt v(clk) i(vdd)
echo "sleep_done = 1"
.endc
.end
"""


def figures(time, clock, supply, vdd):
    """Supply power in uW over the last window, and clk pulses and clk's highest level, as a share of
    vdd, once sleep has risen."""
    power = measure.mean_power(time[time >= STOP - WINDOW], supply[time >= STOP - WINDOW], vdd) * 1e6
    if not power >= 0:
        raise measure.MeasureError(f"tavlok_pll draws {power:.3g} uW asleep from a supply that it feeds")
    asleep = time >= ASLEEP
    pulses = measure.crossings(time[asleep], clock[asleep], vdd / 2, rising=True).size
    return power, pulses, float(np.max(clock[asleep])) / vdd * 100


def main(argv):
    if argv:
        spicerun.fail("usage: sleep.py")
    try:
        corner = spicerun.Corner()
        _, _, cpu = spicerun.run(deck(corner), corner.folder, "sleep", expect=["sleep_done"])
        time, (clock, supply) = spicerun.read_table(corner.folder / "sleep.txt", 2)
        power, pulses, peak = figures(time, clock, supply, corner.vdd)
    except (spicerun.BenchError, measure.MeasureError) as exc:
        spicerun.fail(f"sleep: {exc}")
    print(f"sleep_power_uw = {power:.4g}")
    print(f"sleep_pulses = {pulses}")
    print(f"clk_peak_pct = {peak:.4g}")
    print(f"cpu_s = {cpu:.1f}")
    if peak > REST_SHARE * 100:
        spicerun.fail(f"sleep: clk reaches {peak:.1f} % of vdd asleep, not resting low")


if __name__ == "__main__":
    main(sys.argv[1:])
