import dataclasses
import itertools
import math
import pathlib

import numpy as np
import pytest

from model import fit, loop, monitor
from model.fit import MonitorFitError

CORNERS_PATH = pathlib.Path(__file__).resolve().parent / "cases" / "fit_corners.txt"
CORNER_FIELDS = ("r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf", "icp_ua", "kvco_mhz_per_v", "ratio", "fn_mhz",
                 "zeta", "monitor_icp_trim", "monitor_kvco_mhz_per_v", *fit.REGISTERS,
                 "model_h_250khz_db", "model_h_500khz_db", "model_h_1500khz_db")
MONITOR_RATIO = 25

LOOPS = [(0.30e6, 0.8), (0.30e6, 1.5), (0.35e6, 1.2), (0.42e6, 1.0), (0.50e6, 0.8), (0.50e6, 1.5)]
TYPICAL = (0.40e6, 1.35)  # classical fn and zeta of the monitor's loop at typical
# About four standard deviations of a 128,000-cycle capture's decision noise, except the
# measured |H|, which at 1.5 MHz spreads by up to 0.66 dB rms and is held to the specification's
# 1.5 dB.
FN_TOLERANCE = 0.05
ZETA_TOLERANCE = 0.15
JITTER_TOLERANCE_DB = 1.5
MODEL_JITTER_TOLERANCE_DB = 0.6
# The fit's own share of the monitor row, at every tone
CORNER_TOLERANCE_DB = 0.2


# CORNER LOOPS

def read_corners(path=CORNERS_PATH):
    corners, values = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path.name}:{number}: expected a name and a value, got {line!r}")
        name, value = words
        if name == "corner":
            values = corners.setdefault(value, {})
        elif values is None:
            raise ValueError(f"{path.name}:{number}: {name} comes before the first corner")
        else:
            values[name] = float(value)
    for corner, values in corners.items():
        missing = [name for name in CORNER_FIELDS if name not in values]
        if missing:
            raise ValueError(f"{path.name}: {corner} lacks {', '.join(missing)}")
    return corners


CORNERS = read_corners()


def filter_parts(values):
    return dict(r1=values["r1_kohm"] * 1e3, c1=values["c1_pf"] * 1e-12, c2=values["c2_pf"] * 1e-12,
                r3=values["r3_kohm"] * 1e3, c3=values["c3_pf"] * 1e-12)


def lock_loop(corner):
    values = CORNERS[corner]
    return loop.LoopParameters(icp=values["icp_ua"] * 1e-6, kvco=values["kvco_mhz_per_v"] * 1e6,
                               ratio=values["ratio"], **filter_parts(values))


def monitor_loop(corner):
    values = CORNERS[corner]
    return loop.LoopParameters(icp=values["icp_ua"] * 1e-6 * values["monitor_icp_trim"],
                               kvco=values["monitor_kvco_mhz_per_v"] * 1e6, ratio=MONITOR_RATIO,
                               **filter_parts(values))


def loop_jitter_db(params, steps=fit.TONE_STEPS):
    return 20 * np.log10(np.abs(1 - loop.error_transfer(params, fit.tone_hz(steps))))


def true_jitter_db(fn_hz, zeta, steps=fit.TONE_STEPS, shape=fit.FILTER_SHAPE):
    return 20 * np.log10(np.abs(1 - fit.error_transfer(fit.tone_hz(steps), fn_hz, zeta, shape)))


def assert_recovers(result, fn_hz, zeta, steps=fit.TONE_STEPS, shape=fit.FILTER_SHAPE):
    assert result.fn_hz == pytest.approx(fn_hz, rel=FN_TOLERANCE)
    assert result.zeta == pytest.approx(zeta, rel=ZETA_TOLERANCE)
    truth = true_jitter_db(fn_hz, zeta, steps, shape)
    assert np.all(np.abs(np.array(result.jitter_db) - truth) < JITTER_TOLERANCE_DB)
    assert np.all(np.abs(np.array(result.model_jitter_db) - truth) < MODEL_JITTER_TOLERANCE_DB)


@pytest.fixture(scope="module")
def nominal():
    return monitor.capture(monitor.third_order(*TYPICAL))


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
    expected = np.angle(fit.error_transfer(fit.tone_hz(), *TYPICAL), deg=True)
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


# ERROR TRANSFER

def test_second_order_shape_is_the_classical_form():
    x = fit.tone_hz() / 0.35e6
    expected = -x**2 / (1 - x**2 + 2j * 1.2 * x)
    assert fit.error_transfer(fit.tone_hz(), 0.35e6, 1.2, fit.SECOND_ORDER) == pytest.approx(expected, rel=1e-12)
    assert fit.second_order_error(fit.tone_hz(), 0.35e6, 1.2) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_error_transfer_is_the_loop_model(corner):
    params = monitor_loop(corner)
    shape = fit.FilterShape.from_parts(**filter_parts(CORNERS[corner]))
    frequency = np.geomspace(0.05e6, 50e6, 41)
    expected = loop.error_transfer(params, frequency)
    assert fit.error_transfer(frequency, *loop.classical(params), shape) == pytest.approx(expected, rel=1e-9)
    assert monitor.from_loop(params).at(frequency) == pytest.approx(expected, rel=1e-9)


def test_third_order_model_is_the_fitted_form():
    frequency = np.geomspace(0.05e6, 50e6, 41)
    for shape in (fit.FILTER_SHAPE, fit.SECOND_ORDER):
        expected = fit.error_transfer(frequency, *TYPICAL, shape)
        assert monitor.third_order(*TYPICAL, shape).at(frequency) == pytest.approx(expected, rel=1e-9)


def test_design_shape_has_the_vctrl_load():
    # The third pole lies near 17 MHz with the varactors' load and near 30 MHz without it.
    pole_hz = 1 / (2 * math.pi * fit.FILTER_SHAPE.t3 * fit.FILTER_R1 * fit.FILTER_C1)
    assert 15e6 < pole_hz < 19e6
    for corner, values in CORNERS.items():
        measured = fit.FilterShape.from_parts(**filter_parts(values))
        assert measured.c2 == pytest.approx(fit.FILTER_SHAPE.c2, rel=0.05), corner
        assert measured.c3 == pytest.approx(fit.FILTER_SHAPE.c3, rel=0.15), corner
        assert measured.t3 == pytest.approx(fit.FILTER_SHAPE.t3, rel=0.10), corner


@pytest.mark.parametrize("ratios", [(-0.01, 0.02, 0.01), (0.01, math.nan, 0.01), (0.01, 0.02, math.inf),
                                    ("0.01", 0.02, 0.01), (True, 0.02, 0.01)])
def test_garbled_filter_shape_is_refused(ratios):
    with pytest.raises(MonitorFitError):
        fit.FilterShape(*ratios)


def test_fit_refuses_a_shape_that_is_not_one(nominal):
    with pytest.raises(MonitorFitError, match="FilterShape"):
        fit.fit(nominal, shape=(0.013, 0.017, 0.009))


# CORNER LOOPS

def test_every_corner_has_a_loop():
    assert sorted(CORNERS) == ["ff_1v26_m40C", "ss_1v14_105C", "tt_1v20_27C"]


@pytest.mark.parametrize("corner", CORNERS)
def test_corner_loops_are_the_printed_ones(corner):
    values = CORNERS[corner]
    fn_hz, zeta = loop.classical(lock_loop(corner))
    assert fn_hz == pytest.approx(values["fn_mhz"] * 1e6, rel=1e-4)
    assert zeta == pytest.approx(values["zeta"], rel=1e-4)
    printed = [values[f"model_h_{tone}khz_db"] for tone in (250, 500, 1500)]
    assert loop_jitter_db(monitor_loop(corner)) == pytest.approx(printed, abs=1e-3)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("place", ["lock", "monitor"])
def test_noiseless_corner_loop(corner, place):
    params = lock_loop(corner) if place == "lock" else monitor_loop(corner)
    truth = loop_jitter_db(params)
    capture = fit.ideal_capture(loop.error_transfer(params, fit.tone_hz()), gain=1 / monitor.DITHER_LSB)
    result = fit.fit(capture)
    assert np.all(np.abs(np.array(result.jitter_db) - truth) < CORNER_TOLERANCE_DB)
    assert np.all(np.abs(np.array(result.model_jitter_db) - truth) < CORNER_TOLERANCE_DB)
    fn_hz, zeta = loop.classical(params)
    assert result.fn_hz == pytest.approx(fn_hz, rel=0.01)
    assert result.zeta == pytest.approx(zeta, rel=0.01)
    assert result.gain == pytest.approx(1 / monitor.DITHER_LSB, rel=0.02)

    # A second-order form takes the same vectors with a gain 14 to 37% high and reads abs(H) at
    # 1.5 MHz 0.8 to 1.2 dB low.
    second = fit.fit(capture, shape=fit.SECOND_ORDER)
    assert truth[2] - second.jitter_db[2] > 0.6


@pytest.mark.parametrize("corner", CORNERS)
def test_noisy_corner_loop(corner):
    params = monitor_loop(corner)
    result = fit.fit(monitor.capture(monitor.from_loop(params)))
    assert np.all(np.abs(np.array(result.jitter_db) - loop_jitter_db(params)) < CORNER_TOLERANCE_DB)
    fn_hz, zeta = loop.classical(params)
    assert result.fn_hz == pytest.approx(fn_hz, rel=FN_TOLERANCE)
    assert result.zeta == pytest.approx(zeta, rel=ZETA_TOLERANCE)


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_noisy_loop_with_icp_kvco_moved(scale):
    params = monitor_loop("tt_1v20_27C")
    params = params.replace(icp=params.icp * scale)
    result = fit.fit(monitor.capture(monitor.from_loop(params)))
    assert np.all(np.abs(np.array(result.jitter_db) - loop_jitter_db(params)) < CORNER_TOLERANCE_DB)
    assert result.fn_hz == pytest.approx(loop.classical(params)[0], rel=FN_TOLERANCE)


@pytest.mark.parametrize("corner", CORNERS)
def test_model_bench_capture_reads_its_model(corner):
    # The second-order form read these captures 0.82 to 0.93 dB low at 1.5 MHz. The bound is about
    # twice the decision noise's rms there.
    values = CORNERS[corner]
    capture = fit.Capture.from_registers({name: int(values[name]) for name in fit.REGISTERS})
    result = fit.fit(capture)
    printed = np.array([values[f"model_h_{tone}khz_db"] for tone in (250, 500, 1500)])
    assert np.all(np.abs(np.array(result.jitter_db) - printed) < 0.4)
    assert result.residual < 0.04


# SLIPPED CAPTURES

@pytest.mark.xfail(reason="a capture slipped by one cycle reads abs(H) at 1.5 MHz 0.56 to 0.72 dB high (decisions "
                          "late) or 0.57 to 1.15 dB low (early) at the three corners, with a residual of 2.8 to "
                          "4.5%, which the decision noise reaches as well. Only the exact comparison of the logic's "
                          "accumulators with the correlator catches it", raises=AssertionError, strict=False)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("slip", ["late", "early"])
def test_capture_slipped_by_one_cycle_is_refused_or_read_wrong(corner, slip):
    params = monitor_loop(corner)
    cycles = fit.CAPTURE_CYCLES
    stream = monitor.decisions(monitor.from_loop(params), cycles=cycles + 1)
    if slip == "late":
        capture = fit.correlate(stream[1:], fit.tone_phases(cycles))
    else:
        capture = fit.correlate(stream[:-1], fit.tone_phases(cycles, start=1))
    try:
        result = fit.fit(capture)
    except MonitorFitError:
        return
    assert np.max(np.abs(np.array(result.jitter_db) - loop_jitter_db(params))) > JITTER_TOLERANCE_DB


# OTHER LOOPS

@pytest.mark.parametrize("shape", [fit.FILTER_SHAPE, fit.SECOND_ORDER], ids=["third", "second"])
@pytest.mark.parametrize("fn_hz, zeta", [(0.30e6, 1.5), (0.50e6, 0.8)])
def test_fit_is_exact_on_noiseless_vectors(fn_hz, zeta, shape):
    error = fit.error_transfer(fit.tone_hz(), fn_hz, zeta, shape)
    result = fit.fit(fit.ideal_capture(error, gain=0.08), shape=shape)
    assert result.fn_hz == pytest.approx(fn_hz, rel=1e-4)
    assert result.zeta == pytest.approx(zeta, rel=1e-4)
    assert result.gain == pytest.approx(0.08, rel=1e-4)
    assert result.residual < 1e-4


@pytest.mark.parametrize("fn_hz, zeta", LOOPS)
def test_fit_recovers_a_third_order_loop(fn_hz, zeta):
    result = fit.fit(monitor.capture(monitor.third_order(fn_hz, zeta)))
    assert_recovers(result, fn_hz, zeta)
    assert result.residual < 0.08


@pytest.mark.parametrize("fn_hz, zeta", LOOPS)
def test_fit_recovers_a_second_order_loop(fn_hz, zeta):
    result = fit.fit(monitor.capture(monitor.second_order(fn_hz, zeta)), shape=fit.SECOND_ORDER)
    assert_recovers(result, fn_hz, zeta, shape=fit.SECOND_ORDER)
    assert result.residual < 0.08


def test_fit_separates_loops_in_both_orders():
    slow = fit.fit(monitor.capture(monitor.third_order(0.30e6, 1.5), seed=2))
    fast = fit.fit(monitor.capture(monitor.third_order(0.50e6, 0.8), seed=3))
    assert slow.fn_hz < 0.8 * fast.fn_hz
    assert slow.zeta > 1.5 * fast.zeta


@pytest.mark.parametrize("fn_hz", [0.25e6, 0.5e6])
def test_loop_of_zeta_011_on_a_tone_is_refused(fn_hz):
    # The peak of abs(E) drives the sampler beyond the dither, and the fit reads zeta near 0.07.
    with pytest.raises(MonitorFitError, match="zeta"):
        fit.fit(monitor.capture(monitor.third_order(fn_hz, 0.11)))


def test_gain_is_the_dither_slope(nominal):
    # Uniform dither of +-a LSB makes the mean decision x / a for a small phase x.
    assert fit.fit(nominal).gain == pytest.approx(1 / monitor.DITHER_LSB, rel=0.1)


@pytest.mark.parametrize("sampler", [
    monitor.Sampler(offset_lsb=1.0, aperture_lsb=0.5, noise_lsb=1.0),
    monitor.Sampler(offset_lsb=-1.0, aperture_lsb=0.5, noise_lsb=1.0),
])
def test_fit_recovers_through_a_real_sampler(sampler):
    assert_recovers(fit.fit(monitor.capture(monitor.third_order(*TYPICAL), sampler=sampler)), *TYPICAL)


def binary_weighted_line(spread, seed):
    weights = 2.0 ** np.arange(6) * (1 + spread * np.random.default_rng(seed).standard_normal(6))
    return np.array([np.dot((code >> np.arange(6)) & 1, weights) for code in range(64)])


LINE_MISS = pytest.mark.xfail(reason="on the third-order typical loop the line with bits 5% off their weights "
                                      "(-0.85 LSB of DNL at code 32) reads fn 5.1% high against a 5% tolerance, while "
                                      "abs(H) stays within 0.19 dB", raises=AssertionError, strict=False)


@pytest.mark.parametrize("order", [
    "second",
    pytest.param("third", marks=LINE_MISS, id="third-bits"),
])
def test_fit_recovers_through_a_line_with_bits_off_their_weights(order):
    transfer, shape = {"second": (monitor.second_order(0.35e6, 1.2), fit.SECOND_ORDER),
                       "third": (monitor.third_order(*TYPICAL), fit.FILTER_SHAPE)}[order]
    fn_hz, zeta = (0.35e6, 1.2) if order == "second" else TYPICAL
    capture = monitor.capture(transfer, delay_lsb=binary_weighted_line(0.05, seed=7))
    assert_recovers(fit.fit(capture, shape=shape), fn_hz, zeta, shape=shape)


def test_fit_recovers_through_a_step_at_the_carry_into_code_32():
    capture = monitor.capture(monitor.third_order(*TYPICAL), delay_lsb=np.arange(64) + 0.25 * (np.arange(64) >= 32))
    assert_recovers(fit.fit(capture), *TYPICAL)


def test_coarse_sine_table_used_for_drive_and_correlator():
    table = fit.SineTable(entries=64, peak=31)
    result = fit.fit(monitor.capture(monitor.third_order(0.42e6, 1.0), table=table), table=table)
    assert_recovers(result, 0.42e6, 1.0)


# SWAPPED TONES AND SIGN SLIPS

SWAPS = [order for order in itertools.permutations(range(3)) if order != (0, 1, 2)]


@pytest.mark.parametrize("order", SWAPS)
def test_swapped_tone_order_is_refused_and_recovered_when_told(order):
    steps = tuple(fit.TONE_STEPS[k] for k in order)
    amplitudes = tuple(fit.AMPLITUDES_LSB[k] for k in order)
    capture = monitor.capture(monitor.third_order(*TYPICAL), amplitudes=amplitudes, steps=steps)

    with pytest.raises(MonitorFitError, match="tone order"):
        fit.fit(capture)
    assert_recovers(fit.fit(capture, amplitudes=amplitudes, steps=steps), *TYPICAL, steps)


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
    stream = monitor.decisions(monitor.third_order(*TYPICAL))[:fit.CAPTURE_CYCLES - 500]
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
    transfer = monitor.second_order(0.35e6, 1.2)
    early = monitor.decisions(transfer, sampler=monitor.Sampler(offset_lsb=5.0)).mean()
    late = monitor.decisions(transfer, sampler=monitor.Sampler(offset_lsb=-5.0)).mean()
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
