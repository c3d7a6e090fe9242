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


# SETTLING RUN PHASE

def write_settling(path, time, slip):
    columns = [np.full_like(time, 0.6), np.full_like(time, 0.6), np.full_like(time, 0.55), slip]
    path.write_text("".join(" ".join(f"{t:.9e} {value[i]:.9e}" for value in columns) + "\n"
                            for i, t in enumerate(time)))


def test_settling_phase_is_the_nominal_clock_plus_the_slip(tmp_path):
    time = np.array([0.0, 4e-9, loop.T_DIV_RELEASE, 10e-9, 1e-6])
    slip = np.array([0.0, 0.0, 0.0, -0.25, 3.5])
    write_settling(tmp_path / "settle.data", time, slip)
    wave = loop.read_settling(tmp_path / "settle.data")
    expected = slip + loop.F_VCO * np.array([0, 0, 0, 10e-9 - loop.T_DIV_RELEASE, 1e-6 - loop.T_DIV_RELEASE])
    assert wave["phase"] == pytest.approx(expected, rel=1e-9, abs=1e-6)
    assert wave["phase"][-1] == pytest.approx(3.5 + 3092.25, abs=0.01)


def test_settling_run_without_its_slip_column_is_refused(tmp_path):
    (tmp_path / "settle.data").write_text("0 0.6 0 0.6 0 0.5\n1e-9 0.6 1e-9 0.6 1e-9 0.5\n")
    with pytest.raises(loop.edges.WaveformError):
        loop.read_settling(tmp_path / "settle.data")


def test_settling_deck_counts_the_divider_on_the_slip_and_the_clock(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    oscillator = loop.Oscillator(levels=(0.3, 0.9), frequencies=(3.0e9, 3.2e9), vctrl_lock=0.6, kvco=3.3e8,
                                 vctrl_load=1e-12)
    deck = loop.settling_deck(oscillator, loop.fb_table(RISES, FALLS), 0.6, 1e-9, 20e-9, 1e-6, "x.data")
    assert "v(phase)" not in deck and "div_rst" not in deck
    assert "option klu" not in deck
    assert f"pwl(v(slip)+{loop.F_VCO:.10e}*max(time-8.0000e-09,0)," in deck
    assert f"-{loop.F_VCO:.10e})" in deck
