import importlib.util

import numpy as np
import pytest

from hydex import spice
from hydex.edges import WaveformError

_spec = importlib.util.spec_from_file_location("startup_bench", spice.ROOT / "benches/startup.py")
startup = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(startup)

VDD = 1.2
TANK_HZ = 3.1e9
STEP = 1 / (3.2e9 * 50)
EN_AT = 0.5e-9
GROWTH = (10e-9, 20.2e-9)  # the swing ramps from zero to SWING over this span
SWING = 0.6
RELEASE_AT = 30e-9
FIRST_RISE_CYCLES = 31e-9 * TANK_HZ + 0.3
HIGH_SHARE = 0.4  # fb duty, away from half so that a swapped edge moves fb_ready


def ramp(time, at, low, high, edge=30e-12):
    """LOW before AT and HIGH after, through a linear edge centred on AT."""
    return low + (high - low) * np.clip((time - at) / edge + 0.5, 0.0, 1.0)


def synthetic(lengths, release_at=RELEASE_AT, first_rise=FIRST_RISE_CYCLES, step=5e-12):
    """Waves of a tank at TANK_HZ whose swing grows over GROWTH, and an fb whose periods after the
    release last LENGTHS tank periods, each high for HIGH_SHARE of it."""
    phases = first_rise + np.concatenate([[0.0], np.cumsum(lengths)])
    stop = (phases[-1] + 3) / TANK_HZ
    time = np.arange(0.0, stop, step)
    cycles = time * TANK_HZ
    swing = SWING * np.clip((time - GROWTH[0]) / (GROWTH[1] - GROWTH[0]), 0.0, 1.0)
    tank = 0.5 * swing * np.sin(2 * np.pi * cycles)
    fb = np.zeros_like(time)
    for start, length in zip(phases[:-1], lengths):
        fb = np.maximum(fb, ramp(cycles, start, 0, 1, 0.1) * ramp(cycles, start + HIGH_SHARE * length, 1, 0, 0.1))
    # the closing rise of the last period
    fb = np.maximum(fb, ramp(cycles, phases[-1], 0, 1, 0.1))
    return {
        "time": time,
        "tp": 0.45 + tank,
        "tn": 0.45 - tank,
        "fb": VDD * fb,
        "en": ramp(time, EN_AT, 0, VDD),
        "div_rst": ramp(time, release_at, VDD, 0),
    }, phases / TANK_HZ


def write(path, waves):
    columns = [column for name in startup.COLUMNS for column in (waves["time"], waves[name])]
    np.savetxt(path, np.column_stack(columns))
    return path


# A RUN WITH A KNOWN ANSWER

LENGTHS = [17.75, 16, 16, 16, 17, 16, 16, 16]


def test_figures_of_a_known_run():
    waves, rises = synthetic(LENGTHS)
    found, lengths = startup.figures(waves, VDD, STEP)
    assert lengths == pytest.approx(LENGTHS, abs=0.01)
    assert found["first_period"] == pytest.approx(17.75, abs=0.01)
    # the first period of 16 is the second, and fb_ready is its closing rise, not its fall
    assert found["fb_ready_ns"] == pytest.approx((rises[2] - EN_AT) * 1e9, abs=0.01)
    assert found["miscounts"] == 1
    assert found["periods_checked"] == 6
    assert found["release_ns"] == pytest.approx((RELEASE_AT - EN_AT) * 1e9, abs=0.01)
    assert found["swing_v"] == pytest.approx(SWING, rel=0.01)
    assert found["tank_ghz"] == pytest.approx(TANK_HZ / 1e9, rel=1e-4)
    assert found["steps_per_cycle"] == pytest.approx(3.2e9 * 50 / TANK_HZ, rel=1e-4)
    assert found["rises_in_reset"] == 0


def test_vco_start_is_where_the_swing_comes_within_five_percent():
    # The swing reaches 95% of its final value 19.69 ns in, so the 1 ns window from 19.5 ns is the
    # first inside, and the window before it peaks near 93%.
    waves, _ = synthetic(LENGTHS)
    found, _ = startup.figures(waves, VDD, STEP)
    assert found["vco_start_ns"] == pytest.approx(19.0, abs=0.01)


def test_the_same_run_from_a_file(tmp_path):
    waves, rises = synthetic(LENGTHS, step=10e-12)
    found, _ = startup.figures(startup.read_waves(write(tmp_path / "waves.dat", waves)), VDD, STEP)
    assert found["fb_ready_ns"] == pytest.approx((rises[2] - EN_AT) * 1e9, abs=0.02)
    assert found["miscounts"] == 1


def test_fb_edges_during_reset_are_counted_and_not_judged():
    waves, _ = synthetic([16] * 8)
    early = (waves["time"] > 25e-9) & (waves["time"] < 26e-9)
    waves["fb"] = np.where(early, VDD, waves["fb"])
    found, _ = startup.figures(waves, VDD, STEP)
    assert found["rises_in_reset"] == 1
    assert found["miscounts"] == 0


def test_a_release_before_the_tank_settles_fails():
    waves, _ = synthetic(LENGTHS, release_at=15e-9)
    with pytest.raises(WaveformError, match="before the swing"):
        startup.figures(waves, VDD, STEP)


def test_no_fb_after_the_release_fails():
    waves, _ = synthetic(LENGTHS)
    waves["fb"] = np.where(waves["time"] > RELEASE_AT, 0.0, waves["fb"])
    with pytest.raises(WaveformError):
        startup.figures(waves, VDD, STEP)


def test_a_tank_that_dies_fails():
    waves, _ = synthetic(LENGTHS)
    fade = np.clip(1 - (waves["time"] - 25e-9) / 5e-9, 0.0, 1.0)
    waves["tp"] = 0.45 + (waves["tp"] - 0.45) * fade
    waves["tn"] = 0.45 + (waves["tn"] - 0.45) * fade
    with pytest.raises(WaveformError):
        startup.figures(waves, VDD, STEP)


# WAVE FILE

def test_a_missing_wave_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        startup.read_waves(tmp_path / "waves.dat")


def test_a_garbled_wave_file_fails(tmp_path):
    waves, _ = synthetic(LENGTHS, step=20e-12)
    path = write(tmp_path / "waves.dat", waves)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        startup.read_waves(path)


def test_a_wave_file_missing_a_column_fails(tmp_path):
    waves, _ = synthetic(LENGTHS, step=20e-12)
    path = tmp_path / "waves.dat"
    np.savetxt(path, np.column_stack([waves["time"], waves["tp"], waves["time"], waves["tn"]]))
    with pytest.raises(WaveformError):
        startup.read_waves(path)


# PERIODS

def test_period_lengths_count_rising_crossings_only():
    # Crossings of both directions would read every period as 32.
    edges = np.arange(0, 200) / TANK_HZ
    rises = (np.array([10, 26, 42]) + 0.3) / TANK_HZ
    assert startup.period_lengths(edges, rises) == pytest.approx([16, 16], abs=1e-9)


def test_period_lengths_refuse_edges_outside_the_tank():
    edges = np.arange(0, 40) / TANK_HZ
    with pytest.raises(WaveformError):
        startup.period_lengths(edges, np.array([10.3, 26.3, 42.3]) / TANK_HZ)
    with pytest.raises(WaveformError):
        startup.period_lengths(edges, np.array([26.3, 10.3]) / TANK_HZ)


def test_judge_takes_the_first_period_of_sixteen():
    assert startup.judge([17.75, 15.9, 16, 16, 16, 16, 16, 16]) == (1, 0, 6)
    assert startup.judge([16, 16, 16, 16, 16, 17, 16]) == (0, 1, 6)


def test_judge_refuses_a_period_a_quarter_off_a_whole_count():
    assert startup.judge([16, 16.3, 16, 16, 16, 16, 16]) == (0, 1, 6)
    assert startup.judge([16, 15.7, 16, 16, 16, 16, 16]) == (0, 1, 6)
    assert startup.judge([16, 16.2, 15.8, 16, 16, 16, 16]) == (0, 0, 6)


def test_judge_needs_six_periods_after_ready():
    with pytest.raises(WaveformError, match="6 needed"):
        startup.judge([16] * 6)
    with pytest.raises(WaveformError, match="no fb period"):
        startup.judge([8] * 10)
    with pytest.raises(WaveformError, match="no fb period"):
        startup.judge([32] * 10)


# SWING

def test_steady_holds_both_orders():
    rising = [0.600, 0.603, 0.606, 0.609]
    assert startup.steady(rising, 4, spread=0.015)
    assert startup.steady(rising[::-1], 4, spread=0.015)
    growing = [0.58, 0.59, 0.60, 0.61]
    assert not startup.steady(growing, 4, spread=0.015)
    assert not startup.steady(growing[::-1], 4, spread=0.015)
    assert not startup.steady([0.05] * 4, 4)
    assert not startup.steady(rising[:3], 4)


def test_settled_from_uses_the_last_windows():
    starts = np.arange(10.0)
    assert startup.settled_from(starts, [0, 0.1, 0.3, 0.5, 0.575, 0.59, 0.6, 0.6, 0.6, 0.6]) == (4.0, 0.6)
    # an overshoot that falls back counts until it is inside
    assert startup.settled_from(starts, [0, 0.3, 0.7, 0.66, 0.62, 0.6, 0.6, 0.6, 0.6, 0.6])[0] == 4.0
    with pytest.raises(WaveformError):
        startup.settled_from(starts, [0.5, 0.3, 0.1, 0.05, 0.02, 0.01, 0.01, 0.01, 0.01, 0.01])
    with pytest.raises(WaveformError):
        startup.settled_from(starts[:2], [0.6, 0.6])


def test_swings_are_half_the_differential_peak_to_peak():
    time = np.arange(0, 4e-9, 5e-12)
    difference = 0.5 * np.sin(2 * np.pi * TANK_HZ * time)
    starts, values = startup.swings(time, difference, 0.0, 4e-9)
    assert starts == pytest.approx([0, 1e-9, 2e-9, 3e-9][:len(starts)])
    assert values == pytest.approx([0.5] * len(values), rel=1e-3)
    with pytest.raises(WaveformError):
        startup.swings(time, difference, 3.5e-9, 4e-9)


# TANK NOISE

def test_noise_matches_the_coil_loss_and_repeats():
    # 1.5 nH with 2.81 ohm in series at 3.1 GHz is about 303 ohm in parallel, whose one-sided
    # current density 4kT/R at 27 C is 5.5e-23 A^2/Hz. Samples 25 ps apart, linearly joined,
    # carry twice their variance times the spacing.
    noise = startup.noise_current(27.0, 3.1e9, 2e-6)
    parallel = (2 * np.pi * 3.1e9 * 1.5e-9) ** 2 / 2.81
    density = 4 * 1.380649e-23 * 300.15 / parallel
    assert 2 * np.var(noise) * 25e-12 == pytest.approx(density, rel=0.05)
    assert abs(np.mean(noise)) < 0.05 * np.std(noise)
    assert np.array_equal(noise, startup.noise_current(27.0, 3.1e9, 2e-6))
    assert noise[-1] == 0.0
    hot = startup.noise_current(105.0, 3.1e9, 2e-6)
    assert np.std(hot) / np.std(noise) == pytest.approx(np.sqrt(378.15 / 300.15), rel=1e-9)
