import math

import numpy as np
import pytest
from scipy import signal

from model import loop
from model.loop import LoopModelError, LoopParameters

PLAN = dict(icp=75e-6, kvco=150e6, r1=11.7e3, c1=93e-12, c2=1.2e-12, r3=5.9e3, c3=0.9e-12, ratio=25)


def second_order(**changes):
    return LoopParameters(**dict(PLAN, c2=0.0, c3=0.0, **changes))


def closed_form(zeta, fn):
    """-3 dB bandwidth and peaking of H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)."""
    a = 1 + 2 * zeta**2
    bandwidth = fn * math.sqrt(a + math.sqrt(a**2 + 1))
    x = (math.sqrt(1 + 8 * zeta**2) - 1) / (4 * zeta**2)
    peak = (1 + 4 * zeta**2 * x) / ((1 - x)**2 + 4 * zeta**2 * x)
    return bandwidth, 10 * math.log10(peak)


# SECOND-ORDER LOOP

def test_natural_frequency_and_damping_by_hand():
    # wn^2 = Icp Kvco / (N C1) with Kvco in Hz/V, 4.839e12 rad^2/s^2 for the plan's values
    fn, zeta = loop.classical(second_order())
    assert fn == pytest.approx(math.sqrt(75e-6 * 150e6 / (25 * 93e-12)) / (2 * math.pi), rel=1e-9)
    assert fn == pytest.approx(0.3501e6, rel=1e-3)
    assert zeta == pytest.approx(1.1968, rel=1e-3)


@pytest.mark.parametrize("r1", [11.7e3, 5.0e3, 2.5e3])
def test_second_order_bandwidth_and_peaking(r1):
    params = second_order(r1=r1)
    fn, zeta = loop.classical(params)
    bandwidth, peaking = closed_form(zeta, fn)
    assert loop.bandwidth_hz(params) == pytest.approx(bandwidth, rel=1e-6)
    assert loop.peaking_db(params) == pytest.approx(peaking, abs=1e-4)


def test_bandwidth_scales_with_the_root_of_the_gain():
    # A 2 pi slip in the pump or oscillator gain would move fn by 2.5 times, a factor 2 by 1.41.
    base = loop.bandwidth_hz(second_order())
    assert base == pytest.approx(0.9813e6, rel=2e-3)
    fn, _ = loop.classical(second_order(icp=300e-6, r1=11.7e3 / 2))
    assert fn == pytest.approx(2 * 0.3501e6, rel=1e-3)


def test_transfer_at_the_natural_frequency():
    params = second_order()
    fn, zeta = loop.classical(params)
    # at s = j wn the denominator is 2j zeta wn^2
    expected_h = (1 + 2j * zeta) / (2j * zeta)
    assert loop.jitter_transfer(params, fn) == pytest.approx(expected_h, rel=1e-9)
    assert loop.error_transfer(params, fn) == pytest.approx(1 - expected_h, rel=1e-9)


@pytest.mark.parametrize("r1", [11.7e3, 4.0e3])
def test_second_order_step_in_closed_form(r1):
    params = second_order(r1=r1)
    fn, zeta = loop.classical(params)
    wn = 2 * math.pi * fn
    times = np.linspace(0, 4e-6, 81)
    step = 200e-12
    poles = np.roots([1, 2 * zeta * wn, wn**2]).astype(complex)
    # E(s) / s = s / ((s - p1)(s - p2)), residues p1 / (p1 - p2) and p2 / (p2 - p1)
    expected = step * np.real(poles[0] / (poles[0] - poles[1]) * np.exp(poles[0] * times)
                              + poles[1] / (poles[1] - poles[0]) * np.exp(poles[1] * times))
    assert loop.phase_step_response(params, times, step) == pytest.approx(expected, abs=1e-4 * step)


def test_step_starts_at_the_step_and_dies_away():
    params = LoopParameters(**PLAN)
    response = loop.phase_step_response(params, [-1e-6, 0.0, 20e-6], -0.2e-9)
    assert response[0] == 0.0
    assert response[1] == pytest.approx(-0.2e-9, rel=1e-6)
    assert abs(response[2]) < 1e-3 * 0.2e-9


# THIRD-ORDER LOOP

def test_third_order_matches_the_circuit_by_hand():
    params = LoopParameters(**PLAN)
    f = 1.1e6
    s = 2j * math.pi * f
    z_series = 11.7e3 + 1 / (s * 93e-12)
    z_tail = 5.9e3 + 1 / (s * 0.9e-12)
    z_vcp = 1 / (1 / z_series + s * 1.2e-12 + 1 / z_tail)
    vctrl_per_amp = z_vcp * (1 / (s * 0.9e-12)) / z_tail
    gain = 75e-6 / (2 * math.pi) * vctrl_per_amp * 2 * math.pi * 150e6 / (s * 25)
    assert loop.open_loop(params, s) == pytest.approx(gain, rel=1e-9)
    assert loop.jitter_transfer(params, f) == pytest.approx(gain / (1 + gain), rel=1e-9)


def test_third_order_plan_figures():
    params = LoopParameters(**PLAN)
    assert loop.bandwidth_hz(params) == pytest.approx(1.12e6, rel=0.01)
    assert loop.peaking_db(params) == pytest.approx(1.07, abs=0.02)
    at_3db = loop.jitter_transfer(params, loop.bandwidth_hz(params))
    assert abs(at_3db) == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_polynomials_agree_with_the_impedance_form():
    params = LoopParameters(**PLAN)
    numerator, denominator = loop.open_loop_polynomials(params)
    for f in (1e4, 3e5, 1.1e6, 3e7):
        p = 2j * math.pi * f / loop.TIME_SCALE
        assert np.polyval(numerator, p) / np.polyval(denominator, p) == pytest.approx(
            loop.open_loop(params, 2j * math.pi * f), rel=1e-9)


def test_third_order_step_against_lsim():
    params = LoopParameters(**PLAN)
    _, error_numerator, characteristic = loop.closed_loop_polynomials(params)
    times = np.linspace(0, 5e-6, 5001)
    _, expected, _ = signal.lsim((error_numerator, characteristic), np.ones_like(times), times * loop.TIME_SCALE)
    got = loop.phase_step_response(params, times[::50], 1.0)
    assert got == pytest.approx(expected[::50], abs=2e-3)


def test_monitor_prediction_is_the_jitter_transfer():
    params = LoopParameters(**PLAN)
    prediction = loop.monitor_prediction(params)
    assert list(prediction) == [0.25e6, 0.5e6, 1.5e6]
    for tone, value in prediction.items():
        assert value == pytest.approx(abs(loop.jitter_transfer(params, tone)), rel=1e-12)
    second = second_order()
    fn, zeta = loop.classical(second)
    x = (0.5e6 / fn)**2
    expected = math.sqrt((1 + 4 * zeta**2 * x) / ((1 - x)**2 + 4 * zeta**2 * x))
    assert loop.monitor_prediction(second)[0.5e6] == pytest.approx(expected, rel=1e-9)


# SAMPLED FILTER

def test_sampled_figures_match_the_rational_model():
    params = LoopParameters(**PLAN)
    frequency = np.geomspace(1e4, 3e8, 40 * 5 + 1)
    gain = loop.open_loop(params, 2j * math.pi * frequency)
    bandwidth, peaking = loop.sampled_figures(frequency, gain)
    assert bandwidth == pytest.approx(loop.bandwidth_hz(params), rel=2e-3)
    assert peaking == pytest.approx(loop.peaking_db(params), abs=0.02)
    doubled = loop.sampled_figures(frequency, 2 * gain)
    assert doubled[0] > 1.3 * bandwidth


def test_sampled_figures_refuse_garbled_sweeps():
    params = LoopParameters(**PLAN)
    frequency = np.geomspace(1e4, 3e8, 201)
    gain = loop.open_loop(params, 2j * math.pi * frequency)
    with pytest.raises(LoopModelError):
        loop.sampled_figures(frequency[::-1], gain[::-1])
    with pytest.raises(LoopModelError):
        loop.sampled_figures(frequency[:50], gain[:50])  # stops before -3 dB
    with pytest.raises(LoopModelError):
        loop.sampled_figures(frequency, gain[:-1])
    broken = gain.copy()
    broken[7] = np.nan
    with pytest.raises(LoopModelError):
        loop.sampled_figures(frequency, broken)


# WORSE END

@pytest.mark.parametrize("values, worse", [((0.85e6, 1.5e6), 0.85e6), ((1.5e6, 0.85e6), 0.85e6),
                                           ((1.58e6, 0.9e6), 1.58e6), ((0.9e6, 1.58e6), 1.58e6)])
def test_worse_in_window_both_orders(values, worse):
    assert loop.worse_in_window(values, 0.8e6, 1.6e6) == worse


def test_worse_in_window_outside():
    assert loop.worse_in_window([1.7e6, 0.79e6], 0.8e6, 1.6e6) == 1.7e6
    with pytest.raises(LoopModelError):
        loop.worse_in_window([], 0.8e6, 1.6e6)
    with pytest.raises(LoopModelError):
        loop.worse_in_window([float("nan"), 1e6], 0.8e6, 1.6e6)


# GARBLED INPUT

@pytest.mark.parametrize("name", ["icp", "kvco", "r1", "c1", "ratio"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_zero_or_negative_raises(name, value):
    with pytest.raises(LoopModelError):
        LoopParameters(**dict(PLAN, **{name: value}))


@pytest.mark.parametrize("name", ["c2", "r3", "c3"])
def test_negative_optional_parts_raise(name):
    with pytest.raises(LoopModelError):
        LoopParameters(**dict(PLAN, **{name: -1e-12}))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "75u", None, True])
def test_not_a_number_raises(value):
    with pytest.raises(LoopModelError):
        LoopParameters(**dict(PLAN, icp=value))


def test_missing_or_unknown_field_raises():
    values = dict(PLAN)
    del values["c3"]
    with pytest.raises(LoopModelError, match="c3"):
        LoopParameters.from_mapping(values)
    with pytest.raises(LoopModelError, match="r2"):
        LoopParameters.from_mapping(dict(PLAN, r2=1e3))
    assert LoopParameters.from_mapping(PLAN) == LoopParameters(**PLAN)


def test_garbled_step_input_raises():
    params = LoopParameters(**PLAN)
    with pytest.raises(LoopModelError):
        loop.phase_step_response(params, [0.0, float("nan")], 1e-10)
    with pytest.raises(LoopModelError):
        loop.phase_step_response(params, [0.0, 1e-6], float("inf"))
    with pytest.raises(LoopModelError):
        loop.phase_step_response(params, [0.0, 1e-6], "100p")
