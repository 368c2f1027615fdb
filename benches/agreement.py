"""Phase-step response of the loop models against the transistor settling run, cycle by cycle."""
from pathlib import Path

import numpy as np

import measure
import spicerun
from spicerun import BenchError

SETTLE_HEADER = "ref_edge_s,phase_error_s"
MIN_CYCLES = 20
FIRST_EDGE_TOLERANCE = 0.1


def read_settle_phase(path, period):
    """Reference edges and phase errors of the settling run, as loop.transistor_runs writes them."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing settling table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != SETTLE_HEADER:
        raise BenchError(f"garbled settling table {path}: header is not {SETTLE_HEADER}")
    try:
        data = np.array([[float(value) for value in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise BenchError(f"garbled settling table {path}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < MIN_CYCLES:
        raise BenchError(f"garbled settling table {path}: two columns and {MIN_CYCLES} rows or more expected")
    if not np.isfinite(data).all():
        raise BenchError(f"garbled settling table {path}: a value that is not finite")
    spacing = np.diff(data[:, 0]) / period
    if np.any(np.abs(spacing - 1) > 0.01):
        raise BenchError(f"garbled settling table {path}: reference edges are not one period apart")
    return data[:, 0], data[:, 1]


def step_errors(time, ref, fb, level, after):
    """Feedback-minus-reference error at each reference edge after `after`, from the two waveforms.

    An edge too close to the end of the run to have its feedback edge is left out."""
    ref_edges = measure.crossings(time, ref, level)
    fb_edges = measure.crossings(time, fb, level)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise BenchError("the step run has fewer than two reference or feedback edges")
    period = float(np.median(np.diff(ref_edges)))
    ref_edges = ref_edges[(ref_edges > after) & (ref_edges < time[-1] - period / 2)]
    if ref_edges.size == 0:
        raise BenchError("no reference edge after the step")
    return measure.edge_offsets(ref_edges, fb_edges)


def model_errors(path, level, after):
    """step_errors of a wrdata table of v(ref_seen), v(fb_seen) and v(out) from model/loop.sp."""
    time, (ref, fb, _) = spicerun.read_table(path, 3)
    return step_errors(time, ref, fb, level, after)


def check_first_edge(errors, step, name):
    """The first compared edge must carry the step, or the runs are not lined up."""
    if abs(errors[0] / step - 1) > FIRST_EDGE_TOLERANCE:
        raise BenchError(f"{name}: the first compared edge reads {errors[0] * 1e12:.1f} ps against a step of"
                         f" {step * 1e12:.1f} ps")


def phase_gap(reference, candidate, step):
    """Largest |candidate - reference| over the reference's cycles, as a share of the step, and its cycle."""
    reference = np.asarray(reference, dtype=float)
    candidate = np.asarray(candidate, dtype=float)
    if reference.ndim != 1 or candidate.ndim != 1 or reference.size == 0:
        raise BenchError("phase errors must be non-empty 1-D arrays")
    if candidate.size < reference.size:
        raise BenchError(f"{candidate.size} cycles to compare with {reference.size}")
    if not (np.isfinite(reference).all() and np.isfinite(candidate).all()):
        raise BenchError("a phase error that is not finite")
    if not (np.isfinite(step) and step != 0):
        raise BenchError("the step must be a non-zero number")
    gaps = np.abs(candidate[:reference.size] - reference) / abs(step)
    worst = int(np.argmax(gaps))
    return float(gaps[worst]), worst
