"""Noise budget runs of the model bench: the ring's impulse sensitivity at the N = 16 lock point,
.noise of the ring frozen at points of its cycle, of the pump and bias in lock, and of the filter."""
import functools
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
# edges that set the detector's timing: each path's nodes in order, with the direction of their edge
PFD_PATHS = {
    "up": (("xpfd.upckb", False), ("xpfd.ups", False), ("xpfd.upq", True), ("upb", False), ("up", True)),
    "dn": (("xpfd.dnckb", False), ("xpfd.dns", False), ("xpfd.dnq", True), ("dnb", False), ("dn", True)),
}
REFERENCE_DRIVER = ("ref", True)
# the ring's falling outn reaches fb through the buffer's divider chain, the divide-by-2 and the
# retiming flip-flop of the divide-by-P
DIVIDER_PATH = (("xbuffer.b1", True), ("xbuffer.b2", False), ("ckdiv", True), ("xdiv2.d", False), ("half", True),
                ("xdivp.ckb", False), ("xdivp.f3s", False), ("xdivp.fbq", True), ("xdivp.fbb", False), ("fb", True))
EDGE_REACH = 150e-12
EDGE_STEP = 2e-12
PFD_PARK = 1e-9
# fb is retimed on half whatever P is, so the divider run counts by P = 4 to reach an fb edge
# in half the time
DIVIDER_CODE = 0
# from its forced start the ring runs within 1 % of its frequency after 1.5 ns at tt
DIVIDER_SETTLE = 3e-9
# a white floor at the ref pin that the integrator's 250 MHz reference must meet from 100 kHz to 125 MHz
REFERENCE_FLOOR_DBC = -150.0
# from 10 Hz, well below the 29 to 58 kHz corners of the gate filters in the ring's bias, so that
# the sweep's first point is the dc pushing
SUPPLY_SWEEP = "dec 10 10 2e8"
SUPPLY_RMS = 1e-3
SUPPLY_TONE = 5e-3
TONES = np.logspace(5, 8, 61)
SUPPLY_GRID = np.logspace(6, math.log10(noise_budget.JITTER_BAND[1]), 161)
# the pushing at 0.665 V falls by a quarter toward 0.735 V (ss_hot), so the dc check takes the
# ring's supply 5 mV either side of the corner's at the lock point, not across the range
PUSH_STEP = 5e-3
PUSH_SETTLE = 4e-9
# a bank switch that is on passes its capacitor through a resistance set by its gate drive, the
# supply, and a held node carries no current through it: ring runs with the gates of the bits that
# are low moved 20 mV either side give that share, flat over the modulation band, since the
# switch follows the supply at once
BANK_STEP = 20e-3
PUMP_GROUPS = (
    ("up", r"nup\d+|nupo|nupd"),
    ("dn", r"ndn\d+|ndno|ndnd"),
    ("replica", r"nr[pn]\d+|nr[pn][od]|nr[ab]\d*|nrl[ab]\d*|nrt"),
    ("mirror", r"nref\d+|nmir\d+|nbn\d+"),
)


def node_name(node):
    return node if node in PORTS else f"xring.{node}"


def joined_lines(netlist):
    """Lines of a netlist with each continuation joined to the line it continues."""
    lines = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_elements(netlist, name):
    """(element, terminals) of every transistor and resistor of one subcircuit, in lower case."""
    lines = joined_lines(netlist)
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
    """Kicks on each kicked node, SPACING periods apart, each a share 1/KICKS of the period later in
    the cycle than the one before. Each node has a run of its own, so the runs can go together."""
    count = np.arange(KICKS)
    times = SETTLE + (count + 1) * SPACING * period + count * period / KICKS
    return {node: times.copy() for node in KICKED}


def kick_source(name, node, times):
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return f"I{name} 0 {node_name(node)} pwl({' '.join(points)})\n"


def isf_deck(corner, band, vctrl, period, times, node):
    """The ring and buffer with kicks on one node; its waves go to isf_NODE.txt."""
    vdd = corner.vdd
    stop = times[node][-1] + SPACING * period
    step = period / STEPS
    sources = "".join(f"Vband{bit} bandsrc{bit} 0 {level}\nRband{bit} bandsrc{bit} band{bit} 1k\n"
                      f"Cband{bit} band{bit} 0 100f\n" for bit, level in enumerate(ring.band_levels(band, vdd)))
    kicks = kick_source(f"kick{node}", node, times[node])
    ic = " ".join(f"v({name})={level * vdd}" for name, level in START.items())
    waves = " ".join(f"v({node_name(name)})" for name in RING_NODES) + " v(xring.vtop)"
    return f"""* ring and buffer kicked with small charges on {node} over the cycle, for its impulse sensitivity
{corner.preamble()}
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vctrl vctrl 0 {vctrl:.6f}
{sources}Xring vctrl band0 band1 band2 band3 outp outn vdd 0 tavlok_ring
Xbuffer outp outn clk ckdiv vbuf gate_ck 0 vbuf 0 tavlok_buffer
Cclk clk 0 20f
Cckdiv ckdiv 0 2f
{kicks}.ic {ic}
.control
save {waves}
tran {step:.4g} {stop:.6e} 0 {step:.4g}
wrdata isf_{node}.txt {waves}
echo "isf_done = 1"
.endc
.end
"""


def read_isf(folder, times, period_guess):
    """Sensitivity of each kicked node from its own run, the ring's period and its node voltages at
    the bias points, from the run of the first kicked node."""
    sensitivities, first_run = {}, None
    for node in KICKED:
        time, waves = spicerun.read_table(Path(folder) / f"isf_{node}.txt", len(RING_NODES) + 1)
        levels = dict(zip(RING_NODES + ("vtop",), waves))
        differential = levels["outp"] - levels["outn"]
        late = time > SETTLE / 2
        rising = noise_budget.edge_times(time[late], differential[late], rising=True)
        falling = noise_budget.edge_times(time[late], differential[late], rising=False)
        first = times[node][0]
        clean = rising[rising < first]
        if clean.size < 4:
            raise BenchError(f"kick run on {node}: {clean.size} ring edges before the first kick")
        period = float(np.median(np.diff(clean)))
        if abs(period / period_guess - 1) > 0.05:
            raise BenchError(f"kick run on {node}: the ring runs at {1 / period / 1e9:.4f} GHz, not near"
                             f" {1 / period_guess / 1e9:.4f} GHz")

        # every kick bounds the windows of its neighbours
        centres = times[node] + KICK_WIDTH / 2
        steps = (noise_budget.kick_steps(rising, centres, period)
                 + noise_budget.kick_steps(falling, centres, period)) / 2
        phases = noise_budget.kick_phases(rising, centres, period)
        sensitivities[node] = noise_budget.sensitivity(phases, steps, KICK_CHARGE)
        if first_run is None:
            first_run = (time, levels, clean, period, first)

    # bias points over the last whole cycle before the first kick
    time, levels, clean, period, first = first_run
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
Vsel1 vsel1 0 {vdd}
Vsel2 vsel2 0 {vdd}
Vsel3 vsel3 0 {vdd}
Vsel4 vsel4 0 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vout out 0 dc {vctrl:.6f} ac 1
Vc1 c1 0 {vctrl:.6f}
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias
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


def run(corner, deck, folder, name, expect, cpu, label="noise"):
    found, output, seconds = spicerun.run(deck, folder, name, expect=(expect,) if isinstance(expect, str) else expect)
    check_solver(output, name)
    cpu.add(label, seconds)
    return found


# detector and dividers held at their switching points

def subckt_nodes(netlist, name):
    """Ports and internal nodes of one subcircuit, in lower case."""
    lines = joined_lines(netlist)
    ports, nodes, inside = None, set(), False
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif inside and head.startswith(".ends"):
            return ports, sorted(nodes - set(ports) - {"0"})
        elif inside and head[0] in "nrc":
            width = 4 if head[0] == "n" else 2
            if len(words) <= width:
                raise BenchError(f"unreadable line in {name}: {line.strip()}")
            nodes.update(word.lower() for word in words[1:1 + width])
    raise BenchError(f"netlist lacks subcircuit {name}")


def top_elements(lines):
    """(element, terminals) of the transistors and resistors of deck lines outside any subcircuit."""
    found = []
    for line in lines.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "nr":
            width = 4 if words[0][0].lower() == "n" else 2
            found.append((words[0].lower(), [word.lower() for word in words[1:1 + width]]))
    return found


class Held:
    """Instances of a deck seen from the top: every node, and the transistors and resistors whose
    channel ends on each node."""

    def __init__(self, netlist, instances, top=""):
        self.nodes, self.devices = [], {}
        self.lines = "".join(f"{instance.capitalize()} {' '.join(nets)} {cell}\n" for instance, cell, nets in instances)
        for instance, cell, nets in instances:
            ports, internal = subckt_nodes(netlist, cell)
            if len(ports) != len(nets):
                raise BenchError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
            names = dict(zip(ports, nets))
            names.update({node: f"{instance}.{node}" for node in internal})
            self._add(instance, subckt_elements(netlist, cell), names, names.values())
        elements = top_elements(top)
        self._add("", elements, {}, [end for _, terminals in elements for end in terminals])

    def _add(self, instance, elements, names, nodes):
        for node in nodes:
            if node not in self.nodes and node not in ("0", "vdd"):
                self.nodes.append(node)
        for element, terminals in elements:
            for end in channel(element, terminals):
                self.devices.setdefault(names.get(end, end), set()).add((instance, element))

    def touching(self, node):
        found = sorted(self.devices.get(node, ()))
        if not found:
            raise BenchError(f"no transistor or resistor drives node {node}")
        return found


def hold_name(node):
    return "Vhold_" + node.replace(".", "_")


def device_vector(instance, element, part=""):
    if instance:
        return vector(instance, element, part)
    return f"onoise_{element}" + (f"_{part}" if part else "")


def noise_names(devices):
    """Total and flicker vector of each device, flicker for transistors only."""
    names = []
    for instance, element in devices:
        names.append((f"{instance}.{element}", device_vector(instance, element)))
        if element[0] == "n":
            names.append((f"{instance}.{element}_1overf", device_vector(instance, element, "1overf")))
    return names


def held_deck(corner, name, held, stages, points, sources=""):
    """Every node held at the transient's voltages at each stage's crossing, with the noise current
    into that stage's node and the current that charges it there."""
    holds = "".join(f"{hold_name(node)} {node} 0 {points[0][node]:.6f}\n" for node in held.nodes)
    senses = "".join(f"Hsense{index} sense{index} 0 {hold_name(node)} 1\n" for index, node in enumerate(stages))
    control = []
    for index, (node, point) in enumerate(zip(stages, points)):
        names = " ".join(vector for _, vector in noise_names(held.touching(node)))
        control += [f"alter {hold_name(other)} dc = {point[other]:.6f}" for other in held.nodes]
        control += ["op", f"let charging = {hold_name(node).lower()}#branch", f"echo \"charging_{index} = $&charging\"",
                    "destroy all", f"noise v(sense{index}) Vac {SWEEP} 1", "setplot noise1",
                    f"wrdata {name}_{index}.txt {names}", "destroy all"]
    body = "\n".join(control)
    return f"""* {name}: every node held at each stage's crossing
{corner.preamble()}
Vdd vdd 0 {corner.vdd}
Vac acin 0 dc 0 ac 1
Rac acin 0 1k
{held.lines}{sources}{holds}{senses}.control
{body}
echo "held_done = 1"
.endc
.end
"""


def stage_crossings(time, waves, path, last, level):
    """(time, slope) of each stage's crossing on the path, walking back from the last node's edge,
    which crosses at the time last."""
    found = [None] * len(path)
    after = last
    for index in range(len(path) - 1, -1, -1):
        node, rising = path[index]
        times, slopes = noise_budget.edge_slopes(time, waves[node], level, rising)
        if index == len(path) - 1:
            window = np.abs(times - last) < 1e-15
        else:
            window = (times > after - EDGE_REACH) & (times <= after + EDGE_REACH / 10)
        if not np.any(window):
            raise MeasureError(f"no {'rising' if rising else 'falling'} edge of {node} within"
                               f" {EDGE_REACH * 1e12:.0f} ps before {after * 1e9:.4f} ns")
        pick = np.nonzero(window)[0][-1]
        found[index] = (float(times[pick]), float(slopes[pick]))
        after = times[pick]
    return found


def bias_points(time, waves, crossings):
    return [{node: float(np.interp(when, time, wave)) for node, wave in waves.items()} for when, _ in crossings]


def read_stages(folder, name, held, stages, found, crossings, swing):
    """Timing PSD of each stage's edge at the detector's input, and its white jitter per edge."""
    psd, edges = {}, {}
    for index, node in enumerate(stages):
        names = [label for label, _ in noise_names(held.touching(node))]
        freq, table = noise_budget.read_noise_table(Path(folder) / f"{name}_{index}.txt", names)
        total = sum(table[label] for label in names if not label.endswith("_1overf"))
        flicker = sum((table[label] for label in names if label.endswith("_1overf")), np.zeros(freq.size))
        thermal = np.clip(total - flicker, 0, None)
        current = found.get(f"charging_{index}")
        if current is None:
            raise MeasureError(f"no charging current for stage {node}")
        slope = crossings[index][1]
        psd[node] = noise_budget.edge_timing(noise_budget.OFFSETS, freq, thermal, flicker, current, slope, swing,
                                             REFERENCE)
        edges[node] = (math.sqrt(float(np.median(thermal)) * swing / abs(slope) / 2) / abs(current),
                       current / slope)
    return psd, edges


def pfd_deck(corner, vctrl):
    vdd = corner.vdd
    # the drivers invert, so ref and fb rise at TREF / 2
    clock = f"pulse({vdd} 0 {TREF / 2:.4e} 20p 20p {TREF / 2 - 20e-12:.4e} {TREF:.4e})"
    return f"""* pfd in lock loaded by the pump, reference and feedback edges aligned, parked for the first ns
{corner.preamble()}
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vrefin refin 0 {clock}
Vfbin fbin 0 {clock}
{spicerun.driver("ref", "refin")}{spicerun.driver("fb", "fbin")}Ven en 0 {vdd}
Vsel0 vsel0 0 {vdd}
Vsel1 vsel1 0 {vdd}
Vsel2 vsel2 0 {vdd}
Vsel3 vsel3 0 {vdd}
Vsel4 vsel4 0 0
Vhold hold 0 0
Vpark park 0 pwl(0 {vdd} {PFD_PARK:.3e} {vdd} {PFD_PARK + 20e-12:.4e} 0)
Xpfd ref fb park up upb dn dnb up_wide dn_wide vdd 0 tavlok_pfd
Xpump up upb dn dnb out c1 ibias vdd 0 tavlok_pump
Xfilter out c1 hold vpre vdd 0 tavlok_filter
Xbias en vsel0 vsel1 vsel2 vsel3 vsel4 ibias vpre vdd 0 tavlok_bias
.ic v(out)={vctrl:.6f} v(c1)={vctrl:.6f}
.control
save {{saved}}
tran {EDGE_STEP:.3g} {TREF / 2 + 0.4e-9:.4e} 0 {EDGE_STEP:.3g}
wrdata pfd_edge.txt {{saved}}
echo "pfd_edge_done = 1"
.endc
.end
"""


def pfd_instances():
    return [("xpfd", "tavlok_pfd", ["ref", "fb", "park", "up", "upb", "dn", "dnb", "up_wide", "dn_wide", "vdd", "0"])]


def divider_instances():
    return [("xbuffer", "tavlok_buffer", ["outp", "outn", "clk", "ckdiv", "vdd", "gate_ck", "0", "vdd", "0"]),
            ("xdiv2", "tavlok_div2", ["ckdiv", "clk", "rst_n", "half", "halfb", "vdd", "0"]),
            ("xdivp", "tavlok_divp", ["half", "p0", "p1", "p2", "rst_n", "fb", "vdd", "0"])]


def divider_deck(corner, band, vctrl, period):
    vdd = corner.vdd
    bands = "".join(f"Vband{bit} bandsrc{bit} 0 {level}\nRband{bit} bandsrc{bit} band{bit} 1k\n"
                    f"Cband{bit} band{bit} 0 100f\n" for bit, level in enumerate(ring.band_levels(band, vdd)))
    codes = "".join(f"Vp{bit} p{bit} 0 {vdd if (DIVIDER_CODE >> bit) & 1 else 0}\n" for bit in range(3))
    # the run skips the operating point, so the ring's filtered bias starts from the ring's own
    ic = " ".join(f"v({node})={level * vdd}" for node, level in START.items())
    ic += " " + ring.bias_state(corner, vctrl, vdd, "divider_bias")
    step = period / 60
    stop = DIVIDER_SETTLE + 1.25 * 2 * (DIVIDER_CODE + 4) * period
    return f"""* ring at the lock point driving the buffer, the divide-by-2 and the divide-by-P
{corner.preamble()}
Vdd vdd 0 {vdd}
Vctrl vctrl 0 {vctrl:.6f}
Vrst rst_n 0 {vdd}
{bands}{codes}Xring vctrl band0 band1 band2 band3 outp outn vdd 0 tavlok_ring
Xbuffer outp outn clk ckdiv vdd gate_ck 0 vdd 0 tavlok_buffer
Xdiv2 ckdiv clk rst_n half halfb vdd 0 tavlok_div2
Xdivp half p0 p1 p2 rst_n fb vdd 0 tavlok_divp
Cclk clk 0 20f
Cfb fb 0 1f
.ic {ic}
.control
save {{saved}}
tran {step:.4g} {stop:.4e} 0 {step:.4g} uic
wrdata divider_edge.txt {{saved}}
echo "divider_edge_done = 1"
.endc
.end
"""


def edge_noise(corner, folder, cpu, label, deck, name, held, paths, pick_last, top=""):
    """Transient of one block, then every node held at each stage's crossing: the timing PSD of each
    path and the white jitter per edge of each stage."""
    saved = list(held.nodes)
    text = deck.replace("{saved}", " ".join(f"v({node})" for node in saved))
    run(corner, text, folder, name, f"{name}_done", cpu, label)
    time, waves = spicerun.read_table(Path(folder) / f"{name}.txt", len(saved))
    waves = dict(zip(saved, waves))
    level = corner.vdd / 2
    stages, crossings = [], []
    for path in paths.values():
        final, rising = path[-1]
        last = pick_last(noise_budget.edge_slopes(time, waves[final], level, rising)[0])
        found = stage_crossings(time, waves, path, last, level)
        stages += [node for node, _ in path]
        crossings += found
    points = bias_points(time, waves, crossings)
    found = run(corner, held_deck(corner, f"{name}_held", held, stages, points, top), folder, f"{name}_held",
                "held_done", cpu, label)
    psd, edges = read_stages(folder, f"{name}_held", held, stages, found, crossings, corner.vdd / 2)
    return {path: sum(psd[node] for node, _ in nodes) for path, nodes in paths.items()}, edges


def pfd_noise(corner, folder, vctrl, cpu):
    """Timing PSD of the up and dn paths and of the bench's reference driver, and each stage's jitter."""
    top = spicerun.driver("ref", "refin")
    held = Held(corner.netlist, pfd_instances(), top)
    paths = {**PFD_PATHS, "driver": (REFERENCE_DRIVER,)}

    def first_after_edge(times):
        times = times[times > TREF / 2 - 50e-12]
        if times.size == 0:
            raise MeasureError("pfd run: no edge after the reference's")
        return times[0]

    return edge_noise(corner, folder, cpu, "noise_pfd", pfd_deck(corner, vctrl), "pfd_edge", held, paths,
                      first_after_edge, top)


def divider_noise(corner, folder, band, vctrl, cpu):
    """Timing PSD of the feedback edge through the buffer's divider chain and both dividers."""
    held = Held(corner.netlist, divider_instances())

    def last_settled(times):
        times = times[times > DIVIDER_SETTLE]
        if times.size == 0:
            raise MeasureError(f"divider run: no fb edge after {DIVIDER_SETTLE * 1e9:.1f} ns")
        return times[-1]

    deck = divider_deck(corner, band, vctrl, 1 / (DIVIDE * REFERENCE))
    return edge_noise(corner, folder, cpu, "noise_dividers", deck, "divider_edge", held, {"fb": DIVIDER_PATH},
                      last_settled)


# supply pushing of the ring held at its bias points

SUPPLY_NODES = {"p1": 4, "n1": 4, "vtop": 1}


def supply_deck(corner, band, vctrl, points):
    vdd = corner.vdd
    holds = "".join(f"Vhold_{node} {node_name(node)} 0 {points[0][node]:.6f}\n" for node in RING_NODES)
    holds += f"Vhold_vtop xring.vtop 0 {points[0]['vtop']:.6f}\n"
    # the logic that drives a high band bit runs from vdd, so its gate follows the supply
    bands = "".join(f"Vband{bit} band{bit} 0 {level}" + (" ac 1\n" if level else "\n")
                    for bit, level in enumerate(ring.band_levels(band, vdd)))
    currents = " ".join(f"vhold_{node}#branch" for node in SUPPLY_NODES)
    control = []
    for index, point in enumerate(points):
        control += [f"alter Vhold_{node} dc = {point[node]:.6f}" for node in RING_NODES + ("vtop",)]
        control += [f"ac {SUPPLY_SWEEP}", f"wrdata supply_{index}.txt {currents}", "destroy all"]
    body = "\n".join(control)
    return f"""* ring held at points of its cycle, current into the held nodes per volt on vdd
{corner.preamble()}
Vdd vdd 0 dc {vdd} ac 1
Vctrl vctrl 0 {vctrl:.6f}
{bands}Xring vctrl band0 band1 band2 band3 outp outn vdd 0 tavlok_ring
{holds}.control
{body}
echo "supply_done = 1"
.endc
.end
"""


def read_supply(folder, count):
    """Frequencies and, for each node, the complex current into it per volt of supply (points by freq)."""
    freq, currents = None, {node: [] for node in SUPPLY_NODES}
    for index in range(count):
        path = Path(folder) / f"supply_{index}.txt"
        data = spicerun.load_data(path, 3 * len(SUPPLY_NODES))
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"garbled supply table {path}: a value that is not finite")
        found = data[:, 0]
        if np.any(data[:, 0::3] != found[:, None]) or np.any(found <= 0) or np.any(np.diff(found) <= 0):
            raise MeasureError(f"garbled supply table {path}: its frequencies are not one rising sweep")
        if freq is not None and not np.array_equal(found, freq):
            raise MeasureError(f"{path.name}: another frequency sweep")
        freq = found
        for slot, node in enumerate(SUPPLY_NODES):
            currents[node].append(data[:, 3 * slot + 1] + 1j * data[:, 3 * slot + 2])
    return freq, {node: np.array(rows) for node, rows in currents.items()}


def supply_figures(corner, folder, blocks, row, loop, sensitivities, phases, points, f0, cpu):
    """Pushing from the held ring, checked at dc against the ring run at the other supply end, and
    the jitter and spur it makes through the loop."""
    run(corner, supply_deck(corner, row["band"], row["vctrl"], points), folder, "supply", "supply_done", cpu,
        "noise_supply")
    freq, currents = read_supply(folder, len(points))
    nodes = {node: (*sensitivities[node], phases, currents[node], count) for node, count in SUPPLY_NODES.items()}
    held = noise_budget.supply_pushing(f0, nodes)

    # the bank's share, and the dc check against ring runs either side of the corner's supply; the
    # buffer keeps the corner's own, because it loads the ring and the held ring has no buffer
    ring_fit = blocks["ring"]
    stop, limit = ring.window(0.9 * f0, 1.1 * f0)
    levels = ring.band_levels(row["band"], corner.vdd)
    low = [bit for bit, level in enumerate(levels) if not level]
    runs = [(f"push{index}", row["vctrl"], row["band"], corner.vdd + sign * PUSH_STEP, PUSH_SETTLE + stop, limit)
            for index, sign in enumerate((-1, 1))]
    # a gate BANK_STEP below ground drives its switch as a supply BANK_STEP higher would
    runs += [(f"bank{index}", row["vctrl"],
              tuple(-sign * BANK_STEP if bit in low else level for bit, level in enumerate(levels)),
              corner.vdd, PUSH_SETTLE + stop, limit) for index, sign in enumerate((-1, 1)) if low]
    deck = re.sub(r"^alter Vbuf dc = .*$", f"alter Vbuf dc = {corner.vdd}", ring.deck(corner, START, runs), flags=re.M)
    run(corner, deck, folder, "push", (), cpu, "noise_supply")
    found = {name: ring.read_run(folder, name, supply, after=PUSH_SETTLE)[0] for name, _, _, supply, _, _ in runs}
    bank = noise_budget.run_pushing(found["bank0"], found["bank1"], 2 * BANK_STEP, f0) if low else 0.0
    pushing = held + bank
    shift = math.log(found["push1"] / found["push0"])
    # the gap is a figure with a row of its own, so a miss leaves the budget's other figures standing
    ratio = noise_budget.pushing_ratio(float(pushing[0].real), shift, 2 * PUSH_STEP, f0)
    range_step = ring_fit["supply"] - corner.vdd
    range_pushing = f0 * math.expm1(ring_fit["shift_supply"][row["band"]]) / range_step

    transfer = noise_budget.loop_transfers(SUPPLY_GRID, **loop)["ring"]
    level = noise_budget.supply_phase_noise(SUPPLY_GRID, freq, pushing, transfer,
                                            noise_budget.white_supply(SUPPLY_GRID, SUPPLY_RMS))
    jitter = noise_budget.integrated_jitter(SUPPLY_GRID, level, f0) / (SUPPLY_RMS * 1e3)
    magnitude = noise_budget.on_offsets(freq, np.abs(pushing), TONES)
    levels = noise_budget.tone_spur_dbc(SUPPLY_TONE, TONES, magnitude,
                                        noise_budget.loop_transfers(TONES, **loop)["ring"])
    tone, spur = noise_budget.worst_tone(TONES, levels)
    at = {frequency: float(noise_budget.on_offsets(freq, np.abs(pushing), np.array([frequency]))[0])
          for frequency in (1e6, 1e7, 1e8)}
    return {"pushing_dc": float(pushing[0].real), "held_dc": float(held[0].real), "bank": bank,
            "bank_bits": low, "pushing_at": at, "ratio": ratio,
            "range_step": range_step, "range_pushing": range_pushing, "jitter_per_mv": jitter, "spur_dbc": spur,
            "spur_hz": tone, "low": freq[0]}


def budget_at(corner, blocks, row, cpu):
    """Runs and figures of the budget at one N = 16 lock point."""
    folder = corner.folder / f"noise_band{row['band']}"
    target = 1 / (DIVIDE * REFERENCE)
    netlist = corner.netlist
    nodes, ring_bias = ring_groups(netlist)

    # the runs: the kick runs give the bias points that the frozen ring and the held supply runs
    # take, and the pump, filter, detector and divider runs need none of them, so they go alongside
    times = kick_times(target)
    f0 = DIVIDE * REFERENCE
    offsets = noise_budget.OFFSETS
    pump = [element for element, _ in subckt_elements(netlist, "tavlok_pump") if element[0] == "n"]
    bias = [element for element, _ in subckt_elements(netlist, "tavlok_bias")]
    filter_elements = [element for element, _ in subckt_elements(netlist, "tavlok_filter")]

    def ring_side():
        spicerun.together(*[functools.partial(run, corner, isf_deck(corner, row["band"], row["vctrl"], target, times,
                                                                    node), folder, f"isf_{node}", "isf_done", cpu)
                            for node in KICKED])
        found = read_isf(folder, times, target)
        sensitivities, _, phases, points = found
        filter_fit = blocks["filter"]
        loop = dict(icp=row["icp"], r=filter_fit["r"], c1=filter_fit["c1"], c2=filter_fit["c2"], kvco=row["kvco"],
                    n=DIVIDE, tref=TREF)
        _, supply = spicerun.together(
            lambda: run(corner, frozen_deck(corner, row["band"], row["vctrl"], points, nodes, ring_bias), folder,
                        "frozen", "frozen_done", cpu),
            lambda: supply_figures(corner, folder, blocks, row, loop, sensitivities, phases, points, f0, cpu))
        return (*found, loop, supply)

    ring_found, _, _, (pfd_paths, pfd_edges), (divider_paths, divider_edges) = spicerun.together(
        ring_side,
        lambda: run(corner, pump_deck(corner, row["vctrl"], pump, bias), folder, "pump_noise", "pump_noise_done", cpu),
        lambda: run(corner, filter_deck(corner, row["vctrl"], filter_elements), folder, "filter_noise",
                    "filter_noise_done", cpu),
        lambda: pfd_noise(corner, folder, row["vctrl"], cpu),
        lambda: divider_noise(corner, folder, row["band"], row["vctrl"], cpu))
    sensitivities, period, phases, points, loop, supply = ring_found

    # ring device noise at the bias points
    freq, node_noise, ring_vctrl, ring_gain = read_frozen(folder, nodes, ring_bias, len(points))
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

    filter_freq, filter_table = noise_budget.read_noise_table(folder / "filter_noise.txt", filter_elements)
    resistor = sum(filter_table[element] for element in filter_elements if element[0] == "r")
    switches = sum(filter_table[element] for element in filter_elements if element[0] == "n")

    # detector and dividers at their switching points, and the reference's floor
    timing = {"pfd": pfd_paths["up"] + pfd_paths["dn"], "dividers": divider_paths["fb"],
              "reference": noise_budget.reference_timing(offsets, REFERENCE_FLOOR_DBC, REFERENCE)}

    # closed loop
    pump_sources = {f"pump_{name}": groups[name] for name in ("up", "dn", "replica", "mirror", "switching")
                    if name in groups}
    sources = noise_budget.closed_loop(
        offsets, loop, {"ring": free_ring},
        {"ring_bias": noise_budget.on_offsets(freq, ring_vctrl, offsets),
         "r": noise_budget.on_offsets(filter_freq, resistor, offsets),
         "hold": noise_budget.on_offsets(filter_freq, switches, offsets)},
        {**pump_sources, "bias": groups["bias"]}, timing)
    pump_groups = {name: sources.pop(name) for name in pump_sources}
    sources["pump"] = sum(pump_groups.values())
    driver = noise_budget.closed_loop(offsets, loop, {}, {}, {}, {"driver": pfd_paths["driver"]})["driver"]
    return {"row": row, "period": period, "sensitivities": sensitivities, "free_ring": free_ring,
            "sources": sources, "pump_groups": pump_groups, "offsets": offsets, "f0": f0, "duty": duty,
            "vtop_mean": vtop_mean, "vtop_expected": vtop_expected, "pfd_edges": pfd_edges,
            "divider_edges": divider_edges,
            "driver": driver, "supply": supply}


SOURCES = ("ring", "ring_bias", "r", "hold", "bias", "pump", "pfd", "dividers", "reference")


def check_sources(sources):
    missing = [name for name in SOURCES if name not in sources]
    extra = [name for name in sources if name not in SOURCES]
    if missing or extra:
        raise BenchError("the budget " + " and ".join(
            part for part in (f"lacks {', '.join(missing)}" if missing else "",
                              f"holds unknown sources {', '.join(extra)}" if extra else "") if part))


# edge noise at the detector is sampled, so at an offset of exactly a multiple of the reference
# it reaches the output at dc and nothing at the offset; the table shows that as this floor
FLOOR = 1e-30


def write_csv(path, offsets, free_ring, sources):
    names = list(sources)
    total = sum(sources.values())
    rows = ["freq_hz,total_dbc,free_ring_dbc," + ",".join(f"{name}_dbc" for name in names)]
    for index, offset in enumerate(offsets):
        values = [total[index], free_ring[index]] + [sources[name][index] for name in names]
        rows.append(f"{offset:.6e}," + ",".join(f"{noise_budget.dbc(max(value, FLOOR)):.3f}" for value in values))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(rows) + "\n")


def budget(corner, blocks, rows, cpu, known=None):
    """Phase noise at 4 GHz by source and the jitter figures, worst over the N = 16 lock points; known
    holds budget_at results already made, by band."""
    top = [row for row in rows if row["n"] == DIVIDE]
    if not top:
        raise BenchError("no N = 16 lock point for the noise budget")
    known = known or {}
    results = [known[row["band"]] if row.get("band") in known else budget_at(corner, blocks, row, cpu) for row in top]
    jitters = []
    for result in results:
        check_sources(result["sources"])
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
    for name in ("pfd", "divider"):
        print(f"{name} stages, thermal jitter an edge and node capacitance from the charging current and slope: "
              + ", ".join(f"{node.split('.')[-1]} {jitter * 1e15:.1f} fs {capacitance * 1e15:.2f} fF"
                          for node, (jitter, capacitance) in result[f"{name}_edges"].items()))
    supply = result["supply"]
    bits = ", ".join(str(bit) for bit in supply["bank_bits"])
    bank = (f"{supply['bank'] / 1e6:.1f} MHz/V from the gate drive of the bank's switches that are on (bits {bits},"
            f" ring runs {BANK_STEP * 1e3:.0f} mV either side)" if bits else "none from the bank, whose switches are off")
    print(f"supply pushing: {supply['pushing_dc'] / 1e6:.1f} MHz/V at {supply['low']:.0f} Hz, of which"
          f" {supply['held_dc'] / 1e6:.1f} MHz/V from the held ring and {bank};"
          f" {supply['pushing_dc'] / supply['ratio'] / 1e6:.1f} MHz/V from ring runs"
          f" {PUSH_STEP * 1e3:.0f} mV either side at the lock point, {supply['range_pushing'] / 1e6:.1f} MHz/V"
          f" from the ring run at {corner.vdd + supply['range_step']:.3f} V and 0.35 V; "
          + ", ".join(f"{value / 1e6:.1f} MHz/V at {frequency / 1e6:.0f} MHz"
                      for frequency, value in supply["pushing_at"].items()))
    print("note: jitter and phase noise are estimates from the ring's simulated impulse sensitivity and the"
          " devices' .noise spectra, because ngspice devices are silent in transient")
    print("note: the PFD and the dividers are .noise of each stage held at its crossing in a transient, its noise"
          " charge over the edge's rise divided by its charging current, sampled once a reference period")
    print(f"note: the reference is a white floor of {REFERENCE_FLOOR_DBC:.0f} dBc/Hz at the ref pin, which the"
          f" integrator's 250 MHz reference must meet from 100 kHz to 125 MHz; the bench's own reference driver"
          f" adds {noise_budget.integrated_jitter(offsets, result['driver'], result['f0']) * 1e12:.4f} ps"
          " and is not counted")
    print(f"note: the supply figures are the ring's pushing alone, for {SUPPLY_RMS * 1e3:.0f} mV rms of white supply"
          f" noise from 1 to 125 MHz and a {SUPPLY_TONE * 1e3:.0f} mV peak tone from 0.1 to 100 MHz;"
          " jitter_ps is random jitter from devices and the reference and leaves them out")
    for name, value in result["jitter"].items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"dominant noise source: {noise_budget.dominant(result['jitter'])}")
    at = np.array([1e6])
    print(f"free_ring_1mhz_dbc = {noise_budget.dbc(noise_budget.on_offsets(offsets, result['free_ring'], at))[0]:.2f}")
    print(f"phase_noise_1mhz_dbc = {noise_budget.dbc(noise_budget.on_offsets(offsets, total, at))[0]:.2f}")
    print(f"jitter_ps = {total_jitter * 1e12:.4f}")
    worst_supply = max((item["supply"] for item in results), key=lambda item: item["spur_dbc"])
    print(f"supply_pushing_mhz_per_v = {max((item['supply']['pushing_dc'] for item in results), key=abs) / 1e6:.1f}")
    print(f"supply_jitter_ps_per_mv = {max(item['supply']['jitter_per_mv'] for item in results) * 1e12:.4f}")
    print(f"supply_spur_dbc = {worst_supply['spur_dbc']:.2f}")
    print(f"supply_spur_mhz = {worst_supply['spur_hz'] / 1e6:.3f}")
    print(f"supply_agreement_pct = {max(abs(item['supply']['ratio'] - 1) for item in results) * 100:.2f}")
