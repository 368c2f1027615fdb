#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "tavlok_ctrl"
STEPS = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """A flow step or report that could not give its figures."""


def last_count(text, pattern, what):
    counts = re.findall(pattern, text)
    if not counts:
        raise FlowError(f"no {what} in the detailed route log")
    return int(counts[-1])


def parse_route_log(text):
    """Violations left by the detailed router: design rules plus antenna nets."""
    drc = last_count(text, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "violation count")
    antennas = last_count(text, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")
    return drc + antennas


def sections(text):
    """Body lines of each titled section of an ORFS-style report."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("=====") and index + 2 < len(lines) and lines[index + 2].startswith("-----"):
            body = []
            for following in lines[index + 3:]:
                if following.startswith("====="):
                    break
                if following.strip():
                    body.append(following.strip())
            found[lines[index + 1].strip()] = body
    return found


def section(found, title):
    if title not in found or not found[title]:
        raise FlowError(f"report has no '{title}' section")
    return found[title]


def parse_figures(text):
    """Worst slack by corner (ns) and cell area (um^2) from the final report's figures."""
    found = sections(text)
    unit = section(found, "units")[0]
    match = re.fullmatch(r"time 1(fs|ps|ns)", unit)
    if not match:
        raise FlowError(f"time unit not understood: {unit}")
    scale = UNITS[match.group(1)]

    slack = {}
    for check in ("max", "min"):
        title = f"worst slack {check} by corner"
        values = {}
        for line in section(found, title):
            match = re.fullmatch(rf"(\w+) ({NUMBER})", line)
            if not match:
                raise FlowError(f"'{title}' line not understood: {line}")
            value = float(match.group(2)) * scale
            # the timer gives an unconstrained corner a slack of about 1e30
            if abs(value) > 1e6:
                raise FlowError(f"'{title}' has no constrained path at {match.group(1)}")
            values[match.group(1)] = value
        missing = [corner for corner in CORNERS if corner not in values]
        if missing:
            raise FlowError(f"'{title}' has no {missing[0]} corner")
        slack[check] = values

    line = section(found, "cell area")[0]
    match = re.fullmatch(rf"({NUMBER}) um\^2", line)
    if not match:
        raise FlowError(f"cell area not understood: {line}")
    return slack["max"], slack["min"], float(match.group(1))


def parse_power(text):
    """Total power in uW from an OpenSTA report_power table."""
    if "(Watts)" not in text:
        raise FlowError("power report has no table in watts")
    for line in text.splitlines():
        if line.startswith("Total"):
            fields = line.split()
            if len(fields) < 5:
                break
            try:
                return float(fields[4]) * 1e6
            except ValueError:
                break
    raise FlowError("power report has no total line")


def summarise(route_log, figures_report, power_report):
    """The bench's figures, in print order, from the three reports."""
    violations = parse_route_log(route_log)
    setup, hold, area = parse_figures(figures_report)
    power = parse_power(power_report)
    figures = {
        "route_violations": violations,
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
    figures["cell_area_um2"] = area
    figures["power_typical_uw"] = power
    return figures


def make(work, target, log, extra=()):
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    command = ["make", "-f", str(Path(home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               "WORK_HOME=.", "NUM_CORES=4", target, *extra]
    # yosys-abc can hang with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"step {target} failed (see {log})")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = base / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    before = os.times()

    for step in STEPS:
        make(work, step, work / f"{step}.log")
    make(work, "run", work / "power.log", [f"RUN_SCRIPT={FLOW / 'power.tcl'}"])

    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    figures = summarise(read(logs / "5_2_route.log"), read(reports / "6_figures.rpt"),
                        read(reports / "6_power_typical.rpt"))

    after = os.times()
    figures["cpu_s"] = sum(after[:4]) - sum(before[:4])
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as exc:
        print(f"error: flow: {exc}", file=sys.stderr)
        sys.exit(1)
