import numpy as np
import pytest

from hydex import pumpcurve
from hydex.edges import WaveformError

PERIOD = 8e-9
POINTS = (-0.3e-9, 0.0, 0.2e-9)
HOLD = 2
ICP = 80e-6
FIRST = 2e-9


def waveform(points=POINTS, hold=HOLD, gain=ICP, offset=0.0):
    """ref as a square wave, and a pump current of gain times each cycle's lateness after each ref edge."""
    lateness = pumpcurve.schedule(points, hold)
    time = np.arange(0.0, FIRST + len(lateness) * PERIOD, 5e-12)
    phase = (time - FIRST) % PERIOD
    ref = np.where((time >= FIRST) & (phase < PERIOD / 2), 1.2, 0.0)
    current = np.zeros_like(time)
    for index, late in enumerate(lateness):
        start = FIRST + index * PERIOD + 0.1e-9
        inside = (time >= start) & (time < start + 1e-9)
        current[inside] = (gain * late + offset) / 1e-9
    return time, ref, current


def test_schedule_warms_up_then_holds_each_point():
    assert pumpcurve.schedule((1.0, 2.0), 3) == [0.0, 0.0, 1.0, 1.0, 1.0, 2.0, 2.0, 2.0]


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
