#!/usr/bin/env python3
"""Writes the gm/ID and delay tables that the blocks are sized from.

Runs ngspice on the kit's device models at the three corners and writes
doc/tables/gmid.csv and doc/tables/delay.csv."""
import csv
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": ("TT", 0.70, 25), "ss_hot": ("SS", 0.665, 100), "ff_cold": ("FF", 0.735, 0)}
FLAVOURS = ["lvt", "rvt", "slvt"]
STACKS = [1, 2, 4]


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        spicerun.fail("PDK_ROOT is not set")
    models = Path(root) / "asap7" / "models"
    osdi = models / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        spicerun.fail(f"missing {osdi}")
    return models, osdi


def stack(name, kind, drain, gate, source, bulk, count):
    lines = []
    nodes = [drain] + [f"{name}_s{index}" for index in range(1, count)] + [source]
    for index in range(count):
        lines.append(f"N{name}{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {kind} nfin=1")
    return "\n".join(lines)


def gmid_deck(models, corner, flavour, count):
    card, vdd, temp = CORNERS[corner]
    return f"""* gm/id of one fin, stack of {count}
.include {models}/ngspice/7nm_{card}.pm
.temp {temp}
Vdn dn 0 {vdd / 2}
Vgn gn 0 0
{stack("n", f"nmos_{flavour}", "dn", "gn", "0", "0", count)}
Vsp sp 0 {vdd}
Vdp dp 0 {vdd / 2}
Vgp gp 0 {vdd}
{stack("p", f"pmos_{flavour}", "dp", "gp", "sp", "sp", count)}
.control
dc Vgn 0 {vdd} 0.01 
wrdata gmid_n.txt -i(Vdn)
alter Vgn 0
dc Vgp 0 {vdd} 0.01
wrdata gmid_p.txt i(Vdp)
.endc
.end
"""


def delay_deck(models, corner, flavour, count):
    card, vdd, temp = CORNERS[corner]
    stages = []
    nodes = ["a", "b", "c", "d", "e"]
    for index in range(4):
        source, load = nodes[index], nodes[index + 1]
        stages.append(stack(f"n{index}", f"nmos_{flavour}", load, source, "0", "0", count))
        stages.append(stack(f"p{index}", f"pmos_{flavour}", load, source, "vdd", "vdd", count))
        for fanout in range(3):
            stages.append(stack(f"ln{index}{fanout}", f"nmos_{flavour}", f"x{index}{fanout}", load, "0", "0", count))
            stages.append(stack(f"lp{index}{fanout}", f"pmos_{flavour}", f"x{index}{fanout}", load, "vdd", "vdd", count))
    body = "\n".join(stages)
    period = 300e-12 * count
    # the stacked rvt chains find no operating point, so the run starts from zero
    # and measures in its second period
    return f"""* inverter chain at fan-out 4, one fin a device, stack of {count}
.include {models}/ngspice/7nm_{card}.pm
.temp {temp}
Vdd vdd 0 {vdd}
Vin a 0 pulse(0 {vdd} 20p 10p 10p {period / 2} {period})
{body}
.tran 0.2p {3 * period} uic
.meas tran tphl trig v(c) val={vdd / 2} rise=1 td={period} targ v(d) val={vdd / 2} fall=1 td={period}
.meas tran tplh trig v(c) val={vdd / 2} fall=1 td={period} targ v(d) val={vdd / 2} rise=1 td={period}
.end
"""


def main():
    models, osdi = kit()
    out = ROOT / "doc" / "tables"
    out.mkdir(parents=True, exist_ok=True)
    gmid_rows = []
    delay_rows = []
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
        for corner in CORNERS:
            vdd = CORNERS[corner][1]
            for flavour in FLAVOURS:
                for count in STACKS:
                    spicerun.run(gmid_deck(models, corner, flavour, count), work, "gmid")
                    for polarity in "np":
                        gate, current = spicerun.read_table(work / f"gmid_{polarity}.txt", 1)
                        current = np.abs(current[0])
                        overdrive = gate if polarity == "n" else vdd - gate
                        order = np.argsort(overdrive)
                        overdrive, current = overdrive[order], current[order]
                        # a falling sweep of the stacked lvt pmos at tt gave a current linear in the gate voltage
                        if np.any(np.diff(current[overdrive >= 0.1 - 1e-9]) <= 0):
                            spicerun.fail(f"{polarity}mos_{flavour} stack of {count} at {corner}: drain current "
                                          "does not rise with overdrive")
                        gm = np.gradient(current, overdrive)
                        for vgs, drain, slope in zip(overdrive, current, gm):
                            if round(vgs * 100) % 5 or vgs < 0.1:
                                continue
                            gmid_rows.append([corner, f"{polarity}mos_{flavour}", count, f"{vgs:.2f}",
                                              f"{drain * 1e6:.4g}", f"{slope / drain:.3g}"])
                    figures, _, _ = spicerun.run(delay_deck(models, corner, flavour, count), work, "delay",
                                                 expect=("tphl", "tplh"))
                    delay_rows.append([corner, flavour, count, f"{figures['tphl'] * 1e12:.2f}",
                                       f"{figures['tplh'] * 1e12:.2f}"])
    header = "# generated by benches/kit_tables.py; do not edit\n"
    with open(out / "gmid.csv", "w", newline="") as handle:
        handle.write(header)
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "fins_in_series", "vgs_v", "id_ua_per_fin", "gm_over_id_per_v"])
        writer.writerows(gmid_rows)
    with open(out / "delay.csv", "w", newline="") as handle:
        handle.write(header)
        writer = csv.writer(handle)
        writer.writerow(["corner", "flavour", "fins_in_series", "fo4_fall_ps", "fo4_rise_ps"])
        writer.writerows(delay_rows)
    print(f"gmid rows = {len(gmid_rows)}")
    print(f"delay rows = {len(delay_rows)}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.BenchError as exc:
        spicerun.fail(str(exc))
