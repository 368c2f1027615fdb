#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import BenchError, fail  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = {
    "logic_tb": ("tavlok_ctrl_tb", ["benches/tavlok_ctrl_tb.sv", "benches/tavlok_loop_model.sv"], "failures"),
    "reset_tb": ("tavlok_ctrl_reset_tb", ["benches/tavlok_ctrl_reset_tb.sv"], "reset_unknowns"),
}
# figures that a testbench prints besides its summary count
EXTRA = {"logic_tb": ("calibration_cycles", "tap_error")}
CHECK = re.compile(r"^(PASS|FAIL) ([a-z][a-z0-9_]*)(?:: (.*))?$")
SUMMARY = re.compile(r"^([a-z_]+) = (\d+)$")


def parse_log(text, summary, extra=None):
    """Check results and the summary count of one testbench log.

    Returns (results, count), results mapping each check name to True when it passed. Lines of the
    figures named in extra, a dict of name to None, fill it; each must appear exactly once."""
    results = {}
    count = None
    extra = {} if extra is None else extra
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        check = CHECK.match(line)
        if check:
            name = check.group(2)
            if name in results:
                raise BenchError(f"line {number}: check {name} reported twice")
            results[name] = check.group(1) == "PASS"
            continue
        total = SUMMARY.match(line)
        if total and total.group(1) == summary:
            if count is not None:
                raise BenchError(f"line {number}: second {summary} line")
            count = int(total.group(2))
            continue
        if total and total.group(1) in extra:
            if extra[total.group(1)] is not None:
                raise BenchError(f"line {number}: second {total.group(1)} line")
            extra[total.group(1)] = int(total.group(2))
            continue
        raise BenchError(f"line {number} not understood: {line[:80]}")
    if count is None:
        raise BenchError(f"no {summary} line (testbench ended early?)")
    if not results:
        raise BenchError("no checks in the log")
    missing = [name for name, value in extra.items() if value is None]
    if missing:
        raise BenchError(f"no {missing[0]} line")
    failed = sum(1 for passed in results.values() if not passed)
    if (summary == "failures" and count != failed) or (summary != "failures" and (count > 0) != (failed > 0)):
        raise BenchError(f"{summary} = {count} disagrees with {failed} failed checks")
    return results, count


def simulate(name, folder):
    """Compile one testbench with its RTL and run it; returns its log."""
    top, sources, _ = BENCHES[name]
    image = folder / f"{name}.vvp"
    files = [str(path) for path in RTL] + [str(ROOT / source) for source in sources]
    missing = [path for path in files if not Path(path).is_file()]
    if missing or not RTL:
        raise BenchError(f"missing source {missing[0] if missing else 'rtl/*.sv'}")
    try:
        build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + files,
                               capture_output=True, text=True)
    except FileNotFoundError as exc:
        raise BenchError("iverilog not found") from exc
    (folder / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        first = (build.stderr or build.stdout).strip().splitlines()
        raise BenchError(f"compile failed: {first[0] if first else 'no message'}")
    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as exc:
        raise BenchError("vvp not found") from exc
    (folder / f"{name}.log").write_text(run.stdout)
    (folder / f"{name}.err").write_text(run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited {run.returncode} (see {folder / name}.err)")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    before = os.times()
    figures = {}
    checks = 0
    for name, (_, _, summary) in BENCHES.items():
        extra = {figure: None for figure in EXTRA.get(name, ())}
        try:
            results, count = parse_log(simulate(name, folder), summary, extra)
        except BenchError as exc:
            raise BenchError(f"{name}: {exc}") from exc
        figures[summary] = count
        figures.update(extra)
        checks += len(results)
        for check, passed in results.items():
            if not passed:
                print(f"failed check: {name}.{check}")
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"checks = {checks}")
    for summary, count in figures.items():
        print(f"{summary} = {count}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as exc:
        fail(f"logic: {exc}")
