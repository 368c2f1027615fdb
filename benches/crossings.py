#!/usr/bin/env python3
"""Each block's shortest bench at the crossings that the three corners leave out, judged against
the rows of the configuration, and the table doc/crossings.rst made from those runs."""
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import wires  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/tavlok.toml"
OUT = Path("build/crossings")
RESULTS = OUT / "results.json"
DOC = Path("doc/crossings.rst")
MAX_JOBS = 2

# name: (corner, settings that leave it, title)
CROSSINGS = {
    "ss_cold": ("ss_hot", {"temp": 0}, "slow and cold"),
    "ff_hot": ("ff_cold", {"temp": 100, "vdd": 0.665}, "fast and hot at the low supply"),
    "ss_passives_low": ("ss_hot", {"res_scale": 0.8, "cap_scale": 0.85}, "slow with low passives"),
    "ff_passives_high": ("ff_cold", {"res_scale": 1.2, "cap_scale": 1.15}, "fast with high passives"),
}
BENCHES = ("ring", "buffer", "divider", "pfd", "pump", "bias", "filter", "sequence", "offset")

# figures without a row that show a crossing's passives reaching the cells
EXTRA = {"filter": ("r1_kohm",)}
CONDITIONS = ("vdd", "temp", "res_scale", "cap_scale")
NOT_MEASURED = re.compile(r"^row (\w+), not measured: (.*)$")
PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
TEMP = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)


class CrossingError(RuntimeError):
    """A crossing run or a configuration that cannot be judged."""


def load_config(path):
    """Corners and [[spec]] rows of a configuration and the files it includes."""
    try:
        merged = wires.load_config(Path(path))
    except wires.WireError as exc:
        raise CrossingError(str(exc)) from exc
    corners = {corner["name"]: corner for corner in merged["corner"]}
    rows = merged["spec"]
    for row in rows:
        if "figure" not in row or "." not in row["figure"]:
            raise CrossingError(f"row {row.get('name')} has no BENCH.FIGURE")
        if "min" not in row and "max" not in row:
            raise CrossingError(f"row {row['name']} has no limit")
    return corners, rows


def settings(corner, at):
    """vdd, temp, res_scale and cap_scale of a corner with a crossing's settings put over it."""
    values = {"vdd": corner["vdd"], "temp": corner["temp"]} | corner.get("params", {})
    values |= at
    missing = [name for name in CONDITIONS if name not in values]
    if missing:
        raise CrossingError(f"corner {corner['name']} lacks {', '.join(missing)}")
    return {name: float(values[name]) for name in CONDITIONS}


def rows_for(rows, bench, corner, at):
    """Rows of a bench that hold at this corner and crossing.

    A row kept for one crossing (its own at) applies only where the crossing sets those values."""
    chosen = []
    for row in rows:
        if row["figure"].split(".", 1)[0] != bench:
            continue
        if "corners" in row and corner not in row["corners"]:
            continue
        own = row.get("at", {})
        if any(name not in at or not _same(at[name], value) for name, value in own.items()):
            continue
        chosen.append(row)
    return chosen


def _same(a, b):
    try:
        return math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-12)
    except (TypeError, ValueError):
        return False


def judge(row, value):
    """'pass' or 'fail' for a figure against its row; None is a run that gave no figure."""
    if value is None or not math.isfinite(value):
        return "fail"
    if "min" in row and value < row["min"]:
        return "fail"
    if "max" in row and value > row["max"]:
        return "fail"
    return "pass"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def run_conditions(text):
    """The temperature and parameters that a deck or header sets, the last of each kept."""
    found = {}
    for line in text.splitlines():
        if match := TEMP.match(line):
            found["temp"] = match.group(1)
        elif match := PARAM.match(line):
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in CONDITIONS:
        if name not in found:
            continue
        try:
            values[name] = float(found[name])
        except ValueError as exc:
            raise CrossingError(f"unreadable {name} {found[name]!r} in the run's header") from exc
    return values


def read_values(path, corner, at):
    """row name -> value from signoff's values.csv, at this corner and crossing only.

    A row of the configuration with its own settings adds a run at another point, whose
    values are left out."""
    if not path.is_file():
        return {}
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                where = entry["where"].split()
                settings = dict(word.split("=", 1) for word in where[1:])
                value = float(entry["value"])
                name = entry["row"]
            except (AttributeError, KeyError, TypeError, ValueError) as exc:
                raise CrossingError(f"garbled line in {path}: {entry}") from exc
            if where[0] == corner and settings.keys() == at.keys() and all(
                    _same(settings[key], wanted) for key, wanted in at.items()):
                values[name] = value
    return values


def header_of(folder):
    """The header or deck of a run folder, which holds its temperature and parameters."""
    for name in ("header.spice", "run.sp"):
        if (folder / name).is_file():
            return folder / name
    raise CrossingError(f"no header or deck in {folder}")


def run_folder(out, bench, settings):
    """The run folder of a bench whose header carries exactly these settings."""
    folders = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise CrossingError(f"no run folder under {out / 'spec' / bench}")
    seen = []
    for folder in folders:
        reached = run_conditions(header_of(folder).read_text())
        if all(name in reached and _same(reached[name], value) for name, value in settings.items()):
            return folder
        seen.append(", ".join(f"{name} {reached.get(name)}" for name in settings))
    wanted = ", ".join(f"{name} {value:g}" for name, value in settings.items())
    raise CrossingError(f"no run got the crossing's settings ({wanted}); the runs had " + "; ".join(seen))


def evaluate(entry, rows, output, out):
    """Fill entry['rows'] from a finished run: every row judged, a row without a figure failed."""
    reasons = {}
    for line in output.splitlines():
        if match := NOT_MEASURED.match(line.strip()):
            reasons[match.group(1)] = match.group(2)
    values = read_values(out / "spec" / "values.csv", entry["corner"], entry["at"])
    problem = entry["error"]
    if not problem:
        try:
            folder = run_folder(out, entry["bench"], entry["settings"])
            log = folder / "command.log" if (folder / "command.log").is_file() else folder / "run.log"
            printed = spicerun.figures(log.read_text()) if log.is_file() else {}
            entry["extra"] = {name: printed[name] for name in EXTRA.get(entry["bench"], ()) if name in printed}
        except CrossingError as exc:
            problem = entry["error"] = str(exc)
    entry["rows"] = []
    for row in rows:
        value = None if problem else values.get(row["name"])
        note = problem or reasons.get(row["name"], "" if value is not None else "no figure in values.csv")
        entry["rows"].append({
            "name": row["name"], "figure": row["figure"], "value": value, "unit": row.get("unit", ""),
            "limit": limit_text(row), "stretch": bool(row.get("stretch")),
            "verdict": judge(row, value), "note": "" if value is not None else note,
        })


def commit_of(root):
    """Short commit of the tree, with '+changes' when blocks, benches or the configuration differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "blocks", "benches", "signoff", "model"],
                                 cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise CrossingError(f"git could not name the commit: {exc}") from exc
    return head + ("+changes" if changed else "")


def command_for(crossing, bench):
    corner, at, _ = CROSSINGS[crossing]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for name, value in at.items():
        command += ["--at", f"{name}={value:g}"]
    return command + ["--out", str(OUT / crossing / bench)]


def run_one(crossing, bench, rows, corners, lock):
    corner, at, _ = CROSSINGS[crossing]
    commit = commit_of(ROOT)
    command = command_for(crossing, bench)
    out = ROOT / OUT / crossing / bench
    out.parent.mkdir(parents=True, exist_ok=True)
    log = out.parent / f"{bench}.log"
    with lock:
        print(f"start {crossing} {bench}", flush=True)
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    # a file changed while the run went on makes it a run of no commit
    if commit_of(ROOT) != commit and not commit.endswith("+changes"):
        commit += "+changes"
    output = log.read_text()
    entry = {
        "crossing": crossing, "bench": bench, "corner": corner, "at": at,
        "settings": settings(corners[corner], at), "commit": commit, "command": " ".join(command),
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "error": "", "extra": {},
    }
    if "SIGNOFF ERROR" in output:
        entry["error"] = next(line for line in output.splitlines() if "SIGNOFF ERROR" in line).strip()
    evaluate(entry, rows, output, out)
    failed = sum(row["verdict"] != "pass" for row in entry["rows"])
    with lock:
        print(f"done {crossing} {bench}: {len(entry['rows']) - failed} met, {failed} failed, "
              f"{entry['cpu_s']:.0f} CPU s" + (f" ({entry['error']})" if entry["error"] else ""), flush=True)
    return entry


def load_results(path):
    if not path.is_file():
        return {}
    try:
        stored = json.loads(path.read_text())
    except json.JSONDecodeError as exc:
        raise CrossingError(f"garbled {path}: {exc}") from exc
    return {(entry["crossing"], entry["bench"]): entry for entry in stored}


def _value_text(value):
    return "none" if value is None else f"{value:.4g}"


def _short(note):
    """A run's failure without signoff's repeated pointers, with paths from the project's root."""
    note = note.replace(f"{ROOT}/", "").split("; see ")[0]
    return re.sub(r"^\d+ of \d+ runs gave no value: at [^,]*, ", "", note)


def _list_table(title, header, lines, indent=""):
    text = [f"{indent}.. list-table:: {title}", f"{indent}   :header-rows: 1", ""]
    for cells in [header] + lines:
        for index, cell in enumerate(cells):
            text.append(f"{indent}   {'* -' if index == 0 else '  -'} {cell}")
    return "\n".join(text) + "\n"


def describe(corners, crossing):
    corner, at, _ = CROSSINGS[crossing]
    values = settings(corners[corner], at)
    process = corners[corner]["process"]
    return (f"{process}, {values['vdd']:g} V, {values['temp']:g} °C, "
            f"R x{values['res_scale']:g}, C x{values['cap_scale']:g}")


def render(results, corners):
    """doc/crossings.rst from the stored runs; a crossing or bench without a run is listed as not run."""
    lines = [
        "Crossings",
        "---------",
        "",
        "This page is generated by ``benches/crossings.py`` (``make crossings``) from the runs that",
        "it names, and is not edited by hand. Each block's shortest bench runs once at four settings",
        "that the corners of ``signoff/tavlok.limits.toml`` do not cover, and every figure is judged",
        "against its row in ``signoff/tavlok.toml`` and ``signoff/tavlok.limits.toml``. Rows that the",
        "configuration holds at tt alone are not judged here, and a row kept for one crossing is judged",
        "at that crossing only. A row whose run gave no figure fails. The CPU time of a run counts every",
        "simulation that ``signoff sim`` made for the bench, a kept row's own point included.",
        "",
    ]
    lines.append(_list_table("Crossings", ["Crossing", "Settings", "Command options"], [
        [f"{name} ({CROSSINGS[name][2]})", describe(corners, name),
         "``--corner " + CROSSINGS[name][0] + "".join(f" --at {key}={value:g}" for key, value in CROSSINGS[name][1].items()) + "``"]
        for name in CROSSINGS]))

    failures, missing = [], []
    for crossing in CROSSINGS:
        for bench in BENCHES:
            entry = results.get((crossing, bench))
            if entry is None:
                missing.append(f"{crossing} {bench}")
                continue
            unmeasured = {}
            for row in entry["rows"]:
                if row["verdict"] == "pass":
                    continue
                if row["value"] is None:
                    unmeasured.setdefault(_short(row["note"]), []).append(row["name"])
                    continue
                unit = f" {row['unit']}" if row["unit"] else ""
                failures.append(f"- {crossing}, {bench}, {row['name']}: {_value_text(row['value'])}{unit} "
                                f"against {row['limit']} (commit {entry['commit']})")
            for note, names in unmeasured.items():
                failures.append(f"- {crossing}, {bench}: no figure for {', '.join(names)}, because {note} "
                                f"(commit {entry['commit']})")
    lines += ["", "Failures", "--------", ""]
    if failures:
        lines += failures
    else:
        lines.append("No judged row failed.")
    if missing:
        lines += ["", "Not run: " + ", ".join(missing) + "."]
    lines.append("")

    for crossing in CROSSINGS:
        title = f"{crossing}: {describe(corners, crossing)}"
        lines += [title, "-" * len(title), ""]
        table, runs = [], []
        for bench in BENCHES:
            entry = results.get((crossing, bench))
            if entry is None:
                continue
            for row in entry["rows"]:
                value = _value_text(row["value"]) + (f" {row['unit']}" if row["value"] is not None and row["unit"] else "")
                verdict = row["verdict"] + (" (stretch)" if row["stretch"] else "")
                table.append([bench, row["name"], f"``{row['figure']}``", row["limit"], value, verdict])
            runs.append([bench, entry["commit"], f"{entry['cpu_s']:.0f}", f"``{entry['command']}``"])
        if table:
            lines.append(_list_table(f"Rows at {crossing}", ["Bench", "Row", "Figure", "Limit", "Value", "Result"], table))
            lines.append(_list_table(f"Runs at {crossing}", ["Bench", "Commit", "CPU s", "Command"], runs))
        else:
            lines += ["Not run.", ""]

    extra = [[crossing, bench, name, f"{value:.4g}", results[(crossing, bench)]["commit"]]
             for crossing in CROSSINGS for bench in BENCHES if (crossing, bench) in results
             for name, value in results[(crossing, bench)].get("extra", {}).items()]
    if extra:
        lines += ["Passives at the crossings", "-------------------------", "",
                  "The filter bench measures R1 with 10 uA into out and the preset switch open, which shows",
                  "that a crossing's res_scale reaches the cells (3 kOhm at res_scale 1).", ""]
        lines.append(_list_table("Filter R1", ["Crossing", "Bench", "Figure", "Value (kOhm)", "Commit"], extra))
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="run only these crossings")
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="run only these benches")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--doc-only", action="store_true", help="write the page from the stored runs")
    args = parser.parse_args(argv)

    os.chdir(ROOT)
    corners, rows = load_config(CONFIG)
    results = load_results(RESULTS)
    if not args.doc_only:
        jobs = [(crossing, bench) for crossing in args.crossing or CROSSINGS for bench in args.bench or BENCHES]
        lock = threading.Lock()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_one, crossing, bench,
                                   rows_for(rows, bench, CROSSINGS[crossing][0], CROSSINGS[crossing][1]),
                                   corners, lock)
                       for crossing, bench in jobs]
            for future in futures:
                entry = future.result()
                results[(entry["crossing"], entry["bench"])] = entry
                RESULTS.parent.mkdir(parents=True, exist_ok=True)
                RESULTS.write_text(json.dumps(list(results.values()), indent=1))
    DOC.write_text(render(results, corners))

    judged = [row for entry in results.values() for row in entry["rows"] if not row["stretch"]]
    failed = [row for row in judged if row["verdict"] != "pass"]
    empty = [key for key, entry in results.items() if not entry["rows"]]
    if empty:
        spicerun.fail(f"crossings: no row judged for {', '.join(' '.join(key) for key in empty)}")
    if failed:
        spicerun.fail(f"crossings: {len(failed)} of {len(judged)} rows failed, listed in {DOC}")
    print(f"crossings: {len(judged)} rows met")


if __name__ == "__main__":
    try:
        main()
    except CrossingError as exc:
        spicerun.fail(f"crossings: {exc}")
