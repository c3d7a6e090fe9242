import numpy as np
import pytest

from hydex import pumpcurve
from hydex.edges import WaveformError

PERIOD = 8e-9
POINTS = (-0.3e-9, 0.0, 0.2e-9)
HOLD = 2
ICP = 80e-6
FIRST = 2e-9


def waveform(points=POINTS, hold=HOLD, gain=ICP, offset=0.0, warmup=pumpcurve.WARMUP_CYCLES, step=5e-12):
    """ref as a square wave, and a pump current of gain times each cycle's lateness after each ref edge.

    Every edge falls on a sample, so each 1 ns pulse integrates exactly.
    """
    lateness = pumpcurve.schedule(points, hold, warmup)
    samples = round((FIRST + len(lateness) * PERIOD) / step)
    time = np.arange(samples) * step
    index = np.arange(samples)
    first, period = round(FIRST / step), round(PERIOD / step)
    ref = np.where((index >= first) & ((index - first) % period < period // 2), 1.2, 0.0)
    current = np.zeros_like(time)
    for cycle, late in enumerate(lateness):
        start = first + cycle * period + round(0.1e-9 / step)
        current[start:start + round(1e-9 / step)] = (gain * late + offset) / 1e-9
    return time, ref, current


def test_schedule_warms_up_then_holds_each_point():
    assert pumpcurve.schedule((1.0, 2.0), 3) == [0.0, 0.0, 1.0, 1.0, 1.0, 2.0, 2.0, 2.0]


def test_schedule_without_warm_up_starts_on_the_first_point():
    assert pumpcurve.schedule((1.0, 2.0), 2, warmup=0) == [1.0, 1.0, 2.0, 2.0]


@pytest.mark.parametrize("warmup", [0, 1])
def test_charges_without_the_usual_warm_up(warmup):
    time, ref, current = waveform(warmup=warmup)
    charges = pumpcurve.cycle_charges(time, ref, current, 1.2, POINTS, HOLD, PERIOD, warmup=warmup)
    assert charges == pytest.approx(ICP * np.array(POINTS), abs=2e-17)
    _, _, stop = pumpcurve.edge_sources(POINTS, HOLD, FIRST, PERIOD, level="1.2", warmup=warmup)
    assert stop == pytest.approx(FIRST + (warmup + len(POINTS) * HOLD) * PERIOD)
    with pytest.raises(WaveformError):
        pumpcurve.cycle_charges(time, ref, current, 1.2, POINTS, HOLD, PERIOD, warmup=warmup + 1)


def test_sources_place_fb_late_by_each_point():
    ref, fb, stop = pumpcurve.edge_sources((0.1e-9,), 1, FIRST, PERIOD, level="1.2")
    assert stop == pytest.approx(FIRST + 3 * PERIOD)
    # each cycle adds four corners of two words; the third cycle holds the point
    ref_edge, fb_edge = float(ref.split()[2 + 2 * 8]), float(fb.split()[2 + 2 * 8])
    assert ref_edge == pytest.approx(FIRST + 2 * PERIOD)
    assert fb_edge - ref_edge == pytest.approx(0.1e-9)


def test_charges_follow_a_known_gain_and_offset():
    time, ref, current = waveform(offset=3e-15)
    charges = pumpcurve.cycle_charges(time, ref, current, 1.2, POINTS, HOLD, PERIOD)
    expected = ICP * np.array(POINTS) + 3e-15
    assert charges == pytest.approx(expected, abs=2e-17)


def test_charges_keep_the_order_of_the_points():
    points = (0.2e-9, -0.3e-9, 0.0)
    time, ref, current = waveform(points=points)
    charges = pumpcurve.cycle_charges(time, ref, current, 1.2, points, HOLD, PERIOD)
    assert charges[0] > charges[2] > charges[1]


def test_truncated_waveform_fails():
    time, ref, current = waveform()
    keep = time < FIRST + 4 * PERIOD
    with pytest.raises(WaveformError):
        pumpcurve.cycle_charges(time[keep], ref[keep], current[keep], 1.2, POINTS, HOLD, PERIOD)
