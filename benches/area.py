#!/usr/bin/env python3
"""Writes doc/tables/area.csv, an area estimate of every cell of the IP from its netlist.

Transistors are counted in fingers of a 7.5-track row, capacitors are metal finger (MOM)
arrays and resistors are metal meanders, both at densities taken from the asap7 platform's
extraction rules. tavlok_ctrl comes from the flow bench."""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "tavlok_pll"
CTRL = "tavlok_ctrl"

# kit geometry, from the asap7 DRM and the library's 7.5-track row of ten fin pitches
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
ROW_HEIGHT_UM = 10 * FIN_PITCH_UM
FINS_PER_FINGER = 3
BREAK_PITCHES = 2
UTILIZATION = 0.7

# minimum width and pitch (um) of the finger layers, from the asap7 DRM
LAYERS = {
    "M1": (0.018, 0.036), "M2": (0.018, 0.036), "M3": (0.018, 0.036),
    "M4": (0.024, 0.048), "M5": (0.024, 0.048),
    "M6": (0.032, 0.064), "M7": (0.032, 0.064),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?", re.I)
SCALES = {"cap_scale": 1.0, "res_scale": 1.0}
WIRE = "{wire_cap}"
MODEL = re.compile(r"[np]mos_(lvt|rvt|slvt|sram)$", re.I)


class AreaError(RuntimeError):
    """An input that the estimate cannot read."""


def value(text, where):
    """A SPICE number or a braced expression of numbers and the passive scales, at scale 1."""
    expression = text[1:-1] if text.startswith("{") and text.endswith("}") else text
    python = []
    for match in re.finditer(r"[A-Za-z_]\w*|(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpfa])?|[-+*/() ]|.",
                             expression, re.I):
        token = match.group(0)
        if token.lower() in SCALES:
            python.append(str(SCALES[token.lower()]))
        elif token[0].isdigit() or token[0] == ".":
            number = NUMBER.fullmatch(token)
            if not number:
                raise AreaError(f"{where}: value not understood: {text}")
            scale = SUFFIXES[number.group(3).lower()] if number.group(3) else 1.0
            python.append(repr(float(number.group(1) + (number.group(2) or "")) * scale))
        elif token in "+-*/() ":
            python.append(token)
        else:
            raise AreaError(f"{where}: value not understood: {text}")
    try:
        result = eval("".join(python), {"__builtins__": {}})
    except (SyntaxError, ZeroDivisionError, TypeError):
        raise AreaError(f"{where}: value not understood: {text}") from None
    if not result > 0:
        raise AreaError(f"{where}: value is not positive: {text}")
    return result


def tokens(line):
    return re.findall(r"(?:[^\s{]+|\{[^}]*\})+", line)


def lines(path):
    """(line number, text) of a netlist with comments dropped and continuations joined."""
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise AreaError(f"{path.name}:{number}: continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
            continue
        joined.append((number, text.strip()))
    return joined


def read_netlist(path, cells):
    """Adds the subcircuits of one file to cells: name -> list of (kind, fields, where)."""
    if not path.is_file():
        raise AreaError(f"missing {path}")
    current = None
    for number, text in lines(path):
        where = f"{path.name}:{number}"
        words = tokens(text)
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise AreaError(f"{where}: subcircuit not understood: {text}")
            current = words[1].lower()
            cells[current] = []
            continue
        if head == ".ends":
            if current is None:
                raise AreaError(f"{where}: .ends with no subcircuit open")
            current = None
            continue
        if current is None:
            raise AreaError(f"{where}: line outside a subcircuit: {text}")
        cells[current].append(device(words, where, text))
    if current is not None:
        raise AreaError(f"{path.name}: subcircuit {current} has no .ends")


def device(words, where, text):
    letter = words[0][0].lower()
    named = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words[1:] if "=" in word}
    plain = [word for word in words[1:] if "=" not in word]
    if letter in "nm" and len(plain) == 5 and MODEL.match(plain[4]):
        if "nfin" not in named:
            raise AreaError(f"{where}: transistor has no nfin: {text}")
        fins = value(named["nfin"], where)
        fingers = value(named.get("nf", "1"), where)
        if fins != int(fins) or fingers != int(fingers):
            raise AreaError(f"{where}: nfin and nf must be whole numbers: {text}")
        return "transistor", (int(fins), int(fingers)), where
    if letter in "cr" and len(plain) == 3 and len(named) == 0:
        if letter == "c" and plain[2].replace(" ", "").lower() == WIRE:
            return "wire", None, where
        return {"c": "capacitor", "r": "resistor"}[letter], value(plain[2], where), where
    if letter == "x" and len(plain) >= 2:
        return "instance", plain[-1].lower(), where
    raise AreaError(f"{where}: device line not understood: {text}")


def fingers_of(fins, fingers):
    return fingers * math.ceil(fins / FINS_PER_FINGER)


def transistor_area(fins, fingers):
    """One device: its fingers and a diffusion break at each end, in half a row, before routing."""
    slot = GATE_PITCH_UM * ROW_HEIGHT_UM / 2
    return (fingers_of(fins, fingers) + BREAK_PITCHES) * slot


def tally(cells, name, seen=()):
    """Totals of one cell with every tavlok_* instance expanded."""
    if name not in cells:
        raise AreaError(f"no netlist defines subcircuit {name}")
    if name in seen:
        raise AreaError(f"subcircuit {name} instantiates itself")
    total = {"transistors": 0, "fins": 0, "device_um2": 0.0, "farads": 0.0, "ohms": 0.0}
    for kind, fields, where in cells[name]:
        if kind == "transistor":
            fins, fingers = fields
            total["transistors"] += 1
            total["fins"] += fins * fingers
            total["device_um2"] += transistor_area(fins, fingers)
        elif kind == "capacitor":
            total["farads"] += fields
        elif kind == "resistor":
            total["ohms"] += fields
        elif kind == "instance":
            if not fields.startswith("tavlok_"):
                raise AreaError(f"{where}: instance of {fields}, which is not a tavlok cell")
            for key, amount in tally(cells, fields, seen + (name,)).items():
                total[key] += amount
    if total["transistors"] == 0:
        raise AreaError(f"subcircuit {name} has no transistors")
    return total


def rule_tables(path):
    """OpenRCX tables: 'Metal N OVER A UNDER B' -> [(spacing um, coupling pF/um), ...] with coupling."""
    if not path.is_file():
        raise AreaError(f"missing {path}")
    tables, title, rows, width = {}, None, None, {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if line.startswith("Metal ") and re.fullmatch(r"Metal \d+( (OVER|UNDER) \d+)+", line):
            title = line
            continue
        match = re.fullmatch(r"DIST count \d+ width ([\d.]+)", line)
        if match and title:
            rows, width[title] = [], float(match.group(1))
            continue
        if line == "END DIST" and rows is not None:
            tables[title] = [row for row in rows if row[1] > 0]
            title, rows = None, None
            continue
        if rows is not None:
            fields = line.split()
            if len(fields) != 4:
                raise AreaError(f"{path.name}: table row not understood: {line}")
            rows.append((float(fields[0]), float(fields[1])))
    return tables, width


def coupling(table, spacing):
    """Coupling per length at a spacing, log-log between the two nearest rows."""
    exact = [row[1] for row in table if math.isclose(row[0], spacing, abs_tol=1e-6)]
    if exact:
        return exact[0]
    below = [row for row in table if row[0] < spacing]
    above = [row for row in table if row[0] > spacing]
    if not below or not above:
        raise AreaError(f"no coupling row spans a spacing of {spacing * 1000:.0f} nm")
    (s0, c0), (s1, c1) = below[-1], above[0]
    slope = math.log(c1 / c0) / math.log(s1 / s0)
    return c0 * (spacing / s0) ** slope


def mom_density(path):
    """fF/um^2 of a finger array on M1 to M7, each layer counting its lateral coupling only."""
    tables, widths = rule_tables(path)
    per_layer = {}
    for layer, (width, pitch) in LAYERS.items():
        level = int(layer[1:])
        title = f"Metal {level} OVER {level - 1} UNDER {level + 1}" if level > 1 else "Metal 1 UNDER 2"
        if title not in tables:
            raise AreaError(f"{path.name} has no table '{title}'")
        if not math.isclose(widths[title], width, abs_tol=1e-6):
            raise AreaError(f"{path.name}: '{title}' is for width {widths[title]} um, not {width} um")
        # pF/um over um of pitch, in fF/um^2
        per_layer[layer] = coupling(tables[title], pitch - width) / pitch * 1000
    return sum(per_layer.values()), per_layer


def resistor_density(path):
    """kOhm/um^2 of meanders in series on M1 to M7, each at its minimum width and pitch."""
    if not path.is_file():
        raise AreaError(f"missing {path}")
    found = dict(re.findall(r"set_layer_rc -layer (M\d+) -resistance (\S+)", path.read_text()))
    per_layer = {}
    for layer, (_, pitch) in LAYERS.items():
        if layer not in found:
            raise AreaError(f"{path.name} has no resistance for {layer}")
        # kOhm/um of one line, over its pitch
        per_layer[layer] = float(found[layer]) / pitch
    return sum(per_layer.values()), per_layer


def flow_area(path):
    if not path.is_file():
        raise AreaError(f"missing {path}")
    found = re.findall(r"^cell_area_um2 = (\S+)$", path.read_text(errors="replace"), re.M)
    if len(found) != 1:
        raise AreaError(f"{path} has no single cell_area_um2 line")
    return value(found[0], path.name)


def die_area(path):
    if not path.is_file():
        raise AreaError(f"missing {path}")
    match = re.search(r"^export DIE_AREA\s*=\s*(\S+) (\S+) (\S+) (\S+)\s*$", path.read_text(), re.M)
    if not match:
        raise AreaError(f"{path.name} has no DIE_AREA")
    x0, y0, x1, y1 = map(float, match.groups())
    if x1 <= x0 or y1 <= y0:
        raise AreaError(f"{path.name}: DIE_AREA not understood")
    return (x1 - x0) * (y1 - y0)


def estimate(cells, mom, ohms_per_um2):
    """Rows of the table for every cell in the top's instance order, then the top."""
    order = [fields for kind, fields, _ in cells[TOP] if kind == "instance"] if TOP in cells else []
    if not order:
        raise AreaError(f"no {TOP} with instances to estimate")
    totals = {TOP: tally(cells, TOP)}
    rows = []
    for name in dict.fromkeys(order + [TOP]):
        total = totals.get(name) or tally(cells, name)
        device = total["device_um2"] / UTILIZATION
        capacitor = total["farads"] * 1e15 / mom
        resistor = total["ohms"] / ohms_per_um2
        rows.append({"cell": name, "transistors": total["transistors"], "fins": total["fins"],
                     "device_um2": device, "capacitance_pf": total["farads"] * 1e12,
                     "capacitor_um2": capacitor, "resistance_kohm": total["ohms"] / 1e3,
                     "resistor_um2": resistor, "total_um2": device + capacitor + resistor})
    return rows


def field(number, digits=1):
    return "" if number == 0 else f"{number:.{digits}f}"


def write(rows, ctrl_cells, ctrl_die, ctrl_run, out):
    top = rows[-1]
    ip = top["total_um2"] + ctrl_die
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by benches/area.py; do not edit. {CTRL} from the {ctrl_run}. "
                     "An empty field means the cell has none.\n")
        writer = csv.writer(handle)
        writer.writerow(["cell", "transistors", "fins", "device_um2", "capacitance_pf", "capacitor_um2",
                         "resistance_kohm", "resistor_um2", "total_um2"])
        for row in rows:
            writer.writerow([row["cell"], row["transistors"], row["fins"], field(row["device_um2"]),
                             field(row["capacitance_pf"], 3), field(row["capacitor_um2"]),
                             field(row["resistance_kohm"], 1), field(row["resistor_um2"]),
                             field(row["total_um2"])])
        writer.writerow([CTRL, "", "", field(ctrl_cells), "", "", "", "", field(ctrl_die)])
        writer.writerow(["tavlok", "", "", field(top["device_um2"] + ctrl_cells), field(top["capacitance_pf"], 3),
                         field(top["capacitor_um2"]), field(top["resistance_kohm"], 1),
                         field(top["resistor_um2"]), field(ip)])
    return ip


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    platform = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7"
    parser.add_argument("--blocks", type=Path, default=ROOT / "blocks")
    parser.add_argument("--rules", type=Path, help="OpenRCX rules (default: the asap7 platform's)")
    parser.add_argument("--rc", type=Path, help="per-layer RC (default: the asap7 platform's setRC.tcl)")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--flow-log", type=Path, help="a flow bench log with its cell_area_um2 line")
    source.add_argument("--ctrl-area", help="the flow bench's cell area of tavlok_ctrl (um^2)")
    parser.add_argument("--ctrl-run", required=True, help="the run that gave tavlok_ctrl's cell area")
    parser.add_argument("--flow-config", type=Path, default=ROOT / "flow" / "config.mk")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "tables" / "area.csv")
    args = parser.parse_args(argv)

    if (args.rules is None or args.rc is None) and not os.environ.get("FLOW_HOME"):
        raise AreaError("FLOW_HOME is not set, so the asap7 platform's rule files cannot be found")
    mom, mom_layers = mom_density(args.rules or platform / "rcx_patterns.rules")
    kohms, resistor_layers = resistor_density(args.rc or platform / "setRC.tcl")

    blocks = sorted(args.blocks.glob("tavlok_*.sp"))
    if not blocks:
        raise AreaError(f"no tavlok_*.sp in {args.blocks}")
    cells = {}
    for path in blocks:
        read_netlist(path, cells)
    rows = estimate(cells, mom, kohms * 1e3)

    ctrl_cells = flow_area(args.flow_log) if args.flow_log else value(args.ctrl_area, "--ctrl-area")
    ctrl_die = die_area(args.flow_config)
    ip = write(rows, ctrl_cells, ctrl_die, args.ctrl_run, args.out)

    for layer in LAYERS:
        print(f"mom_{layer.lower()}_ff_per_um2 = {mom_layers[layer]:.3f}")
    print(f"mom_density_ff_per_um2 = {mom:.3f}")
    for layer in LAYERS:
        print(f"resistor_{layer.lower()}_kohm_per_um2 = {resistor_layers[layer]:.3f}")
    print(f"resistor_density_kohm_per_um2 = {kohms:.3f}")
    for row in rows:
        print(f"{row['cell']}_um2 = {row['total_um2']:.1f}")
    print(f"{CTRL}_um2 = {ctrl_die:.1f}")
    print(f"tavlok_um2 = {ip:.1f}")


if __name__ == "__main__":
    try:
        main()
    except AreaError as exc:
        print(f"error: area: {exc}", file=sys.stderr)
        sys.exit(1)
