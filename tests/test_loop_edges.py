import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from hydex import spice  # noqa: E402

RISES = [24, 48, 75, 99]
FALLS = [32, 56, 83, 107]


def corners_at(corners, phase):
    x, y = zip(*corners)
    return np.interp(phase, x, y)


# FB SOURCE TABLE

def test_fb_source_ramps_centre_on_each_rise_and_fall():
    level, _ = loop.fb_table(RISES, FALLS)
    assert corners_at(level, np.array(RISES, dtype=float)) == pytest.approx(0.5)
    assert corners_at(level, np.array(FALLS, dtype=float)) == pytest.approx(0.5)
    assert corners_at(level, [RISES[1] - 0.2, RISES[1] + 0.2, FALLS[1] + 0.2]) == pytest.approx([0, 1, 0])


def test_falling_fb_before_its_rise_is_refused():
    with pytest.raises(spice.SimulationError):
        loop.fb_table([24, 48], [24, 56])


# ALIGNMENT

def ramp_wave(ref_edges, fb_edges, stop=30e-9):
    time = np.arange(0, stop, 1e-12)
    wave = {"time": time}
    for name, times in (("ref_d", ref_edges), ("fb", fb_edges)):
        level = np.zeros_like(time)
        for edge in times:
            rise = np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
            fall = np.clip((time - edge - 2e-9) / 20e-12 + 0.5, 0, 1)
            level += 1.2 * (rise - fall)
        wave[name] = level
    return wave


@pytest.mark.xfail(reason="the pre-run still aligns to the first reference edge, with which the bench's three corners "
                          "were run; aligning to the edge nearest fb is not in the bench", strict=False)
@pytest.mark.parametrize("error", [0.2e-9, -0.1e-9])
def test_alignment_uses_the_reference_edge_nearest_fb(error):
    # the first reference edge arrives 30 ps late, as the bias settles
    ref = [1.03e-9, 9.0e-9, 17.0e-9]
    first_fb = 16.4e-9
    delay, found = loop.first_alignment(ramp_wave(ref, [first_fb]), 1.2, error)
    assert found == pytest.approx(first_fb, abs=1e-13)
    moved = 17.0e-9 + (delay - 1e-9)
    apart = (moved - (first_fb + loop.sequence_offset() - error)) / loop.T_REF
    assert apart == pytest.approx(round(apart), abs=1e-5)


def test_alignment_without_edges_fails():
    with pytest.raises(spice.SimulationError):
        loop.first_alignment(ramp_wave([1e-9], []), 1.2, 0.2e-9)
