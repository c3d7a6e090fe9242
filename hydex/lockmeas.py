"""Lock figures of the closed loop from edge times."""

import dataclasses

import numpy as np

from hydex.edges import WaveformError, crossings, read_wrdata
from hydex.lockpoint import RATIO

COUNT_CYCLES = 64
WINDOW_CYCLES = 32
WRDATA_COLUMNS = ("ref_d", "fb", "tp", "tn")


class LockMeasurementError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class LockFigures:
    count_error: float
    phase_error_ps: float
    phase_drift_ps: float
    vco_cycles: int
    window_means_ps: tuple  # signed mean of t_fb - t_ref, earlier window first


def _edges(name, times):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise LockMeasurementError(f"{name} edges must be a one-dimensional array")
    if times.size == 0:
        raise LockMeasurementError(f"no {name} edges")
    if not np.all(np.isfinite(times)):
        raise LockMeasurementError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(times) <= 0):
        raise LockMeasurementError(f"{name} edge times do not rise")
    return times


def _paired_offsets(ref, fb, period):
    """t_fb - t_ref for each of REF, from the one fb edge within half a period of it."""
    span = fb[(fb > ref[0] - period / 2) & (fb < ref[-1] + period / 2)]
    if span.size != ref.size:
        raise LockMeasurementError(
            f"{span.size} fb edges lie within half a period of {ref.size} reference edges")
    offsets = span - ref
    worst = np.max(np.abs(offsets))
    if worst >= period / 2:
        raise LockMeasurementError(
            f"an fb edge sits {worst * 1e12:.1f} ps from its reference edge, half a period or more")
    return offsets


def lock_figures(ref, fb, vco, ratio=RATIO):
    """Count error, phase error and drift over the last 64 reference cycles.

    REF holds the reference rising edges at the PFD, FB the feedback rising edges and VCO the
    oscillator's differential rising crossings, all in seconds.
    """
    ref = _edges("reference", ref)
    fb = _edges("fb", fb)
    vco = _edges("VCO", vco)
    if ref.size < COUNT_CYCLES + 1:
        raise LockMeasurementError(f"{ref.size} reference edges, {COUNT_CYCLES + 1} needed")

    # COUNT
    bounds = ref[-(COUNT_CYCLES + 1):]
    start, end = bounds[0], bounds[-1]
    if vco[0] >= start or vco[-1] < end:
        raise LockMeasurementError("the VCO edges do not span the last 64 reference cycles")
    vco_cycles = int(np.searchsorted(vco, end, "left") - np.searchsorted(vco, start, "left"))
    count_error = abs(vco_cycles - COUNT_CYCLES * ratio)

    # PHASE
    # Each cycle is represented by its opening reference edge, so the last edge only closes the span.
    opening = bounds[:-1]
    period = float(np.median(np.diff(bounds)))
    offsets = _paired_offsets(opening, fb, period)
    means = offsets.reshape(COUNT_CYCLES // WINDOW_CYCLES, WINDOW_CYCLES).mean(axis=1) * 1e12
    return LockFigures(
        count_error=float(count_error),
        phase_error_ps=float(np.max(np.abs(means))),
        phase_drift_ps=float(abs(means[1] - means[0])),
        vco_cycles=vco_cycles,
        window_means_ps=(float(means[0]), float(means[1])),
    )


def lock_figures_from_wrdata(path, vdd, ratio=RATIO):
    """Lock figures from a wrdata file of v(ref_d), v(fb), v(tp) and v(tn), in that order."""
    try:
        wave = read_wrdata(path, WRDATA_COLUMNS)
    except WaveformError as bad:
        raise LockMeasurementError(str(bad)) from None
    time = wave["time"]
    ref = crossings(time, wave["ref_d"], vdd / 2)
    fb = crossings(time, wave["fb"], vdd / 2)
    vco = crossings(time, wave["tp"] - wave["tn"], 0.0)
    return lock_figures(ref, fb, vco, ratio)


def cycle_offsets(ref, fb):
    """t_fb - t_ref for every reference edge, from the one fb edge within half a period of it."""
    ref = _edges("reference", ref)
    fb = _edges("fb", fb)
    if ref.size < 2:
        raise LockMeasurementError(f"{ref.size} reference edges, 2 needed")
    return _paired_offsets(ref, fb, float(np.median(np.diff(ref))))


def step_error(measured, predicted, step):
    """Largest difference of two responses to a step, as a share of the step."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape or measured.size == 0:
        raise LockMeasurementError("the responses must be one-dimensional, of equal length and not empty")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(predicted))):
        raise LockMeasurementError("a response holds a non-finite value")
    if not np.isfinite(step) or step == 0:
        raise LockMeasurementError(f"step of {step}")
    return float(np.max(np.abs(measured - predicted)) / abs(step))


def step_agreement(measured, shape, positions, period=WINDOW_CYCLES, windows=3):
    """Largest difference of a measured phase-step response from the model's, as a share of the step.

    MEASURED is the loop's phase error at each reference edge and SHAPE the model's response to a
    unit step at the same times, 1 at the first. POSITIONS gives each cycle's place in the
    modulator's pattern, which repeats every PERIOD cycles. The modulator leaves a settled error that
    repeats with the pattern and that the linear model does not hold, so it is taken at each place
    from the last WINDOWS patterns, less the model's own tail there. The step is the first cycle's
    error less the settled error at its place.

    Returns the share, the step and the settled error at each place.
    """
    measured = np.asarray(measured, dtype=float)
    shape = np.asarray(shape, dtype=float)
    positions = np.asarray(positions)
    if measured.ndim != 1 or measured.shape != shape.shape or measured.shape != positions.shape:
        raise LockMeasurementError("the responses and positions must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(shape))):
        raise LockMeasurementError("a response holds a non-finite value")
    if positions.dtype.kind not in "iu" or np.any(positions < 0) or np.any(positions >= period):
        raise LockMeasurementError(f"pattern positions must be whole numbers from 0 to {period - 1}")
    if np.any(np.diff(positions) % period != 1):
        raise LockMeasurementError("the pattern positions skip or repeat a cycle")
    tail = windows * period
    if measured.size < tail + period:
        raise LockMeasurementError(f"{measured.size} cycles, {tail + period} needed")

    # SETTLED ERROR AT EACH PLACE
    ends = slice(measured.size - tail, None)
    order = positions[ends]
    level = np.bincount(order, measured[ends], period) / windows
    residue = np.bincount(order, shape[ends], period) / windows

    # STEP FROM THE FIRST CYCLE
    first = positions[0]
    if residue[first] > 0.5:
        raise LockMeasurementError(f"the model keeps {residue[first]:.0%} of the step in the last patterns")
    step = (measured[0] - level[first]) / (1 - residue[first])
    if not np.isfinite(step) or abs(step) < 1e-15:
        raise LockMeasurementError(f"step of {step} s")
    settled = level - step * residue
    share = float(np.max(np.abs(measured - step * shape - settled[positions])) / abs(step))
    return share, float(step), settled
