#!/usr/bin/env python3
"""Pump bench: UP and DN currents over Vctrl with no servo, the bias ratio, and the ripple and
supply power at 250 MHz."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

SWEEP = (0.25, 0.45, 0.01)
LOCK_POINT = 0.35
BRANCH = "@n.xbias.ngm1[ids]"
REFERENCE_PERIOD = 4e-9
RIPPLE_CYCLES = 8
TAP = 3                        # 0.272 V
POWER_CYCLES = 4


def states(vdd):
    """Source levels of up, upb, dn, dnb for the idle, UP-only and DN-only sweeps."""
    return {"idle": (0, vdd, 0, vdd), "up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}


def tap_resistors(tap):
    """vsel4..vsel0 tied through 1 kOhm to the rails for one tap."""
    return "\n".join(f"Rsel{bit} vsel{bit} {'vdd' if tap >> bit & 1 else 0} 1k" for bit in range(5))


def dc_deck(corner, mismatch=0, seed=None, probes=None):
    """The three sweeps; each probe (name, expression) is echoed from the operating point."""
    vdd = corner.vdd
    probes = [("branch_ua", f"{BRANCH}*1e6")] + list(probes or [])
    echoes = "\n".join(f"let {name} = {expression}\necho \"{name} = $&{name}\"" for name, expression in probes)
    start, stop, step = SWEEP
    levels = states(vdd)
    up = levels["up"]
    # ngspice keeps the first seed it reads, so this line goes ahead of the header's own
    seed_line = f".option seed={seed}\n" if seed is not None else ""
    sweeps = []
    for state in ("dn", "idle"):
        sweeps += [f"alter v{name} {level}" for name, level in zip(("up", "upb", "dn", "dnb"), levels[state])]
        sweeps += [f"dc vout {start} {stop} {step}", f"wrdata {state}.txt i(vout)"]
    sweeps = "\n".join(sweeps)
    return f"""* pump currents over vctrl
{seed_line}{corner.preamble()}
Vdd vdd 0 {{vdd}}
Ven en0 0 {{vdd}}
Ren en0 en 1k
{tap_resistors(TAP)}
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias mismatch={mismatch}
Cpre vpre 0 {{21p*cap_scale}}

* up and dn held through the source impedance of the pfd outputs
Vup up0 0 {up[0]}
Vupb upb0 0 {up[1]}
Vdn dn0 0 {up[2]}
Vdnb dnb0 0 {up[3]}
Rup up0 up 1k
Rupb upb0 upb 1k
Rdn dn0 dn 1k
Rdnb dnb0 dnb 1k
Xpump up upb dn dnb out c1 ibias vdd 0 tavlok_pump mismatch={mismatch}

* c1 follows out, as in lock
Vout out 0 {LOCK_POINT}
Ec1 c1 0 out 0 1

.control
op
{echoes}
dc vout {start} {stop} {step}
wrdata up.txt i(vout)
{sweeps}
.endc
.end
"""


def ripple_deck(corner):
    vdd = corner.vdd
    width = 80e-12
    edge = 20e-12
    stop = RIPPLE_CYCLES * REFERENCE_PERIOD
    pulse = f"{edge} {edge} {width} {REFERENCE_PERIOD}"
    return f"""* pump ripple with equal up and dn pulses
{corner.preamble()}{spicerun.SHUNT}
Vdd vdd 0 {{vdd}}
Vpump vpump 0 {{vdd}}
Ven en0 0 {{vdd}}
Ren en0 en 1k
{tap_resistors(TAP)}
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias

* pfd reset pulses, both sides together
Vup up0 0 pulse(0 {vdd} 1n {pulse})
Vupb upb0 0 pulse({vdd} 0 1n {pulse})
Vdn dn0 0 pulse(0 {vdd} 1n {pulse})
Vdnb dnb0 0 pulse({vdd} 0 1n {pulse})
Rup up0 up 1k
Rupb upb0 upb 1k
Rdn dn0 dn 1k
Rdnb dnb0 dnb 1k
Xpump up upb dn dnb out c1 ibias vpump 0 tavlok_pump

* loop filter
C2 out 0 {{1p*cap_scale}}
R1 out c1 {{4k*res_scale}}
C1 c1 0 {{20p*cap_scale}}
.ic v(out)={LOCK_POINT} v(c1)={LOCK_POINT}

.control
tran 4p {stop:.3e}
wrdata ripple.txt v(out) i(vpump)
.endc
.end
"""


def sweep_currents(folder):
    """Vctrl points and the UP and DN currents, each as its step in the current into out from idle.

    A pump that steers the wrong way gives a negative step, which reads as a large mismatch."""
    table = {}
    for state in ("up", "dn", "idle"):
        table[state] = spicerun.read_table(Path(folder) / f"{state}.txt", 1)
    volts = table["idle"][0]
    for state in ("up", "dn"):
        if table[state][0].shape != volts.shape or not np.allclose(table[state][0], volts):
            raise measure.MeasureError("the sweeps cover different points")
    idle = table["idle"][1][0]
    up = table["up"][1][0] - idle
    down = idle - table["dn"][1][0]
    for name, values in (("UP", up), ("DN", down)):
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} current that is not finite")
    return volts, up, down


def sweep_figures(volts, up, down):
    """mismatch_pct over the sweep and icp_ua at the lock point."""
    volts = np.asarray(volts, dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the sweep must rise through two points or more")
    if not volts[0] <= LOCK_POINT <= volts[-1]:
        raise measure.MeasureError(f"the sweep does not reach {LOCK_POINT} V")
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.shape != volts.shape or down.shape != volts.shape:
        raise measure.MeasureError("UP and DN need one value at each sweep point")
    mean = (np.abs(up) + np.abs(down)) / 2
    if np.any(mean <= 0):
        raise measure.MeasureError("no pump current at some sweep point")
    return {
        "mismatch_pct": float(np.max(np.abs(up - down) / mean) * 100),
        "icp_ua": float(np.interp(LOCK_POINT, volts, mean)) * 1e6,
    }


def bias_ratio(icp_ua, branch_ua):
    if not np.isfinite(branch_ua) or branch_ua <= 0:
        raise measure.MeasureError("no current in the constant-gm branch")
    return icp_ua / branch_ua


def ripple_mv(time, value, period=REFERENCE_PERIOD):
    """Peak-to-peak of v(out) over the last reference cycle, in mV."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time[-1] - time[0] < period:
        raise measure.MeasureError("the waveform is shorter than one reference cycle")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("garbled waveform")
    last = time >= time[-1] - period
    if np.count_nonzero(last) < 10:
        raise measure.MeasureError("too few points in the last cycle")
    return float(np.ptp(value[last])) * 1e3


def supply_power_uw(time, current, vdd, cycles=POWER_CYCLES, period=REFERENCE_PERIOD):
    """Mean power from the pump's own supply over the last whole reference cycles, in uW."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise measure.MeasureError("supply current and time differ in length")
    if time[-1] - time[0] < cycles * period:
        raise measure.MeasureError(f"the waveform is shorter than {cycles} reference cycles")
    last = time >= time[-1] - cycles * period
    if np.count_nonzero(last) < 10 * cycles:
        raise measure.MeasureError("too few points in the power window")
    power = measure.mean_power(time[last], current[last], vdd)
    if not power > 0:
        raise measure.MeasureError(f"pump supply power of {power * 1e6:.3g} uW")
    return power * 1e6


def main():
    try:
        corner = spicerun.Corner()
        found, _, cpu = spicerun.run(dc_deck(corner), corner.folder, "pump_dc", expect=("branch_ua",))
        volts, up, down = sweep_currents(corner.folder)
        result = sweep_figures(volts, up, down)
        result["bias_ratio"] = bias_ratio(result["icp_ua"], found["branch_ua"])

        _, _, cpu_ripple = spicerun.run(ripple_deck(corner), corner.folder, "pump_ripple")
        time, (vout, supply) = spicerun.read_table(corner.folder / "ripple.txt", 2)
        result["ripple_mv"] = ripple_mv(time, vout)
        result["power_uw"] = supply_power_uw(time, supply, corner.vdd)
        cpu += cpu_ripple
    except (spicerun.BenchError, measure.MeasureError) as exc:
        spicerun.fail(f"pump: {exc}")

    print(f"branch_ua = {found['branch_ua']:.4g}")
    for name in ("mismatch_pct", "icp_ua", "bias_ratio", "ripple_mv", "power_uw"):
        print(f"{name} = {result[name]:.4g}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
