#!/usr/bin/env python3
"""Every bench with corners at doubled wire loads, and the margin table against a run at the corners' own load."""
import argparse
import csv
import json
import math
import os
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tavlok.toml"
PENDING = ROOT / "signoff" / "pending"
CAUSES = ROOT / "benches" / "wire_causes.toml"
DOC = ROOT / "doc" / "wire_margins.rst"
RUNS = ROOT / "build" / "wires"
MOST_JOBS = 3


class WireError(RuntimeError):
    """Anything that stops the table from being made."""


def load_config(path=ROOT / CONFIG):
    """The configuration with its included files, lists joined in include order."""
    try:
        text = path.read_text()
        data = tomllib.loads(text)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise WireError(f"cannot read {path}: {exc}") from exc
    merged = {"corner": [], "bench": [], "spec": []}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, items in load_config(ROOT / name).items():
            merged[key] += items
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def corner_load(config):
    """wire_cap of the corners, which must agree."""
    loads = {corner["name"]: corner.get("params", {}).get("wire_cap") for corner in config["corner"]}
    if not loads or None in loads.values():
        raise WireError(f"a corner of {CONFIG} sets no wire_cap")
    if len(set(loads.values())) != 1:
        raise WireError(f"the corners of {CONFIG} set different wire_cap: {loads}")
    return float(next(iter(loads.values())))


def plan(config):
    """(benches in order with the corners their rows hold at, rows in order, benches left out with reasons)."""
    corners = [corner["name"] for corner in config["corner"]]
    benches = {bench["name"]: bench for bench in config["bench"]}
    rows = []
    for spec in config["spec"]:
        bench, _, quantity = spec["figure"].partition(".")
        rows.append({
            "name": spec["name"],
            "bench": bench,
            "quantity": quantity,
            "min": spec.get("min"),
            "max": spec.get("max"),
            "unit": spec.get("unit", ""),
            "corners": [" ".join([corner] + [f"{key}={number:g}" for key, number in sorted(spec.get("at", {}).items())])
                        for corner in spec.get("corners", corners)],
            "stretch": bool(spec.get("stretch")),
        })
    chosen, left_out = {}, {}
    for name, bench in benches.items():
        if "no_corners" in bench:
            left_out[name] = bench["no_corners"]
            continue
        held = {corner.split()[0] for row in rows if row["bench"] == name for corner in row["corners"]}
        if held:
            chosen[name] = [corner for corner in corners if corner in held]
    return chosen, rows, left_out


def read_pending(path=PENDING):
    pending = {}
    if not path.is_file():
        return pending
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key.count(":") == 2 and key.split(":")[1] == "spec":
            pending[key.split(":")[2]] = reason.strip()
    return pending


def read_values(path, label, load=None):
    """{(row, corner): [values]} from a values.csv of signoff.

    A run at the corners' own load has no conditions after the corner, and a run at another load
    names exactly that wire_cap."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            table = list(csv.DictReader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as exc:
        raise WireError(f"cannot read the {label} figures from {path}: {exc}") from exc
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise WireError(f"{path} holds no rows of signoff's values.csv (row, where, value)")
    values = {}
    for line in table:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise WireError(f"{path}: row {line['row']} has no number ({line['value']!r})") from None
        if not math.isfinite(value):
            raise WireError(f"{path}: row {line['row']} is not finite ({line['value']!r})")
        where = (line["where"] or "").split()
        if not where:
            raise WireError(f"{path}: row {line['row']} names no corner")
        conditions = dict(word.partition("=")[::2] for word in where[1:])
        wire = conditions.pop("wire_cap", None)
        if (load is None) != (wire is None) or wire is not None and not math.isclose(float(wire), load):
            raise WireError(f"{path}: row {line['row']} is at {line['where']!r}, not at the {label} load")
        # a row kept for a crossing keeps its own settings beside the corner
        place = " ".join([where[0]] + [f"{key}={conditions[key]}" for key in sorted(conditions)])
        values.setdefault((line["row"], place), []).append(value)
    return values


def margin(row, value):
    """Distance to the nearer limit in the row's unit; negative is a miss."""
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    if not sides:
        raise WireError(f"row {row['name']} has no limit")
    return min(sides)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise WireError(f"git {' '.join(args)}: {(done.stderr.strip() or 'failed').splitlines()[0]}")
    return done.stdout.strip()


def run_one(bench, corner, load, folder):
    """One signoff sim at the doubled load; returns its record."""
    out = folder / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"wire_cap={load:g}",
               "-j", "1", "--out", str(out)]
    log = folder / f"{bench}_{corner}.log"
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise WireError("signoff not found") from None
        # wait4 gives this run's own CPU time, its finished children included
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    lines = log.read_text().splitlines()
    return {
        "bench": bench,
        "corner": corner,
        "folder": str(out.relative_to(ROOT)),
        "log": str(log.relative_to(ROOT)),
        "exit": process.returncode,
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
        "wall_s": round(time.monotonic() - start, 1),
        "last": lines[-1] if lines else "",
    }


def run_all(chosen, load, jobs, folder):
    folder.mkdir(parents=True, exist_ok=True)
    jobs_list = [(bench, corner) for bench, corners in chosen.items() for corner in corners]
    # longest benches first, so the short ones fill the gaps
    weight = {"loop": 0, "model": 1}
    jobs_list.sort(key=lambda job: weight.get(job[0], 2))
    lock = threading.Lock()

    def start(job):
        record = run_one(*job, load, folder)
        with lock:
            print(f"{record['bench']} {record['corner']}: exit {record['exit']}, {record['cpu_s']} CPU s, "
                  f"{record['wall_s']} s", flush=True)
        return record

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(start, jobs_list))


def collect(records, rows, reference, pending, nominal, load):
    """One entry a row and corner, from the reference figures and each run's values.csv."""
    runs = {(record["bench"], record["corner"]): record for record in records}
    doubled = {}
    for record in records:
        path = ROOT / record["folder"] / "spec" / "values.csv"
        if not path.is_file():
            raise WireError(f"{record['bench']} at {record['corner']} left no values.csv: {record['last']} "
                            f"(see {record['log']})")
        doubled.update(read_values(path, femto(load), load))

    entries, unmeasured = [], []
    for row in rows:
        corners = [corner for corner in row["corners"] if (row["bench"], corner.split()[0]) in runs]
        if not corners:
            continue
        for corner in corners:
            before = reference.get((row["name"], corner))
            after = doubled.get((row["name"], corner))
            if before is None and after is None and row["name"] in pending:
                unmeasured.append((row, corner))
                continue
            if before is None and not row["stretch"]:
                raise WireError(f"row {row['name']} has no figure at {corner} at {femto(nominal)} in the reference run")
            if after is None and before is not None:
                record = runs[(row["bench"], corner.split()[0])]
                raise WireError(f"row {row['name']} has no figure at {corner} at {femto(load)}: {record['last']} "
                                f"(see {record['log']})")
            if before is None or after is None:
                unmeasured.append((row, corner))
                continue
            first, second = worst(row, before), worst(row, after)
            entries.append({
                "row": row,
                "corner": corner,
                "before": first,
                "after": second,
                "before_margin": margin(row, first),
                "after_margin": margin(row, second),
            })
    return entries, unmeasured


def femto(farads):
    return f"{farads * 1e15:g} fF"


def number(value, digits=4):
    if value == 0:
        return "0"
    text = f"{value:.{digits}g}"
    if "e" in text:
        mantissa, exponent = text.split("e")
        return f"{mantissa}e{int(exponent)}"
    return text


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{number(row['min'])} to {number(row['max'])}"
    if row["min"] is not None:
        return f"≥ {number(row['min'])}"
    return f"≤ {number(row['max'])}"


def status(entry, causes):
    row, corner = entry["row"], entry["corner"]
    met_before, met_after = entry["before_margin"] >= 0, entry["after_margin"] >= 0
    text = "met" if met_after else "missed"
    if met_before and not met_after:
        text = "fails at doubled load"
        cause = causes.get((row["name"], corner))
        text += f". {cause}" if cause else ", cause not found"
    elif not met_before and not met_after:
        text = "missed at both loads"
    elif not met_before:
        text = "met, missed at the corner load"
    return text + " (stretch)" * row["stretch"]


def read_causes(path=CAUSES):
    if not path.is_file():
        return {}
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise WireError(f"cannot read {path}: {exc}") from exc
    causes = {}
    for item in data.get("cause", []):
        for corner in item["corners"]:
            causes[(item["row"], corner)] = item["text"]
    return causes


def csv_table(header, lines, title, widths=None):
    def cell(value):
        text = str(value)
        return f'"{text}"' if any(mark in text for mark in ',"') and not text.startswith('"') else text

    text = [f".. csv-table:: {title}", "   :header: " + ", ".join(map(cell, header))]
    if widths:
        text.append("   :widths: " + ", ".join(map(str, widths)))
    text.append("")
    text += ["   " + ", ".join(cell(str(value).replace('"', '""')) for value in line) for line in lines]
    return text + [""]


def not_met(record):
    """Rows that signoff sim printed as other than met, for the run table."""
    path = ROOT / record["log"]
    names = []
    for line in path.read_text().splitlines() if path.is_file() else []:
        if line.startswith("row ") and "," in line:
            name, _, rest = line[4:].partition(",")
            if not rest.strip().startswith("met"):
                names.append(name)
    return " ".join(names)


def write_doc(path, entries, unmeasured, records, meta, left_out, pending, causes):
    load, doubled = meta["load"], meta["doubled"]
    nominal_ff, doubled_ff = femto(load), femto(doubled)
    lines = [
        ".. generated by benches/wires.py (make wires); edit the script or its inputs, not this file",
        "",
        "Doubled wire loads",
        "------------------",
        "",
        f"No analog block is drawn, so every local net of the blocks carries a capacitor of wire_cap "
        f"({nominal_ff} at every corner) in place of its wiring. Each row below is given at that load and "
        f"at {doubled_ff}, at every corner where the row holds. The margin is the distance to the nearer "
        "limit in the row's unit and is negative for a miss. The move is the margin at "
        f"{doubled_ff} less the margin at {nominal_ff}, so a negative move is lost margin.",
        "",
        f"The {nominal_ff} figures are from {meta['reference']}. The {doubled_ff} figures are from "
        f"``make wires`` at commit {meta['commit']}{' with uncommitted changes' * meta['dirty']}, which runs "
        f"``signoff sim {CONFIG} BENCH --corner CORNER --at wire_cap={doubled:g}`` once for each bench and "
        "corner in the run table. This page is generated by benches/wires.py from those runs.",
        "",
    ]
    if meta["changed"]:
        lines += [
            f"Between {meta['reference_commit']} and {meta['commit']} these design and bench files changed: "
            + ", ".join(meta["changed"]) + ". A move on a row of their benches includes those changes.",
            "",
        ]
    header = ["Row", "Corner", "Limit", "Unit", nominal_ff, "Margin", doubled_ff, "Margin", "Move", "Status"]
    table = [[entry["row"]["name"], entry["corner"], limit_text(entry["row"]), entry["row"]["unit"],
              number(entry["before"], 5), number(entry["before_margin"]), number(entry["after"], 5),
              number(entry["after_margin"]), number(entry["after_margin"] - entry["before_margin"]),
              status(entry, causes)] for entry in entries]
    lines += csv_table(header, table, "Margins at the corner load and at doubled load",
                       [16, 7, 8, 5, 8, 8, 8, 8, 8, 24])

    failed = [entry for entry in entries if entry["before_margin"] >= 0 > entry["after_margin"]
              and not entry["row"]["stretch"]]
    both = [entry for entry in entries if entry["before_margin"] < 0 and entry["after_margin"] < 0
            and not entry["row"]["stretch"]]
    if failed:
        names = ", ".join(f"{entry['row']['name']} at {entry['corner']}" for entry in failed)
        lines += [f"Rows met at {nominal_ff} and missed at {doubled_ff}: {names}.", ""]
    else:
        lines += [f"Every binding row met at {nominal_ff} is also met at {doubled_ff}.", ""]
    if both:
        names = ", ".join(f"{entry['row']['name']} at {entry['corner']}" for entry in both)
        lines += [f"Missed at both loads: {names}.", ""]
    if unmeasured:
        names = sorted({row["name"] for row, _ in unmeasured})
        words = [f"{name} ({pending[name]})" if name in pending else name for name in names]
        lines += ["These rows have no figure at either load: " + "; ".join(words) + ".", ""]
    for name, reason in left_out.items():
        lines += [f"The {name} bench is not run, because it has no corners ({reason}).", ""]
    for bench, corners in meta["partial"].items():
        lines += [f"The {bench} bench runs at {' and '.join(corners)} alone, the corners of its rows.", ""]

    run_lines = [[record["bench"], record["corner"], f"{record['cpu_s']:.0f}", not_met(record) or "none"]
                 for record in records]
    lines += csv_table(["Bench", "Corner", "CPU s", "Rows not met"], run_lines,
                       f"Runs at {doubled_ff}, commit {meta['commit']}", [10, 8, 6, 30])
    total = sum(record["cpu_s"] for record in records)
    lines += [f"The {len(records)} runs took {total / 60:.1f} CPU minutes. The last column lists what signoff sim "
              "printed as missed or not measured, which takes in rows set at tt alone when the bench runs at "
              "another corner.", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="values.csv of a whole signoff run at the corners' own wire_cap")
    parser.add_argument("--reference-commit", required=True, help="commit that the reference run was made from")
    parser.add_argument("--reference-name", default="", help="words that name the reference run in the table")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--bench", action="append", default=[], help="these benches only")
    parser.add_argument("--corner", action="append", default=[], help="these corners only")
    parser.add_argument("--table-only", action="store_true", help="make the table from the last runs")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)
    args.runs, args.doc = args.runs.resolve(), args.doc.resolve()

    try:
        if not 1 <= args.jobs <= MOST_JOBS:
            raise WireError(f"--jobs takes 1 to {MOST_JOBS}")
        config = load_config()
        load = corner_load(config)
        reference = read_values(args.reference, femto(load))
        chosen, rows, left_out = plan(config)
        every = [corner["name"] for corner in config["corner"]]
        partial = {name: corners for name, corners in chosen.items() if corners != every}
        if unknown := [name for name in args.bench if name not in chosen]:
            raise WireError(f"no bench with corners is named {', '.join(unknown)}")
        if args.bench:
            chosen = {name: corners for name, corners in chosen.items() if name in args.bench}
        if args.corner:
            chosen = {name: [corner for corner in corners if corner in args.corner] for name, corners in chosen.items()}
            chosen = {name: corners for name, corners in chosen.items() if corners}
        if not chosen:
            raise WireError("nothing to run")

        record_path = args.runs / "runs.json"
        if args.table_only:
            try:
                meta = json.loads(record_path.read_text())
            except (OSError, json.JSONDecodeError) as exc:
                raise WireError(f"cannot read the last runs from {record_path}: {exc}") from exc
            records = [record for record in meta["records"]
                       if record["bench"] in chosen and record["corner"] in chosen[record["bench"]]]
            if len(records) != sum(map(len, chosen.values())):
                raise WireError(f"{record_path} does not hold every chosen bench and corner")
        else:
            commit = git("rev-parse", "--short", "HEAD")
            dirty = bool(git("status", "--porcelain", "--", "blocks", "benches", "model", "rtl", "signoff"))
            meta = {"commit": commit, "dirty": dirty, "doubled": 2 * load}
            meta["records"] = records = run_all(chosen, meta["doubled"], args.jobs, args.runs)
            record_path.write_text(json.dumps(meta, indent=1) + "\n")
        meta["load"] = load
        meta["partial"] = {name: corners for name, corners in partial.items() if name in chosen}
        meta["reference_commit"] = args.reference_commit
        meta["reference"] = args.reference_name or f"a signoff run of commit {args.reference_commit}"
        meta["changed"] = git("diff", "--name-only", args.reference_commit, meta["commit"], "--",
                              "blocks", "benches", "model", "rtl", "signoff").split()
        meta["changed"] = [name for name in meta["changed"] if name not in ("benches/wires.py", "benches/wire_causes.toml")]

        entries, unmeasured = collect(records, rows, reference, read_pending(), load, meta["doubled"])
        write_doc(args.doc, entries, unmeasured, records, meta, left_out, read_pending(), read_causes())
    except WireError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    failed = [entry for entry in entries if entry["before_margin"] >= 0 > entry["after_margin"]
              and not entry["row"]["stretch"]]
    total = sum(record["cpu_s"] for record in records)
    print(f"rows = {len(entries)}, failing_at_doubled_load = {len(failed)}, cpu_s = {total:.0f}, table in {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
