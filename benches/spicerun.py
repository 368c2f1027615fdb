"""Runs ngspice decks for the benches and reads back what they print."""
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# ngspice runs at once within one bench at one corner, each on one thread; the machine's slots below
# share the cores among the benches
WORKERS = os.cpu_count() or 1
RUNNING = threading.BoundedSemaphore(WORKERS)
# ngspice runs at once on the whole machine, across every bench and corner that signoff runs side by
# side: one a core. signoff keeps eight benches going, and with the long benches' own runs that made
# some twenty-five runs share eight cores, each slowed by the others' use of the caches. A run holds
# one of these lock files while it runs; the kernel frees it when the holder ends, however it ends.
CORES = os.cpu_count() or 1
SLOT_FOLDER = Path(tempfile.gettempdir()) / f"tavlok-ngspice-slots-{os.getuid()}"
SLOT_POLL = 0.05
# at ss, 0 C, a pairing that no corner covers, the operating point of the bias and pump in the
# pump's ripple deck and in the offset deck found none: its first iterations ran to NaN. 1 TOhm
# from each node to ground draws at most 0.7 pA a node, eight decades under the pump's current,
# and lets it converge
SHUNT = ".option rshunt=1e12"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FATAL = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b",
    r"\berror:",
    r"\berror on line\b",
    r"timestep too small",
    r"simulation interrupted",
    r"\baborted\b",
    r"no such vector",
    r"singular matrix",
    r"could not be simulated",
)]


class BenchError(RuntimeError):
    """A run that could not give its figures; cpu holds the ngspice seconds that it spent."""

    def __init__(self, message, cpu=0.0):
        super().__init__(message)
        self.cpu = cpu


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
                   if not environ.get(key)]
        if missing:
            raise BenchError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing file {path}")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.res_scale = float(environ.get("SIGNOFF_RES_SCALE", "1"))
            self.cap_scale = float(environ.get("SIGNOFF_CAP_SCALE", "1"))
            self.wire_cap = float(environ.get("SIGNOFF_WIRE_CAP", "0.15e-15"))
        except (KeyError, ValueError) as exc:
            raise BenchError(f"unreadable corner setting: {exc}") from exc
        self.seed = environ.get("SIGNOFF_SEED") or ""

    def preamble(self):
        return f".include {self.header}\n.include {self.netlist}\n"


def driver(name, source):
    """A four-fin inverter on the bench supply vdrive: the source impedance and edges of a clock buffer."""
    return (f"N{name}n {name} {source} 0 0 nmos_lvt nfin=4\n"
            f"N{name}p {name} {source} vdrive vdrive pmos_lvt nfin=4\n"
            f"C{name} {name} 0 0.3f\n")


def figures(text):
    """Every 'name = number' line, the last value of each name kept."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def fatal_lines(text):
    bad = []
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("warning"):
            continue
        if any(pattern.search(line) for pattern in FATAL):
            bad.append(line.strip())
    return bad


@contextlib.contextmanager
def core_slot(folder=None, cores=None):
    """Holds one of the machine's run slots, waiting for one to come free."""
    folder = Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    held = None
    while held is None:
        for index in range(cores or CORES):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            held = handle
            break
        else:
            time.sleep(SLOT_POLL)
    try:
        yield
    finally:
        fcntl.flock(held, fcntl.LOCK_UN)
        held.close()


def run(deck, folder, name, expect=(), osdi=(), timeout=1800):
    """Run one deck in batch mode and return (figures, output, cpu seconds).

    Fails on a non-zero exit, an error line, or an expected figure that is missing."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    lines = deck.splitlines()
    if osdi:
        loads = "".join(f"pre_osdi {Path(item).resolve()}\n" for item in osdi)
        lines.insert(1, ".control\n" + loads + ".endc")
    path.write_text("\n".join(lines) + "\n")
    stdout_path, stderr_path = folder / f"{name}.stdout", folder / f"{name}.stderr"
    killed = threading.Event()
    with RUNNING, core_slot(), open(stdout_path, "w") as stdout, open(stderr_path, "w") as stderr:
        try:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stdout, stderr=stderr)
        except FileNotFoundError as exc:
            raise BenchError("ngspice not found") from exc

        def kill():
            killed.set()
            process.kill()

        timer = threading.Timer(timeout, kill)
        timer.start()
        try:
            # the child's own usage, so that runs on other threads are not counted in this one
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text, errors = stdout_path.read_text(errors="replace"), stderr_path.read_text(errors="replace")
    stdout_path.unlink()
    stderr_path.unlink()
    output = text + "\n" + errors
    (folder / f"{name}.log").write_text(output)
    if killed.is_set():
        raise BenchError(f"{name}: ngspice ran past {timeout} s", cpu)
    if process.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {process.returncode} (see {folder / name}.log)", cpu)
    bad = fatal_lines(output)
    if bad:
        raise BenchError(f"{name}: {bad[0]}", cpu)
    found = figures(text)
    missing = [key for key in expect if key.lower() not in found]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)} (run aborted?)", cpu)
    return found, output, cpu


def stalled(folder, name):
    """Whether the last run of name in folder stopped on a collapsed time step."""
    log = Path(folder) / f"{name}.log"
    return log.is_file() and "timestep too small" in log.read_text(errors="replace").lower()


def run_finer(deck_at, step, folder, name, expect=()):
    """run() of the deck deck_at(step); a run that stalls on a collapsed time step is repeated once
    at a third of the step. The kit's models now and then fail to converge when a step spans a
    whole buffer edge. The cpu seconds returned are those of both runs."""
    try:
        return run(deck_at(step), folder, name, expect=expect)
    except BenchError as error:
        if not stalled(folder, name):
            raise
        spent = error.cpu
    found, output, cpu = run(deck_at(step / 3), folder, name, expect=expect)
    return found, output, spent + cpu


def together(*calls):
    """The results of calls (functions of no arguments), run together and returned in their order;
    the first exception raised, in that order, is raised here once all have ended. Calls may
    nest: run() lets WORKERS ngspice runs go at once, whichever call started them."""
    with ThreadPoolExecutor(max_workers=max(1, len(calls))) as pool:
        futures = [pool.submit(call) for call in calls]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def load_data(path, width, rows=2):
    """A wrdata file as an array of exactly `width` columns and at least `rows` rows."""
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing waveform {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"garbled waveform {path}: {exc}") from exc
    if data.shape[1] != width or data.shape[0] < rows:
        raise BenchError(f"garbled waveform {path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"{width} columns expected")
    return data


def read_table(path, columns):
    """Read a wrdata file: pairs of (x, y) columns, one per vector; returns x and the ys."""
    import numpy as np

    data = load_data(path, 2 * columns)
    # wrdata prints nine digits, so two steps less than a femtosecond apart at a digital edge
    # read as one time; keep the later
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise BenchError(f"garbled waveform {path}: its first column goes back")
    data = data[np.append(step > 0, True)]
    if data.shape[0] < 2:
        raise BenchError(f"garbled waveform {path}: fewer than two distinct points")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
