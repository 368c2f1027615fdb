"""Noise budget runs of the model bench: the ring's impulse sensitivity at the N = 16 lock point,
.noise of the ring frozen at points of its cycle, of the pump and bias in lock, and of the filter."""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in ("benches", "model"):
    if str(ROOT / folder) not in sys.path:
        sys.path.insert(0, str(ROOT / folder))
import noise_budget  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402
from spicerun import BenchError  # noqa: E402

REFERENCE = 250e6
DIVIDE = 16
TREF = 1 / REFERENCE
RING_NODES = ("p1", "p2", "p3", "outp", "n1", "n2", "n3", "outn")
PORTS = ("outp", "outn")
KICKED = ("p1", "n1", "vtop")
NOISY = ("p1", "n1")
BAND_PORTS = ("band0", "band1", "band2", "band3")
START = {"xring.p1": 0, "xring.n1": 1, "xring.p2": 1, "xring.n2": 0}
KICKS = 20
# 0.2 fC moves a ring node about 5 mV and its edges by at most 1 ps, well inside the linear range
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 2e-12
SPACING = 5
STEPS = 200
SETTLE = 4e-9
BIAS_POINTS = 16
SWEEP = "dec 5 1e3 1e10"
PUMP_GROUPS = (
    ("up", r"nup\d+|nupo|nupd"),
    ("dn", r"ndn\d+|ndno|ndnd"),
    ("replica", r"nr[pn]\d+|nr[pn][od]|nra|nrb|nrla|nrlb|nrt"),
    ("mirror", r"nref\d+|nmir\d+|nbn\d+"),
)


def node_name(node):
    return node if node in PORTS else f"xring.{node}"


def subckt_elements(netlist, name):
    """(element, terminals) of every transistor and resistor of one subcircuit, in lower case."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, inside = [], False
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and head.startswith(".ends"):
            return found
        elif inside and head[0] in "nr":
            width = 4 if head[0] == "n" else 2
            if len(words) <= width:
                raise BenchError(f"unreadable line in {name}: {line.strip()}")
            found.append((head, [word.lower() for word in words[1:1 + width]]))
    raise BenchError(f"netlist lacks subcircuit {name}")


def channel(element, terminals):
    return (terminals[0], terminals[2]) if element[0] == "n" else tuple(terminals)


def vector(instance, element, part=""):
    return f"onoise_{element[0]}.{instance}.{element}" + (f"_{part}" if part else "")


def ring_groups(netlist):
    """Devices that put noise into p1 and n1, each with the other end of its channel, and the ring's
    bias devices."""
    elements = subckt_elements(netlist, "tavlok_ring")
    bank = {element for element, terminals in elements if element[0] == "n" and terminals[1] in BAND_PORTS}
    nodes = {}
    for node in NOISY:
        nodes[node] = {}
        for element, terminals in elements:
            ends = channel(element, terminals)
            if element[0] == "n" and node in ends:
                nodes[node][element] = ends[1] if ends[0] == node else ends[0]
    bias = [element for element, terminals in elements
            if element not in bank and not set(channel(element, terminals)) & set(RING_NODES)]
    for node, devices in nodes.items():
        if not devices:
            raise BenchError(f"no transistor drives ring node {node}")
    if not bias:
        raise BenchError("no bias devices found in tavlok_ring")
    return nodes, bias


# impulse sensitivity

def kick_times(period):
    """Kicks on each kicked node in turn, SPACING periods apart, each a share 1/KICKS of the period
    later in the cycle than the one before."""
    count = np.arange(len(KICKED) * KICKS)
    times = SETTLE + (count + 1) * SPACING * period + count * period / KICKS
    return {node: times[index * KICKS:(index + 1) * KICKS] for index, node in enumerate(KICKED)}


def kick_source(name, node, times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return f"I{name} 0 {node_name(node)} pwl({' '.join(points)})\n"


def isf_deck(corner, band, vctrl, period, times):
    vdd = corner.vdd
    stop = max(times[node][-1] for node in KICKED) + SPACING * period
    step = period / STEPS
    sources = "".join(f"Vband{bit} bandsrc{bit} 0 {level}\nRband{bit} bandsrc{bit} band{bit} 1k\n"
                      f"Cband{bit} band{bit} 0 100f\n" for bit, level in enumerate(ring.band_levels(band, vdd)))
    kicks = "".join(kick_source(f"kick{node}", node, times[node]) for node in KICKED)
    ic = " ".join(f"v({node})={level * vdd}" for node, level in START.items())
    waves = " ".join(f"v({node_name(node)})" for node in RING_NODES) + " v(xring.vtop)"
    return f"""* ring and buffer kicked with small charges over the cycle, for the impulse sensitivity
{corner.preamble()}
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vctrl vctrl 0 {vctrl:.6f}
{sources}Xring vctrl band0 band1 band2 band3 outp outn vdd 0 tavlok_ring
Xbuffer outp outn clk ckdiv vbuf 0 tavlok_buffer
Cclk clk 0 20f
Cckdiv ckdiv 0 2f
{kicks}.ic {ic}
.control
save {waves}
tran {step:.4g} {stop:.6e} 0 {step:.4g}
wrdata isf.txt {waves}
echo "isf_done = 1"
.endc
.end
"""


def read_isf(folder, times, period_guess):
    """Sensitivity of each kicked node, the ring's period and its node voltages at the bias points."""
    time, waves = spicerun.read_table(Path(folder) / "isf.txt", len(RING_NODES) + 1)
    levels = dict(zip(RING_NODES + ("vtop",), waves))
    differential = levels["outp"] - levels["outn"]
    late = time > SETTLE / 2
    rising = noise_budget.edge_times(time[late], differential[late], rising=True)
    falling = noise_budget.edge_times(time[late], differential[late], rising=False)
    first = min(times[node][0] for node in KICKED)
    clean = rising[rising < first]
    if clean.size < 4:
        raise BenchError(f"kick run: {clean.size} ring edges before the first kick")
    period = float(np.median(np.diff(clean)))
    if abs(period / period_guess - 1) > 0.05:
        raise BenchError(f"kick run: the ring runs at {1 / period / 1e9:.4f} GHz, not near"
                         f" {1 / period_guess / 1e9:.4f} GHz")

    # every kick bounds the windows of its neighbours, whichever node it struck
    centres = np.concatenate([times[node] for node in KICKED]) + KICK_WIDTH / 2
    order = np.argsort(centres)
    steps = np.empty(centres.size)
    steps[order] = (noise_budget.kick_steps(rising, centres[order], period)
                    + noise_budget.kick_steps(falling, centres[order], period)) / 2
    phases = noise_budget.kick_phases(rising, centres, period)
    sensitivities = {}
    for index, node in enumerate(KICKED):
        share = slice(index * KICKS, (index + 1) * KICKS)
        sensitivities[node] = noise_budget.sensitivity(phases[share], steps[share], KICK_CHARGE)

    # bias points over the last whole cycle before the first kick
    start = clean[-1] - period if clean[-1] + period > first - KICK_WIDTH else clean[-1]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    points = [{node: float(np.interp(start + phase * period, time, levels[node])) for node in levels}
              for phase in phases]
    return sensitivities, period, phases, points


# ring frozen at its bias points

def frozen_deck(corner, band, vctrl, points, nodes, bias):
    vdd = corner.vdd
    holds = "".join(f"Vhold_{node} {node_name(node)} 0 {points[0][node]:.6f}\n" for node in RING_NODES)
    holds += f"Vhold_vtop xring.vtop 0 {points[0]['vtop']:.6f}\n"
    senses = "".join(f"Hsense_{node} sense_{node} 0 Vhold_{node} 1\n" for node in NOISY + ("vtop",))
    bands = "".join(f"Vband{bit} band{bit} 0 {level}\n" for bit, level in enumerate(ring.band_levels(band, vdd)))
    control = []
    for index, point in enumerate(points):
        for node in RING_NODES + ("vtop",):
            control.append(f"alter Vhold_{node} dc = {point[node]:.6f}")
        for node in NOISY:
            names = " ".join(f"{vector('xring', device)} {vector('xring', device, '1overf')}"
                             for device in nodes[node])
            control += [f"noise v(sense_{node}) Vctrl {SWEEP} 1", "setplot noise1",
                        f"wrdata ring_{node}_{index}.txt {names}", "destroy all"]
        names = " ".join(vector("xring", device) for device in bias)
        control += [f"noise v(sense_vtop) Vctrl {SWEEP} 1", "setplot noise1",
                    f"wrdata ring_vtop_{index}.txt onoise_spectrum inoise_spectrum {names}", "destroy all"]
    body = "\n".join(control)
    return f"""* ring held at points of its cycle, noise current into the kicked nodes and into vtop
{corner.preamble()}
Vdd vdd 0 {vdd}
Vctrl vctrl 0 dc {vctrl:.6f} ac 1
{bands}Xring vctrl band0 band1 band2 band3 outp outn vdd 0 tavlok_ring
{holds}{senses}.control
{body}
echo "frozen_done = 1"
.endc
.end
"""


def read_frozen(folder, nodes, bias, count):
    """Per kicked node, the total and flicker PSD of each device (points by frequency), and the
    ring bias noise as a voltage at Vctrl."""
    node_noise = {}
    freq = None
    for node in NOISY:
        names = [name for device in nodes[node] for name in (device, f"{device}_1overf")]
        total = {device: [] for device in nodes[node]}
        flicker = {device: [] for device in nodes[node]}
        for index in range(count):
            found, table = noise_budget.read_noise_table(Path(folder) / f"ring_{node}_{index}.txt", names)
            if freq is not None and not np.array_equal(found, freq):
                raise MeasureError(f"ring_{node}_{index}.txt: another frequency sweep")
            freq = found
            for device in nodes[node]:
                total[device].append(table[device])
                flicker[device].append(table[f"{device}_1overf"])
        node_noise[node] = ({device: np.array(rows) for device, rows in total.items()},
                            {device: np.array(rows) for device, rows in flicker.items()})

    equivalent, gains = [], []
    for index in range(count):
        found, table = noise_budget.read_noise_table(Path(folder) / f"ring_vtop_{index}.txt",
                                                     ["output", "input"] + list(bias))
        if not np.array_equal(found, freq):
            raise MeasureError(f"ring_vtop_{index}.txt: another frequency sweep")
        if np.any(table["input"] <= 0):
            raise MeasureError(f"ring_vtop_{index}.txt: no gain from Vctrl to the ring's current")
        # both columns are squared, so their ratio is the squared gain
        gain = table["output"] / table["input"]
        gains.append(math.sqrt(gain[0]))
        equivalent.append(sum(table[device] for device in bias) / gain)
    return freq, node_noise, np.mean(equivalent, axis=0), float(np.mean(gains))


# pump, bias and filter in lock

def pump_deck(corner, vctrl, pump, bias):
    vdd = corner.vdd
    names = " ".join(f"{vector(instance, device)} {vector(instance, device, '1overf')}"
                     for instance, devices in (("xpump", pump), ("xbias", bias)) for device in devices)
    return f"""* pump and bias in lock with both switches on, out and c1 held at the lock voltage
{corner.preamble()}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel0 vsel0 0 {vdd}
Vsel1 vsel1 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vout out 0 dc {vctrl:.6f} ac 1
Vc1 c1 0 {vctrl:.6f}
Xbias en vsel0 vsel1 ibias vpre vdd 0 tavlok_bias
Xpump up upb dn dnb out c1 ibias vdd 0 tavlok_pump
Hsense sense 0 Vout 1
.control
noise v(sense) Vout {SWEEP} 1
setplot noise1
wrdata pump_noise.txt {names}
echo "pump_noise_done = 1"
.endc
.end
"""


def filter_deck(corner, vctrl, elements):
    names = " ".join(vector("xfilter", element) for element in elements)
    return f"""* filter in lock with hold low, noise at out
{corner.preamble()}
Vdd vdd 0 {corner.vdd}
Vhold hold0 0 0
Rhold hold0 hold 1k
Vtap vpre 0 {vctrl:.6f}
Xfilter out c1 hold vpre vdd 0 tavlok_filter
Iac 0 out dc 0 ac 1
.control
noise v(out) Iac {SWEEP} 1
setplot noise1
wrdata filter_noise.txt {names}
echo "filter_noise_done = 1"
.endc
.end
"""


def pump_group(element):
    for name, pattern in PUMP_GROUPS:
        if re.fullmatch(pattern, element):
            return name
    return "switching"


def check_solver(output, name):
    if re.search(r"\bklu\b", output, re.IGNORECASE):
        raise BenchError(f"{name}: .noise ran with KLU, which breaks it")


def run(corner, deck, folder, name, expect, cpu):
    _, output, seconds = spicerun.run(deck, folder, name, expect=(expect,))
    check_solver(output, name)
    cpu.add("noise", seconds)


def budget_at(corner, blocks, row, cpu):
    """Runs and figures of the budget at one N = 16 lock point."""
    folder = corner.folder / f"noise_band{row['band']}"
    target = 1 / (DIVIDE * REFERENCE)
    netlist = corner.netlist
    nodes, ring_bias = ring_groups(netlist)

    # impulse sensitivity and bias points
    times = kick_times(target)
    run(corner, isf_deck(corner, row["band"], row["vctrl"], target, times), folder, "isf", "isf_done", cpu)
    sensitivities, period, phases, points = read_isf(folder, times, target)

    # ring device noise at the bias points
    run(corner, frozen_deck(corner, row["band"], row["vctrl"], points, nodes, ring_bias), folder, "frozen",
        "frozen_done", cpu)
    freq, node_noise, ring_vctrl, ring_gain = read_frozen(folder, nodes, ring_bias, len(points))
    f0 = DIVIDE * REFERENCE
    offsets = noise_budget.OFFSETS
    devices = {}
    for node in NOISY:
        total, flicker = node_noise[node]
        for device, other in nodes[node].items():
            # a pmos of the ring takes its noise charge from vtop, whose own sensitivity
            # cancels part of the node's
            isf = noise_budget.difference(sensitivities[node], sensitivities[other]) if other in KICKED \
                else sensitivities[node]
            devices[f"{node}.{device}"] = (*isf, total[device], flicker[device])
    # the other three stages repeat p1 and n1 a quarter and half a cycle on
    free_ring = 4 * noise_budget.ring_phase_noise(offsets, f0, phases, freq, devices)
    vtop_mean = noise_budget.cycle_mean(*sensitivities["vtop"])
    vtop_expected = -row["kvco"] / (ring_gain * f0)

    # pump and bias in lock, filter
    pump = [element for element, _ in subckt_elements(netlist, "tavlok_pump") if element[0] == "n"]
    bias = [element for element, _ in subckt_elements(netlist, "tavlok_bias")]
    run(corner, pump_deck(corner, row["vctrl"], pump, bias), folder, "pump_noise", "pump_noise_done", cpu)
    names = [f"{instance}.{element}{part}" for instance, devices in (("xpump", pump), ("xbias", bias))
             for element in devices for part in ("", "_1overf")]
    pump_freq, pump_table = noise_budget.read_noise_table(folder / "pump_noise.txt", names)
    ripple = blocks["ripple"]
    at = [point["vctrl"] for point in ripple]
    duty = {"up": float(np.interp(row["vctrl"], at, [point["width_up"] for point in ripple])) / TREF,
            "dn": float(np.interp(row["vctrl"], at, [point["width_down"] for point in ripple])) / TREF}
    duty["other"] = (duty["up"] + duty["dn"]) / 2
    groups = {}
    for instance, devices in (("xpump", pump), ("xbias", bias)):
        for element in devices:
            group = "bias" if instance == "xbias" else pump_group(element)
            share = duty.get(group, duty["other"])
            total = pump_table[f"{instance}.{element}"]
            slow = pump_table[f"{instance}.{element}_1overf"]
            groups[group] = groups.get(group, 0) + noise_budget.sampled_current(
                offsets, pump_freq, np.clip(total - slow, 0, None), slow, share, REFERENCE)

    filter_elements = [element for element, _ in subckt_elements(netlist, "tavlok_filter")]
    run(corner, filter_deck(corner, row["vctrl"], filter_elements), folder, "filter_noise", "filter_noise_done", cpu)
    filter_freq, filter_table = noise_budget.read_noise_table(folder / "filter_noise.txt", filter_elements)
    resistor = sum(filter_table[element] for element in filter_elements if element[0] == "r")
    switches = sum(filter_table[element] for element in filter_elements if element[0] == "n")

    # closed loop
    filter_fit = blocks["filter"]
    loop = dict(icp=row["icp"], r=filter_fit["r"], c1=filter_fit["c1"], c2=filter_fit["c2"], kvco=row["kvco"],
                n=DIVIDE, tref=TREF)
    pump_sources = {f"pump_{name}": groups[name] for name in ("up", "dn", "replica", "mirror", "switching")
                    if name in groups}
    sources = noise_budget.closed_loop(
        offsets, loop, {"ring": free_ring},
        {"ring_bias": noise_budget.on_offsets(freq, ring_vctrl, offsets),
         "r": noise_budget.on_offsets(filter_freq, resistor, offsets),
         "hold": noise_budget.on_offsets(filter_freq, switches, offsets)},
        {**pump_sources, "bias": groups["bias"]})
    pump_groups = {name: sources.pop(name) for name in pump_sources}
    sources["pump"] = sum(pump_groups.values())
    return {"row": row, "period": period, "sensitivities": sensitivities, "free_ring": free_ring,
            "sources": sources, "pump_groups": pump_groups, "offsets": offsets, "f0": f0, "duty": duty,
            "vtop_mean": vtop_mean, "vtop_expected": vtop_expected}


def write_csv(path, offsets, free_ring, sources):
    names = list(sources)
    total = sum(sources.values())
    rows = ["freq_hz,total_dbc,free_ring_dbc," + ",".join(f"{name}_dbc" for name in names)]
    for index, offset in enumerate(offsets):
        values = [total[index], free_ring[index]] + [sources[name][index] for name in names]
        rows.append(f"{offset:.6e}," + ",".join(f"{noise_budget.dbc(value):.3f}" for value in values))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(rows) + "\n")


def budget(corner, blocks, rows, cpu):
    """Phase noise at 4 GHz by source and the jitter figures, worst over the N = 16 lock points."""
    top = [row for row in rows if row["n"] == DIVIDE]
    if not top:
        raise BenchError("no N = 16 lock point for the noise budget")
    results = [budget_at(corner, blocks, row, cpu) for row in top]
    jitters = []
    for result in results:
        offsets, f0 = result["offsets"], result["f0"]
        result["jitter"] = {name: noise_budget.integrated_jitter(offsets, level, f0)
                            for name, level in result["sources"].items()}
        result["total"] = noise_budget.integrated_jitter(offsets, sum(result["sources"].values()), f0)
        jitters.append(result["total"])
    result = results[int(np.argmax(jitters))]
    total_jitter = noise_budget.worst(jitters)
    offsets, sources = result["offsets"], result["sources"]
    total = sum(sources.values())
    write_csv(corner.folder / "build" / "phase_noise.csv", offsets, result["free_ring"], sources)

    row = result["row"]
    print(f"noise budget at N 16: band {row['band']}, vctrl {row['vctrl']:.4f} V, ring at"
          f" {1 / result['period'] / 1e9:.4f} GHz in the kick run, pump on for"
          f" {result['duty']['up'] * TREF * 1e12:.1f} ps (UP) and {result['duty']['dn'] * TREF * 1e12:.1f} ps (DN)")
    for node, (phases, isf) in result["sensitivities"].items():
        print(f"sensitivity of {node}: {phases.size} kicks of {KICK_CHARGE * 1e15:.2f} fC, edges moved"
              f" {isf.min() * KICK_CHARGE * 1e15:.1f} to {isf.max() * KICK_CHARGE * 1e15:.1f} fs")
    print(f"mean sensitivity of vtop: {result['vtop_mean']:.4g} s/C from the kicks, {result['vtop_expected']:.4g}"
          " s/C from kvco and the gain of the ring's bias")
    split = ", ".join(f"{name[5:]} {noise_budget.integrated_jitter(offsets, level, result['f0']) * 1e12:.3f} ps"
                      for name, level in result["pump_groups"].items())
    print(f"pump jitter by group: {split}")
    print("note: jitter and phase noise are estimates from the ring's simulated impulse sensitivity and the"
          " devices' .noise spectra, because ngspice devices are silent in transient")
    print("note: the PFD, the dividers and the reference are not in the budget")
    for name, value in result["jitter"].items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"dominant noise source: {noise_budget.dominant(result['jitter'])}")
    at = np.array([1e6])
    print(f"free_ring_1mhz_dbc = {noise_budget.dbc(noise_budget.on_offsets(offsets, result['free_ring'], at))[0]:.2f}")
    print(f"phase_noise_1mhz_dbc = {noise_budget.dbc(noise_budget.on_offsets(offsets, total, at))[0]:.2f}")
    print(f"jitter_ps = {total_jitter * 1e12:.4f}")
