import math

import numpy as np
import pytest

from hydex import mash
from model import budget, loop
from model.budget import BudgetError
from model.loop import LoopParameters

PLAN = dict(icp=75e-6, kvco=150e6, r1=11.7e3, c1=93e-12, c2=1.2e-12, r3=5.9e3, c3=0.9e-12, ratio=25)
BAND = budget.grid()
WIDTH = BAND[-1] - BAND[0]


# INTEGRATION

def test_white_phase_noise_by_hand():
    # 1e-12 rad^2/Hz over 49.9 MHz is 7.064 mrad, which at 3.125 GHz is 0.3598 ps
    jitter = budget.jitter_from_phase(BAND, np.full(BAND.shape, 1e-12), 3.125e9)
    assert jitter == pytest.approx(math.sqrt(1e-12 * WIDTH) / (2 * math.pi * 3.125e9), rel=1e-6)
    assert jitter == pytest.approx(0.3598e-12, rel=1e-3)


def test_reference_floor_through_unity():
    # L = -150 dBc/Hz is S_phi = 2e-15 rad^2/Hz, 0.316 mrad over the band, 0.402 ps at 125 MHz
    assert budget.phase_from_dbc(-150.0) == pytest.approx(2e-15, rel=1e-12)
    timing = budget.reference_timing(BAND, np.ones(BAND.shape))
    assert budget.rms(BAND, timing) == pytest.approx(0.4022e-12, rel=1e-3)


def test_rms_of_a_ramp():
    frequency = np.linspace(1.0, 3.0, 201)
    assert budget.rms(frequency, frequency) == pytest.approx(2.0, rel=1e-9)


def test_sampled_white_timing_integrates_to_its_variance():
    rate = 125e6
    density = budget.sampled_white_timing(1e-12, rate)
    assert density * rate / 2 == pytest.approx(1e-24, rel=1e-12)


def test_welch_density_of_white_samples():
    values = np.random.default_rng(7).normal(0.0, 2e-12, 1 << 17)
    frequency, density = budget.sequence_density(values, 125e6)
    assert np.mean(density) == pytest.approx(budget.sampled_white_timing(2e-12, 125e6), rel=0.03)
    assert frequency[-1] == pytest.approx(62.5e6)


# SOURCES

def test_pump_noise_as_input_timing():
    # i T_ref / Icp: 1e-22 A^2/Hz at 75 uA and 8 ns is 1.138e-30 s^2/Hz
    density = budget.pump_timing(np.ones(3), np.full(3, 1e-22), 75e-6, 125e6)
    assert density == pytest.approx(np.full(3, 1e-22 * (8e-9 / 75e-6) ** 2), rel=1e-12)


def test_vctrl_noise_through_the_oscillator_gain():
    # 1e-16 V^2/Hz at 150 MHz/V and 1 MHz is 2.25e-12 rad^2/Hz
    density = budget.vctrl_timing([1e6], np.ones(1), [1e-16], 150e6, 3.125e9)
    assert density[0] * (2 * math.pi * 3.125e9) ** 2 == pytest.approx(2.25e-12, rel=1e-12)


def test_constant_sensitivity_on_white_noise():
    phase = np.linspace(0, 2 * math.pi, 32, endpoint=False)
    bias = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    density = budget.oscillator_phase_noise([1e6], phase, np.full(32, 3e9), bias, np.full(16, 4e-23))
    assert density[0] == pytest.approx(9e18 * 4e-23 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_sine_sensitivity_halves_the_power():
    phase = np.linspace(0, 2 * math.pi, 40, endpoint=False)
    bias = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    density = budget.oscillator_phase_noise([1e6], phase, 3e9 * np.sin(phase), bias, np.full(16, 4e-23))
    assert density[0] == pytest.approx(0.5 * 9e18 * 4e-23 / (2 * math.pi * 1e6) ** 2, rel=0.01)


def test_noise_only_where_the_sensitivity_is_zero():
    # current noise at the peaks of the waveform, where a sine ISF through zero is insensitive
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    bias = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    white = 4e-23 * np.cos(bias) ** 8
    quiet = budget.oscillator_phase_noise([1e6], phase, 3e9 * np.sin(phase), bias, white)
    loud = budget.oscillator_phase_noise([1e6], phase, 3e9 * np.cos(phase), bias, white)
    # mean(sin^2 cos^8) / mean(cos^10) = (35/128 - 63/256) / (63/256) = 1/9
    assert quiet[0] / loud[0] == pytest.approx(1 / 9, rel=0.01)


def test_flicker_converts_through_the_mean_sensitivity():
    # 1e-22 A^2/Hz of excess at every bias point, through mean |h|: 1.5 h0 for a lifted sine,
    # 2 h0 / pi as the bound for a bare sine
    phase = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    bias = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    white = np.full(8, 1e-24)
    low = np.full((8, 1), 1e-24 + 1e-22)
    scale = (2 * math.pi * 1e5) ** 2
    lifted = budget.oscillator_phase_noise([1e5], phase, 3e9 * (np.sin(phase) + 1.5), bias, white, low)
    assert lifted[0] * scale == pytest.approx((0.5 + 2.25) * 9e18 * 1e-24 + (4.5e9) ** 2 * 1e-22, rel=0.01)
    odd = budget.oscillator_phase_noise([1e5], phase, 3e9 * np.sin(phase), bias, white, low)
    assert odd[0] * scale == pytest.approx(0.5 * 9e18 * 1e-24 + (3e9 * 2 / math.pi) ** 2 * 1e-22, rel=0.01)


def test_pushing_as_frequency_modulation():
    # 1 MHz/uA on 10 pA/sqrt(Hz) is 10 Hz/sqrt(Hz) of frequency noise, 1e-10 rad^2/Hz at 1 MHz
    density = budget.pushed_phase_noise([1e6], [1e-22], 1e12)
    assert density[0] == pytest.approx(1e-10, rel=1e-12)


# IMPULSE SENSITIVITY FROM CROSSINGS

def synthetic_kicks(step_of_phase, kicks=24, slot=10, period=320e-12, drift=0.0):
    """Crossings 1 ps after the slot starts, each kick moving the later ones by its step at its own phase."""
    kick_times = [5e-9 + index * slot * period + (index + 0.5) / kicks * period for index in range(kicks)]
    count = np.arange((kicks + 1) * slot + 2)
    # DRIFT is the relative change of the period over the run, as a settling bias would give
    nominal = 5e-9 - slot * period + period * (count + 0.5 * drift * count**2 / count[-1]) + 1e-12
    shifts, shift = [], 0.0
    for kick in kick_times:
        before = np.nonzero(nominal <= kick - shift)[0][-1]
        local = period * (1 + drift * before / count[-1])
        theta = 2 * math.pi * (((kick - nominal[before] - shift) / local) % 1)
        shift -= step_of_phase(theta) * period / (2 * math.pi)
        shifts.append(shift)
    edges = []
    for edge in nominal:
        passed = [index for index, kick in enumerate(kick_times) if kick < edge]
        edges.append(edge + (shifts[passed[-1]] if passed else 0.0))
    windows = [(5e-9 - slot * period, 5e-9)]
    windows += [(5e-9 + index * slot * period + 4 * period, 5e-9 + (index + 1) * slot * period)
                for index in range(kicks)]
    return kick_times, np.array(edges), period, windows


def test_sensitivity_recovers_a_known_curve():
    charge = 1e-14

    def step(theta):
        return 0.01 * math.sin(theta) + 0.003

    kick_times, edges, period, windows = synthetic_kicks(step)
    phase, sensitivity, fitted = budget.impulse_sensitivity(kick_times, charge, edges, period, windows)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert phase == pytest.approx(2 * math.pi * (np.arange(24) + 0.5) / 24 - 2 * math.pi * 1e-12 / period, abs=0.15)
    assert sensitivity * charge == pytest.approx([step(value) for value in phase], abs=1e-6)


def test_sensitivity_survives_a_drifting_period():
    charge = 1e-14

    def step(theta):
        return 0.01 * math.cos(theta)

    kick_times, edges, period, windows = synthetic_kicks(step, drift=1e-3)
    phase, sensitivity, _ = budget.impulse_sensitivity(kick_times, charge, edges, period, windows)
    assert sensitivity * charge == pytest.approx([step(value) for value in phase], abs=2e-4)
    assert budget.periodic_mean(phase, sensitivity * charge) == pytest.approx(0.0, abs=3e-4)


def test_sensitivity_refuses_a_window_without_crossings():
    kick_times, edges, period, windows = synthetic_kicks(lambda theta: 0.0)
    windows[3] = (windows[3][0], windows[3][0] + 0.5 * period)
    with pytest.raises(BudgetError):
        budget.impulse_sensitivity(kick_times, 1e-14, edges, period, windows)


# MODULATOR

def test_mash_without_dither_matches_the_reference_model():
    assert budget.mash_sequence(983040, 500, dither=False).tolist() == mash.sequence(983040, 500)


def test_mash_with_dither_keeps_its_mean_and_range():
    outputs = budget.mash_sequence(983040, 1 << 16, dither=True)
    assert outputs.min() >= -3 and outputs.max() <= 4
    assert outputs.mean() == pytest.approx(0.9375, abs=2e-4)
    assert not np.array_equal(outputs, budget.mash_sequence(983040, 1 << 16, dither=False))


def test_divider_error_counts_vco_periods():
    lateness = budget.divider_phase_error([1, 0, 1, 0], 320e-12)
    assert lateness == pytest.approx([160e-12, 0.0, 160e-12, 0.0])


def test_linear_pump_passes_the_sequence_through():
    rng = np.random.default_rng(5)
    lateness = rng.uniform(-0.8e-9, 0.8e-9, 1000)
    curve = np.linspace(-1.3e-9, 1.3e-9, 9)
    equivalent, shift = budget.pump_equivalent_error(lateness, curve, 75e-6 * curve, 75e-6)
    assert equivalent == pytest.approx(lateness - lateness.mean(), abs=1e-15)
    assert shift == pytest.approx(-lateness.mean(), abs=1e-15)


def test_bent_pump_shifts_the_lock_point():
    # a pump that gives 20% more charge for a late fb must lock with fb earlier
    lateness = np.array([-0.5e-9, 0.5e-9])
    curve = np.array([-1e-9, 0.0, 1e-9])
    _, shift = budget.pump_equivalent_error(lateness, curve, np.array([-75e-6, 0.0, 90e-6]) * 1e-9, 75e-6)
    assert shift < 0


# LOOP

def test_filter_sweep_gives_the_model_gain():
    params = LoopParameters(**PLAN)
    frequency = np.geomspace(1e4, 1e9, 50)
    z = loop.filter_transimpedance(params, 2j * math.pi * frequency)
    measured = budget.open_loop_from_filter(frequency, z, 75e-6, 150e6, 25)
    assert measured == pytest.approx(budget.open_loop_from_parameters(params, frequency), rel=1e-12)


def test_transfers_add_up():
    gain = budget.open_loop_from_parameters(LoopParameters(**PLAN), BAND)
    h_squared, e_squared = budget.transfers(budget.open_loop_from_parameters(LoopParameters(**PLAN), [1e3, 1e9]))
    assert h_squared[0] == pytest.approx(1.0, abs=1e-3)
    assert e_squared[1] == pytest.approx(1.0, abs=1e-3)
    assert np.abs(gain / (1 + gain) + 1 / (1 + gain)) == pytest.approx(np.ones(BAND.shape))


# NGSPICE FILES
# A two-point noise spectrum in ngspice's ASCII raw format, written here so that no raw file is kept.

NOISE_RAW = """Title: budget test
Date: Mon Dec 21 00:00:00  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xa.xm1.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xa.xm1.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xb.xr1.nr1\tvoltage-density
\t5\tonoise_n.xb.xr1.nr1_body thermal noise\tvoltage-density
Values:
 0\t1.000000e+03
\t1.0e-09
\t3.0e-09
\t2.9e-09
\t1.0e-09
\t1.0e-09
 1\t1.000000e+06
\t1.0e-09
\t2.0e-09
\t1.0e-10
\t1.0e-09
\t1.0e-09
"""


def small_raw(folder):
    path = folder / "small.raw"
    path.write_text(NOISE_RAW)
    return path

def test_noise_raw_groups_by_device(tmp_path):
    frequency, vectors = budget.read_noise_raw(small_raw(tmp_path))
    assert frequency == pytest.approx([1e3, 1e6])
    totals = budget.device_totals(vectors)
    assert sorted(totals) == ["n.xa.xm1.nsg13_lv_nmos", "n.xb.xr1.nr1"]
    assert budget.group_density(vectors, ("xa",)) == pytest.approx([9e-18, 4e-18])
    assert budget.group_density(vectors, ("xa", "xb"), scale=0.5) == pytest.approx([0.25 * 10e-18, 0.25 * 5e-18])


def test_noise_raw_truncated_is_refused(tmp_path):
    text = NOISE_RAW
    path = tmp_path / "cut.raw"
    path.write_text(text[: text.rindex("\n", 0, len(text) - 2)])
    with pytest.raises(BudgetError):
        budget.read_noise_raw(path)


def test_group_without_devices_is_refused(tmp_path):
    _, vectors = budget.read_noise_raw(small_raw(tmp_path))
    with pytest.raises(BudgetError):
        budget.group_density(vectors, ("xvco",))


# GARBLED INPUT

@pytest.mark.parametrize("frequency, density", [
    ([1e5, 1e6, 1e7], [1e-12, np.nan, 1e-12]),
    ([], []),
    ([1e5], [1e-12]),
    ([1e6, 1e5, 1e7], [1e-12, 1e-12, 1e-12]),
    ([1e5, 1e6, 1e7], [1e-12, -1e-12, 1e-12]),
    ([0.0, 1e6, 1e7], [1e-12, 1e-12, 1e-12]),
    ([1e5, 1e6], [1e-12, 1e-12, 1e-12]),
])
def test_garbled_spectrum_is_refused(frequency, density):
    with pytest.raises(BudgetError):
        budget.rms(frequency, density)


@pytest.mark.parametrize("level", [150.0, -10.0, float("nan")])
def test_level_not_in_dbc_is_refused(level):
    # +150 is a sign slip, -10 dBc/Hz is not small-angle noise
    with pytest.raises(BudgetError):
        budget.phase_from_dbc(level)


def test_spectrum_short_of_the_band_is_refused():
    with pytest.raises(BudgetError):
        budget.on_grid([1e6, 1e7], [1e-12, 1e-12], BAND)


@pytest.mark.parametrize("icp", [0.0, -75e-6, float("nan"), "75u"])
def test_bad_pump_current_is_refused(icp):
    with pytest.raises(BudgetError):
        budget.pump_timing(np.ones(2), np.ones(2), icp)


def test_nan_gain_is_refused():
    with pytest.raises(BudgetError):
        budget.transfers([1.0, np.nan])
