import dataclasses
import itertools
import math

import numpy as np
import pytest

from model import fit, monitor
from model.fit import MonitorFitError

LOOPS = [(0.30e6, 0.8), (0.30e6, 1.5), (0.35e6, 1.2), (0.42e6, 1.0), (0.50e6, 0.8), (0.50e6, 1.5)]
# About four standard deviations of a 128,000-cycle capture's decision noise, except the
# measured |H|, which at 1.5 MHz spreads by up to 0.66 dB rms and is held to the specification's
# 1.5 dB.
FN_TOLERANCE = 0.05
ZETA_TOLERANCE = 0.15
JITTER_TOLERANCE_DB = 1.5
MODEL_JITTER_TOLERANCE_DB = 0.6


def true_jitter_db(fn_hz, zeta, steps=fit.TONE_STEPS):
    return 20 * np.log10(np.abs(1 - fit.second_order_error(fit.tone_hz(steps), fn_hz, zeta)))


def assert_recovers(result, fn_hz, zeta, steps=fit.TONE_STEPS):
    assert result.fn_hz == pytest.approx(fn_hz, rel=FN_TOLERANCE)
    assert result.zeta == pytest.approx(zeta, rel=ZETA_TOLERANCE)
    truth = true_jitter_db(fn_hz, zeta, steps)
    assert np.all(np.abs(np.array(result.jitter_db) - truth) < JITTER_TOLERANCE_DB)
    assert np.all(np.abs(np.array(result.model_jitter_db) - truth) < MODEL_JITTER_TOLERANCE_DB)


@pytest.fixture(scope="module")
def nominal():
    return monitor.capture(monitor.second_order(0.35e6, 1.2))


# SINE TABLE AND PHASES

def test_sine_table_peaks_and_quadrature():
    table = fit.SineTable()
    counts = np.array([0, 125, 250, 375])
    assert list(table.cos(counts)) == [256, 0, -256, 0]
    assert list(table.sin(counts)) == [0, 256, 0, -256]


def test_tone_frequencies_and_phase_steps():
    assert list(fit.tone_hz()) == [0.25e6, 0.5e6, 1.5e6]
    phases = fit.tone_phases(501)
    assert list(phases[:, 1]) == [1, 2, 6]
    assert list(phases[:, 500]) == [0, 0, 0]
    assert sorted(phases[0, :500]) == list(range(500))


# CORRELATOR

@pytest.mark.parametrize("row", [0, 2])
@pytest.mark.parametrize("shift_deg", [40.0, -40.0])
def test_correlator_square_wave_gives_its_phase(row, shift_deg):
    cycles = fit.CAPTURE_CYCLES
    step = fit.TONE_STEPS[row]
    angle = 2 * np.pi * step * np.arange(cycles) / fit.PHASE_MODULUS + math.radians(shift_deg)
    capture = fit.correlate(np.where(np.cos(angle) > 0, 1, -1), fit.tone_phases(cycles))

    # The fundamental of a +-1 square wave is 4/pi. At 1.5 MHz its harmonics alias onto the
    # other tones by about 2% and move its own vector by under 1%.
    full = 4 / np.pi * cycles / 2 * fit.SineTable().peak
    assert capture.i[row] == pytest.approx(full * math.cos(math.radians(shift_deg)), rel=0.01)
    assert capture.q[row] == pytest.approx(-full * math.sin(math.radians(shift_deg)), rel=0.01)
    others = [k for k in range(3) if k != row]
    assert max(abs(capture.i[k]) + abs(capture.q[k]) for k in others) < 0.03 * full


def test_measured_error_has_the_loop_phase(nominal):
    measured = np.angle(fit.measured_error(nominal), deg=True)
    expected = np.angle(fit.second_order_error(fit.tone_hz(), 0.35e6, 1.2), deg=True)
    assert np.all(expected > 20)
    assert np.all(np.abs(measured - expected) < 5)


@pytest.mark.parametrize("name, stream", [
    ("NaN", np.concatenate([[np.nan], np.ones(fit.CAPTURE_CYCLES - 1)])),
    ("zero", np.concatenate([[0], np.ones(fit.CAPTURE_CYCLES - 1)])),
    ("two", np.full(fit.CAPTURE_CYCLES, 2)),
    ("short", np.ones(fit.CAPTURE_CYCLES - 1)),
    ("long", np.ones(fit.CAPTURE_CYCLES + 1)),
    ("two-dimensional", np.ones((2, fit.CAPTURE_CYCLES // 2))),
    ("boolean", np.ones(fit.CAPTURE_CYCLES, dtype=bool)),
])
def test_correlator_rejects_a_garbled_stream(name, stream):
    with pytest.raises(MonitorFitError):
        fit.correlate(stream, fit.tone_phases(fit.CAPTURE_CYCLES))


def test_correlator_rejects_phases_that_are_not_counts():
    with pytest.raises(MonitorFitError):
        fit.correlate(np.ones(500), fit.tone_phases(500).astype(float))


# RECOVERY

@pytest.mark.parametrize("fn_hz, zeta", [(0.30e6, 1.5), (0.50e6, 0.8)])
def test_fit_is_exact_on_noiseless_vectors(fn_hz, zeta):
    error = fit.second_order_error(fit.tone_hz(), fn_hz, zeta)
    result = fit.fit(fit.ideal_capture(error, gain=0.08))
    assert result.fn_hz == pytest.approx(fn_hz, rel=1e-4)
    assert result.zeta == pytest.approx(zeta, rel=1e-4)
    assert result.gain == pytest.approx(0.08, rel=1e-4)
    assert result.residual < 1e-4


@pytest.mark.parametrize("fn_hz, zeta", LOOPS)
def test_fit_recovers_a_second_order_loop(fn_hz, zeta):
    result = fit.fit(monitor.capture(monitor.second_order(fn_hz, zeta)))
    assert_recovers(result, fn_hz, zeta)
    assert result.residual < 0.08


def test_fit_separates_loops_in_both_orders():
    slow = fit.fit(monitor.capture(monitor.second_order(0.30e6, 1.5), seed=2))
    fast = fit.fit(monitor.capture(monitor.second_order(0.50e6, 0.8), seed=3))
    assert slow.fn_hz < 0.8 * fast.fn_hz
    assert slow.zeta > 1.5 * fast.zeta


def test_gain_is_the_dither_slope(nominal):
    # Uniform dither of +-a LSB makes the mean decision x / a for a small phase x.
    assert fit.fit(nominal).gain == pytest.approx(1 / monitor.DITHER_LSB, rel=0.1)


@pytest.mark.parametrize("sampler", [
    monitor.Sampler(offset_lsb=1.0, aperture_lsb=0.5, noise_lsb=1.0),
    monitor.Sampler(offset_lsb=-1.0, aperture_lsb=0.5, noise_lsb=1.0),
])
def test_fit_recovers_through_a_real_sampler(sampler):
    assert_recovers(fit.fit(monitor.capture(monitor.second_order(0.35e6, 1.2), sampler=sampler)), 0.35e6, 1.2)


def binary_weighted_line(spread, seed):
    weights = 2.0 ** np.arange(6) * (1 + spread * np.random.default_rng(seed).standard_normal(6))
    return np.array([np.dot((code >> np.arange(6)) & 1, weights) for code in range(64)])


@pytest.mark.parametrize("name, delay_lsb", [
    ("bits 5% off their weights", binary_weighted_line(0.05, seed=7)),
    ("0.25 LSB step at the carry into code 32", np.arange(64) + 0.25 * (np.arange(64) >= 32)),
])
def test_fit_recovers_through_a_nonlinear_delay_line(name, delay_lsb):
    capture = monitor.capture(monitor.second_order(0.35e6, 1.2), delay_lsb=delay_lsb)
    assert_recovers(fit.fit(capture), 0.35e6, 1.2)


def test_coarse_sine_table_used_for_drive_and_correlator():
    table = fit.SineTable(entries=64, peak=31)
    result = fit.fit(monitor.capture(monitor.second_order(0.42e6, 1.0), table=table), table=table)
    assert_recovers(result, 0.42e6, 1.0)


def test_third_order_loop_against_its_model():
    from model import loop

    typical = loop.LoopParameters(icp=75e-6, kvco=150e6, r1=11.7e3, c1=93e-12, c2=1.2e-12,
                                  r3=5.9e3, c3=0.9e-12, ratio=25)
    assert loop.TIME_SCALE == monitor.TIME_SCALE
    for scale in (0.8, 1.0, 1.2):
        params = typical.replace(icp=typical.icp * scale)
        _, numerator, denominator = loop.closed_loop_polynomials(params)
        result = fit.fit(monitor.capture(monitor.ErrorTransfer(tuple(numerator), tuple(denominator))))

        predicted = loop.monitor_prediction(params)
        model_db = np.array([20 * math.log10(predicted[tone]) for tone in fit.tone_hz()])
        assert np.all(np.abs(np.array(result.jitter_db) - model_db) < JITTER_TOLERANCE_DB)

        # The second-order form takes a gain 12 to 20% high from noiseless third-order vectors,
        # which reads abs(H) low, most at 1.5 MHz.
        ideal = fit.fit(fit.ideal_capture(loop.error_transfer(params, fit.tone_hz()), gain=0.0855))
        bias = np.array(ideal.jitter_db) - model_db
        assert np.all(bias < 0) and np.all(bias > -0.6)
        assert 1.1 < ideal.gain / 0.0855 < 1.2

        # C2 and the third pole read as a higher fn, 7% at typical with no decision noise.
        fn_hz, zeta = loop.classical(params)
        assert result.fn_hz == pytest.approx(fn_hz, rel=0.12)
        assert result.zeta == pytest.approx(zeta, rel=ZETA_TOLERANCE)


# SWAPPED TONES AND SIGN SLIPS

SWAPS = [order for order in itertools.permutations(range(3)) if order != (0, 1, 2)]


@pytest.mark.parametrize("order", SWAPS)
def test_swapped_tone_order_is_refused_and_recovered_when_told(order):
    steps = tuple(fit.TONE_STEPS[k] for k in order)
    amplitudes = tuple(fit.AMPLITUDES_LSB[k] for k in order)
    capture = monitor.capture(monitor.second_order(0.35e6, 1.2), amplitudes=amplitudes, steps=steps)

    with pytest.raises(MonitorFitError, match="tone order"):
        fit.fit(capture)
    assert_recovers(fit.fit(capture, amplitudes=amplitudes, steps=steps), 0.35e6, 1.2, steps)


def test_sign_slip_in_q_is_refused(nominal):
    with pytest.raises(MonitorFitError):
        fit.fit(dataclasses.replace(nominal, q=tuple(-value for value in nominal.q)))


def test_sign_slip_in_i_is_refused(nominal):
    with pytest.raises(MonitorFitError):
        fit.fit(dataclasses.replace(nominal, i=tuple(-value for value in nominal.i)))


def test_i_and_q_swapped_are_refused(nominal):
    with pytest.raises(MonitorFitError):
        fit.fit(dataclasses.replace(nominal, i=nominal.q, q=nominal.i))


def test_inverted_decisions_are_refused(nominal):
    with pytest.raises(MonitorFitError):
        fit.fit(dataclasses.replace(nominal, i=tuple(-value for value in nominal.i),
                                    q=tuple(-value for value in nominal.q)))


# TRUNCATED AND GARBLED CAPTURES

def test_truncated_capture_is_refused():
    stream = monitor.decisions(monitor.second_order(0.35e6, 1.2))[:fit.CAPTURE_CYCLES - 500]
    capture = fit.correlate(stream, fit.tone_phases(stream.size))
    with pytest.raises(MonitorFitError, match="cycles"):
        fit.fit(capture)


def test_missing_accumulator_is_refused(nominal):
    registers = {}
    for k in range(3):
        registers[f"MON_I{k}"], registers[f"MON_Q{k}"] = nominal.i[k], nominal.q[k]
    assert fit.Capture.from_registers(registers) == nominal
    words = {name: value % 2**32 for name, value in registers.items()}
    assert fit.Capture.from_registers(words) == nominal
    del registers["MON_Q2"]
    with pytest.raises(MonitorFitError, match="MON_Q2"):
        fit.Capture.from_registers(registers)
    with pytest.raises(MonitorFitError):
        fit.fit(dataclasses.replace(nominal, q=nominal.q[:2]))


@pytest.mark.parametrize("value", [2**32, -2**31 - 1, 1.5, None])
def test_register_value_out_of_range_is_refused(nominal, value):
    registers = dict.fromkeys(fit.REGISTERS, 1000)
    registers["MON_I1"] = value
    with pytest.raises(MonitorFitError, match="MON_I1"):
        fit.Capture.from_registers(registers)


@pytest.mark.parametrize("change", [
    {"i": (math.nan, 1000, 1000)},
    {"q": (1000, math.inf, 1000)},
    {"i": (None, 1000, 1000)},
    {"i": ("1000", 1000, 1000)},
    {"i": (0, 0, 0), "q": (0, 0, 0)},
    {"i": (1, 2, 3, 4)},
    {"cycles": 128000.0},
])
def test_garbled_capture_is_refused(nominal, change):
    with pytest.raises(MonitorFitError):
        fit.fit(dataclasses.replace(nominal, **change))


@pytest.mark.parametrize("options", [
    {"amplitudes": (7, 3)},
    {"amplitudes": (7, 0, 2)},
    {"amplitudes": (7, math.nan, 2)},
    {"steps": (1, 1, 6)},
    {"steps": (1, 2)},
    {"steps": (1, 2, 250)},
])
def test_garbled_tone_list_is_refused(nominal, options):
    with pytest.raises(MonitorFitError):
        fit.fit(nominal, **options)


# MONITOR MODEL

def test_decisions_follow_the_sampler_offset():
    loop = monitor.second_order(0.35e6, 1.2)
    early = monitor.decisions(loop, sampler=monitor.Sampler(offset_lsb=5.0)).mean()
    late = monitor.decisions(loop, sampler=monitor.Sampler(offset_lsb=-5.0)).mean()
    assert early == pytest.approx(5.0 / monitor.DITHER_LSB, abs=0.05)
    assert late == pytest.approx(-5.0 / monitor.DITHER_LSB, abs=0.05)


def test_drive_beyond_the_delay_line_is_refused():
    with pytest.raises(monitor.MonitorModelError):
        monitor.decisions(monitor.second_order(0.35e6, 1.2), amplitudes=(20, 3, 2))


@pytest.mark.parametrize("delay_lsb", [np.arange(63.0), np.where(np.arange(64) == 40, np.nan, np.arange(64.0))])
def test_garbled_delay_table_is_refused(delay_lsb):
    with pytest.raises(monitor.MonitorModelError):
        monitor.decisions(monitor.second_order(0.35e6, 1.2), delay_lsb=delay_lsb)


def test_unstable_loop_is_refused():
    with pytest.raises(monitor.MonitorModelError):
        monitor.decisions(monitor.second_order(0.35e6, -0.5))
