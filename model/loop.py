import dataclasses
import math

import numpy as np
from scipy import linalg, optimize, signal

MONITOR_TONES_HZ = (0.25e6, 0.5e6, 1.5e6)
SWEEP_HZ = (1e3, 1e9)
SWEEP_POINTS = 6001
# Polynomials are kept in s / TIME_SCALE so that their coefficients stay near unity.
TIME_SCALE = 2 * math.pi * 1e6


class LoopModelError(ValueError):
    pass


# PARAMETERS

STRICTLY_POSITIVE = ("icp", "kvco", "r1", "c1", "ratio")  # c2, r3 and c3 may be 0 for a reduced loop

@dataclasses.dataclass(frozen=True)
class LoopParameters:
    icp: float    # A, pump current
    kvco: float   # Hz/V, oscillator gain at the lock point
    r1: float     # ohm, zero resistor
    c1: float     # F, integrating capacitor
    c2: float     # F, ripple capacitor on vcp, 0 for a second-order loop
    r3: float     # ohm, third-pole resistor from vcp to vctrl
    c3: float     # F, third-pole capacitor on vctrl, 0 for a second-order loop
    ratio: float  # feedback division ratio N

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise LoopModelError(f"{field.name} is not a number: {value!r}")
            if not math.isfinite(value):
                raise LoopModelError(f"{field.name} is {value}")
            if value < 0 or (value == 0 and field.name in STRICTLY_POSITIVE):
                raise LoopModelError(f"{field.name} cannot be {value}")

    @classmethod
    def from_mapping(cls, values):
        names = [field.name for field in dataclasses.fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise LoopModelError(f"loop parameters lack {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise LoopModelError(f"unknown loop parameters {', '.join(unknown)}")
        return cls(**{name: values[name] for name in names})

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


# TRANSFER FUNCTIONS
# Phase is in radians of the reference (one reference period is 2 pi). The PFD and pump give
# Icp / 2 pi amperes a radian, the oscillator 2 pi Kvco rad/s a volt, and the divider 1 / N.

def pfd_gain(params):
    return params.icp / (2 * math.pi)


def vco_gain(params):
    return 2 * math.pi * params.kvco


def filter_impedance(params, s):
    """Voltage on vcp per ampere of pump current."""
    s = np.asarray(s, dtype=complex)
    admittance = (s * params.c1 / (1 + s * params.r1 * params.c1)
                  + s * params.c2
                  + s * params.c3 / (1 + s * params.r3 * params.c3))
    return 1 / admittance


def filter_transimpedance(params, s):
    """Voltage on vctrl per ampere of pump current, Z(s) through the third pole."""
    s = np.asarray(s, dtype=complex)
    return filter_impedance(params, s) / (1 + s * params.r3 * params.c3)


def open_loop(params, s):
    """G(s) = Kpd Z(s) Kv / (s N)."""
    s = np.asarray(s, dtype=complex)
    return pfd_gain(params) * filter_transimpedance(params, s) * vco_gain(params) / (s * params.ratio)


def jitter_transfer(params, frequency_hz):
    """H = G / (1 + G), reference phase to feedback phase."""
    gain = open_loop(params, 2j * math.pi * np.asarray(frequency_hz, dtype=float))
    return gain / (1 + gain)


def error_transfer(params, frequency_hz):
    """E = 1 / (1 + G), reference phase to phase error."""
    gain = open_loop(params, 2j * math.pi * np.asarray(frequency_hz, dtype=float))
    return 1 / (1 + gain)


def open_loop_polynomials(params):
    """Numerator and denominator of G in p = s / TIME_SCALE, highest power first.

    Z to vctrl is (1 + s R1 C1) / (s [C1 b + C2 a b + C3 a]) with a = 1 + s R1 C1 and
    b = 1 + s R3 C3, so G = K (1 + s T1) / (s^2 (Ct + s B1 + s^2 B2)).
    """
    w = TIME_SCALE
    t1 = params.r1 * params.c1
    t3 = params.r3 * params.c3
    gain = pfd_gain(params) * vco_gain(params) / params.ratio
    total = params.c1 + params.c2 + params.c3
    b1 = params.c1 * t3 + params.c2 * (t1 + t3) + params.c3 * t1
    b2 = params.c2 * t1 * t3
    numerator = np.array([gain * t1 * w, gain])
    denominator = np.array([b2 * w**4, b1 * w**3, total * w**2, 0.0, 0.0])
    scale = total * w**2
    return np.trim_zeros(numerator / scale, "f"), np.trim_zeros(denominator / scale, "f")


def closed_loop_polynomials(params):
    """(H numerator, E numerator, common denominator) in p = s / TIME_SCALE."""
    numerator, denominator = open_loop_polynomials(params)
    characteristic = np.polyadd(denominator, numerator)
    return numerator, denominator, characteristic


# BANDWIDTH AND PEAKING

def _magnitude_db(params, frequency_hz):
    return 20 * np.log10(np.abs(jitter_transfer(params, frequency_hz)))


def _sweep(params):
    frequency = np.geomspace(*SWEEP_HZ, SWEEP_POINTS)
    return frequency, _magnitude_db(params, frequency)


def bandwidth_hz(params):
    """Frequency where |H| first falls through -3 dB."""
    frequency, level = _sweep(params)
    limit = 20 * math.log10(1 / math.sqrt(2))
    below = np.nonzero(level < limit)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopModelError(f"|H| does not fall through -3 dB between {SWEEP_HZ[0]:g} and {SWEEP_HZ[1]:g} Hz")
    index = below[0]
    root = optimize.brentq(lambda log_f: _magnitude_db(params, 10**log_f) - limit,
                           math.log10(frequency[index - 1]), math.log10(frequency[index]), xtol=1e-12)
    return 10**root


def peak(params):
    """Frequency and height in dB of the largest |H|."""
    frequency, level = _sweep(params)
    index = int(np.argmax(level))
    if index in (0, frequency.size - 1):
        return float(frequency[index]), float(max(level[index], 0.0))
    found = optimize.minimize_scalar(lambda log_f: -_magnitude_db(params, 10**log_f),
                                     bounds=(math.log10(frequency[index - 1]), math.log10(frequency[index + 1])),
                                     method="bounded", options={"xatol": 1e-10})
    return float(10**found.x), float(max(-found.fun, level[index]))


def peaking_db(params):
    return peak(params)[1]


def sampled_figures(frequency_hz, gain):
    """Bandwidth and peaking in dB from samples of the open-loop gain, for a filter known only by its sweep.

    The -3 dB point is interpolated in log frequency between the samples that straddle it.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 10:
        raise LoopModelError("need ten or more samples of frequency and gain of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopModelError("samples must be finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopModelError("sample frequencies must be positive and rising")
    level = 20 * np.log10(np.abs(gain / (1 + gain)))
    limit = 20 * math.log10(1 / math.sqrt(2))
    below = np.nonzero(level < limit)[0]
    if below.size == 0 or below[0] == 0:
        raise LoopModelError("the samples do not show |H| falling through -3 dB")
    index = below[0]
    share = (level[index - 1] - limit) / (level[index - 1] - level[index])
    log_f = np.log10(frequency[index - 1]) + share * np.log10(frequency[index] / frequency[index - 1])
    return float(10**log_f), float(max(level.max(), 0.0))


def worse_in_window(values, low, high):
    """The value with the least margin to the window LOW to HIGH, or the farthest outside it."""
    values = [float(value) for value in values]
    if not values:
        raise LoopModelError("no value to judge")
    if not all(math.isfinite(value) for value in values):
        raise LoopModelError(f"values {values} are not all finite")
    return min(values, key=lambda value: min(value - low, high - value))


# SECOND-ORDER FIGURES

def classical(params):
    """Natural frequency in Hz and damping of the loop with C2 and C3 left out."""
    omega_n = math.sqrt(pfd_gain(params) * vco_gain(params) / (params.ratio * params.c1))
    zeta = omega_n * params.r1 * params.c1 / 2
    return omega_n / (2 * math.pi), zeta


# PHASE STEP

def phase_step_response(params, times_s, step_s):
    """Reference-to-feedback phase error, in seconds, after the reference steps by STEP_S at t = 0.

    The error is E(s) times the step, so it starts at STEP_S and dies away. Times before the
    step give 0.
    """
    times = np.asarray(times_s, dtype=float)
    if not np.all(np.isfinite(times)):
        raise LoopModelError("phase-step times must be finite")
    if not isinstance(step_s, (int, float, np.floating)) or not math.isfinite(step_s):
        raise LoopModelError(f"phase step must be a finite number of seconds, not {step_s!r}")

    # E(p) / p is strictly proper because E has a double zero at the origin, so the step response
    # of E is the impulse response of E / p, a state-space exponential.
    _, error_numerator, characteristic = closed_loop_polynomials(params)
    reduced = np.polydiv(error_numerator, np.array([1.0, 0.0]))[0]
    a, b, c, _ = signal.tf2ss(reduced, characteristic)
    response = np.zeros(times.shape)
    for index, t in np.ndenumerate(times):
        if t >= 0:
            response[index] = (c @ linalg.expm(a * t * TIME_SCALE) @ b).item()
    return step_s * response


# MONITOR

def monitor_prediction(params, tones_hz=MONITOR_TONES_HZ):
    """|1 - E| at each tone, the jitter transfer that the monitor measures."""
    return {tone: float(abs(1 - error_transfer(params, tone))) for tone in tones_hz}


def summary(params):
    fn, zeta = classical(params)
    peak_hz, peak_db = peak(params)
    return {
        "bandwidth_hz": bandwidth_hz(params),
        "peaking_db": peak_db,
        "peak_hz": peak_hz,
        "fn_hz": fn,
        "zeta": zeta,
        "monitor": monitor_prediction(params),
    }
