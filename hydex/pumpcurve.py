"""Charge that the PFD and pump move in one reference cycle against the phase of fb."""
import numpy as np

from hydex.edges import WaveformError, crossings

WARMUP_CYCLES = 2
EDGE_S = 50e-12


def schedule(points, hold, warmup=WARMUP_CYCLES):
    """fb lateness of each reference cycle: WARMUP cycles at zero, then each point held."""
    lateness = [0.0] * warmup
    for point in points:
        lateness += [point] * hold
    return lateness


def edge_sources(points, hold, first, period, level="{vdd}", warmup=WARMUP_CYCLES):
    """PWL texts of ref and fb, and the stop time, for the schedule of points."""
    ref_pwl, fb_pwl = ["0 0"], ["0 0"]
    lateness = schedule(points, hold, warmup)
    for index, late in enumerate(lateness):
        for pwl, edge in ((ref_pwl, first + index * period), (fb_pwl, first + index * period + late)):
            pwl += [f"{edge:.6e} 0", f"{edge + EDGE_S:.6e} {level}",
                    f"{edge + period / 2:.6e} {level}", f"{edge + period / 2 + EDGE_S:.6e} 0"]
    return " ".join(ref_pwl), " ".join(fb_pwl), first + len(lateness) * period


def cycle_charges(time, ref, current, vdd, points, hold, period, lead=2e-9, warmup=WARMUP_CYCLES):
    """Charge into vcp over the last cycle of each point, from lead before its reference edge."""
    ref_edges = crossings(time, ref, vdd / 2)
    cycles = len(schedule(points, hold, warmup))
    if ref_edges.size < cycles:
        raise WaveformError(f"{ref_edges.size} reference edges, {cycles} expected")
    so_far = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    charges = []
    for index in range(len(points)):
        start = ref_edges[warmup + index * hold + hold - 1] - lead
        charges.append(float(np.interp(start + period, time, so_far) - np.interp(start, time, so_far)))
    return np.array(charges)
