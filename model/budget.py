import math

import numpy as np
from scipy import optimize, signal

from model import loop

BOLTZMANN = 1.380649e-23
BAND_HZ = (100e3, 50e6)
GRID_POINTS = 2001
REFERENCE_DBC = -150.0

# Every spectrum here is single-sided. Phase noise S_phi is in rad^2/Hz of the carrier that it
# belongs to, timing noise S_t in s^2/Hz, and L(f) = S_phi / 2 for small angles.


class BudgetError(ValueError):
    pass


# INPUT CHECKS

def _checked_spectrum(frequency_hz, density, name):
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != density.shape:
        raise BudgetError(f"{name}: need two or more frequencies and densities of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise BudgetError(f"{name}: spectrum holds NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{name}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise BudgetError(f"{name}: a power density cannot be negative")
    return frequency, density


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise BudgetError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{name} must be positive and finite, not {value}")
    return float(value)


def grid(band_hz=BAND_HZ, points=GRID_POINTS):
    low, high = band_hz
    if not 0 < low < high:
        raise BudgetError(f"band {band_hz} is not a rising pair of positive frequencies")
    return np.geomspace(low, high, points)


def on_grid(frequency_hz, density, target_hz, name="spectrum"):
    """Density interpolated in log-log onto TARGET_HZ, which must lie inside the given span."""
    frequency, density = _checked_spectrum(frequency_hz, density, name)
    target = np.asarray(target_hz, dtype=float)
    if target.min() < frequency[0] * (1 - 1e-9) or target.max() > frequency[-1] * (1 + 1e-9):
        raise BudgetError(f"{name}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                          f"not {target.min():g} to {target.max():g} Hz")
    floor = np.finfo(float).tiny
    log_density = np.interp(np.log(target), np.log(frequency), np.log(np.maximum(density, floor)))
    return np.exp(log_density)


# INTEGRATION

def rms(frequency_hz, density):
    """Square root of the density integrated over frequency, by the trapezoidal rule."""
    frequency, density = _checked_spectrum(frequency_hz, density, "integrand")
    return math.sqrt(np.trapezoid(density, frequency))


def jitter_from_phase(frequency_hz, phase_density, carrier_hz):
    """RMS jitter in seconds of a carrier with phase noise S_phi: sigma_phi / (2 pi f0)."""
    return rms(frequency_hz, phase_density) / (2 * math.pi * _positive(carrier_hz, "carrier"))


def phase_from_dbc(level_dbc):
    """S_phi in rad^2/Hz from L(f) in dBc/Hz."""
    level = np.asarray(level_dbc, dtype=float)
    if not np.all(np.isfinite(level)):
        raise BudgetError("phase noise level holds NaN or infinite values")
    if np.any(level > -20):
        raise BudgetError(f"phase noise above -20 dBc/Hz is not small-angle, or not in dBc/Hz: {level.max():g}")
    return 2 * 10 ** (level / 10)


def dbc_from_phase(phase_density):
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


def timing_from_phase(phase_density, carrier_hz):
    """S_t = S_phi / (2 pi f0)^2."""
    return np.asarray(phase_density, dtype=float) / (2 * math.pi * _positive(carrier_hz, "carrier")) ** 2


# LOOP

def open_loop_from_filter(frequency_hz, transimpedance, icp, kvco, ratio):
    """G = (Icp / 2 pi) Z (2 pi Kvco) / (s N) from a simulated filter Z (vctrl per pump ampere)."""
    frequency = np.asarray(frequency_hz, dtype=float)
    transimpedance = np.asarray(transimpedance, dtype=complex)
    if frequency.shape != transimpedance.shape or not np.all(np.isfinite(transimpedance)):
        raise BudgetError("filter transimpedance must be finite and match its frequencies")
    s = 2j * math.pi * frequency
    return (_positive(icp, "icp") / (2 * math.pi) * transimpedance * 2 * math.pi * _positive(kvco, "kvco")
            / (s * _positive(ratio, "ratio")))


def open_loop_from_parameters(params, frequency_hz):
    return loop.open_loop(params, 2j * math.pi * np.asarray(frequency_hz, dtype=float))


def transfers(open_loop_gain):
    """|H|^2 and |E|^2 with H = G / (1 + G), E = 1 / (1 + G)."""
    gain = np.asarray(open_loop_gain, dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise BudgetError("open-loop gain holds NaN or infinite values")
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


# SOURCES, EACH AS OUTPUT TIMING NOISE S_t IN s^2/Hz

def reference_timing(frequency_hz, h_squared, level_dbc=REFERENCE_DBC, reference_hz=125e6):
    """Reference phase noise, flat at LEVEL_DBC, through H."""
    phase = phase_from_dbc(np.full(np.shape(frequency_hz), level_dbc))
    return h_squared * timing_from_phase(phase, reference_hz)


def input_timing(h_squared, timing_density):
    """Timing noise at the PFD input (reference path, modulator) through H."""
    return h_squared * np.asarray(timing_density, dtype=float)


def pump_timing(h_squared, current_density, icp, reference_hz=125e6):
    """Pump output current noise S_i (A^2/Hz) as an input timing error i T_ref / Icp, through H."""
    scale = 1 / (_positive(reference_hz, "reference") * _positive(icp, "icp"))
    return h_squared * np.asarray(current_density, dtype=float) * scale**2


def vctrl_timing(frequency_hz, e_squared, voltage_density, kvco, carrier_hz):
    """Open-loop noise S_v on vctrl: S_phi = (Kvco / f)^2 S_v at the oscillator, through E."""
    frequency = np.asarray(frequency_hz, dtype=float)
    phase = (_positive(kvco, "kvco") / frequency) ** 2 * np.asarray(voltage_density, dtype=float)
    return e_squared * timing_from_phase(phase, carrier_hz)


def oscillator_timing(e_squared, phase_density, carrier_hz):
    """Free-running oscillator phase noise through E."""
    return e_squared * timing_from_phase(phase_density, carrier_hz)


def sampled_white_timing(sigma_s, rate_hz):
    """White timing noise of SIGMA_S per edge at RATE_HZ edges a second: 2 sigma^2 / rate."""
    sigma = float(sigma_s)
    if not math.isfinite(sigma) or sigma < 0:
        raise BudgetError(f"edge jitter must be finite and not negative, not {sigma_s}")
    return 2 * sigma**2 / _positive(rate_hz, "edge rate")


# OSCILLATOR PHASE NOISE FROM THE IMPULSE SENSITIVITY

def impulse_sensitivity(kick_times_s, kick_charge, crossing_times_s, period_s, windows):
    """Phase step per coulomb and phase of each kick from the zero crossings of one transient.

    WINDOWS is a list of (start, end) times, one before the first kick and one after every kick.
    Each window's crossings get their own straight line, because the oscillator's frequency still
    drifts slowly while its AC-coupled nodes settle. The step across kick k is the difference of
    the lines of windows k and k + 1 at the first crossing after the kick. A later crossing is a
    phase lag, so the step in radians of the oscillator is -2 pi dt / T.
    """
    kicks = np.asarray(kick_times_s, dtype=float)
    edges = np.asarray(crossing_times_s, dtype=float)
    period = _positive(period_s, "period")
    charge = float(kick_charge)
    if not math.isfinite(charge) or charge == 0:
        raise BudgetError(f"kick charge must be finite and non-zero, not {kick_charge}")
    if len(windows) != kicks.size + 1 or kicks.size < 4:
        raise BudgetError(f"need one window more than the {kicks.size} kicks, and four kicks or more")
    if not (np.all(np.isfinite(kicks)) and np.all(np.isfinite(edges))):
        raise BudgetError("kick and crossing times must be finite")

    # t = start + T m within each window
    lines = []
    for index, (start, end) in enumerate(windows):
        inside = edges[(edges >= start) & (edges < end)]
        if inside.size < 3:
            raise BudgetError(f"window {index} ({start:.4e} to {end:.4e} s) holds {inside.size} crossings")
        count = np.round((inside - inside[0]) / period)
        if np.any(np.diff(count) != 1):
            raise BudgetError(f"window {index} misses or doubles a crossing")
        slope, intercept = np.polyfit(count, inside, 1)
        if abs(slope / period - 1) > 0.02:
            raise BudgetError(f"window {index} runs at a period of {slope:.4e} s, not near {period:.4e} s")
        lines.append((intercept, slope))

    phase_step, kick_phase = [], []
    for kick, (before_start, before_period), (after_start, after_period) in zip(kicks, lines[:-1], lines[1:]):
        cycles = (kick - before_start) / before_period
        predicted = before_start + before_period * math.ceil(cycles)
        actual = after_start + after_period * round((predicted - after_start) / after_period)
        phase_step.append(-2 * math.pi * (actual - predicted) / before_period)
        kick_phase.append(2 * math.pi * (cycles % 1.0))
    kick_phase, phase_step = np.array(kick_phase), np.array(phase_step)
    order = np.argsort(kick_phase)
    return kick_phase[order], phase_step[order] / charge, float(np.mean([line[1] for line in lines]))


def periodic_mean(phase, values):
    """Mean over one cycle of samples at PHASE (radians, sorted), by the trapezoidal rule with wrap."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape or phase.size < 2:
        raise BudgetError("phase and values must be equal-length arrays of two samples or more")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise BudgetError("phase and values must be finite")
    if np.any(np.diff(phase) <= 0) or phase[0] < 0 or phase[-1] >= 2 * math.pi:
        raise BudgetError("phases must rise within one cycle")
    closed_phase = np.append(phase, phase[0] + 2 * math.pi)
    closed_values = np.append(values, values[0])
    return float(np.trapezoid(closed_values, closed_phase) / (2 * math.pi))


def periodic_interp(phase, samples_phase, samples):
    closed_phase = np.concatenate([samples_phase - 2 * math.pi, samples_phase, samples_phase + 2 * math.pi])
    closed = np.concatenate([samples, samples, samples])
    return np.interp(phase, closed_phase, closed)


def oscillator_phase_noise(frequency_hz, sensitivity_phase, sensitivity, bias_phase, white_density,
                           low_density=None):
    """S_phi(f) = [mean(h^2 S_w) + mean(|h| sqrt(S_low(f) - S_w))^2] / (2 pi f)^2.

    h is the impulse sensitivity in rad/C. S_w (A^2/Hz) is the differential short-circuit noise
    current near the carrier at each bias point of the cycle, which every harmonic of h folds down.
    S_low (bias points by offset frequency) adds the noise near DC above that floor, mostly flicker,
    which only the mean of h times the noise's own modulation converts. .noise gives no sign for
    that modulation, so |h| takes its place, which bounds the flicker term from above.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    bias_phase = np.asarray(bias_phase, dtype=float)
    white = np.asarray(white_density, dtype=float)
    if white.shape != bias_phase.shape or not np.all(np.isfinite(white)) or np.any(white < 0):
        raise BudgetError("white noise densities must be finite, not negative, one a bias point")
    h = np.asarray(sensitivity, dtype=float)
    on_kicks = periodic_interp(np.asarray(sensitivity_phase), bias_phase, white)
    total = np.full(frequency.shape, periodic_mean(sensitivity_phase, h**2 * on_kicks))
    if low_density is not None:
        low = np.asarray(low_density, dtype=float)
        if low.shape != (bias_phase.size, frequency.size) or not np.all(np.isfinite(low)):
            raise BudgetError("low-frequency densities must be finite, bias points by frequencies")
        excess = np.sqrt(np.maximum(low - white[:, None], 0.0))
        for column in range(frequency.size):
            mean = periodic_mean(sensitivity_phase,
                                 np.abs(h) * periodic_interp(np.asarray(sensitivity_phase), bias_phase, excess[:, column]))
            total[column] += mean**2
    return total / (2 * math.pi * frequency) ** 2


def pushed_phase_noise(frequency_hz, current_density, pushing_hz_per_a):
    """A slow current noise that moves the frequency by K Hz/A: S_phi = K^2 S_i / f^2."""
    frequency = np.asarray(frequency_hz, dtype=float)
    pushing = float(pushing_hz_per_a)
    if not math.isfinite(pushing):
        raise BudgetError(f"pushing must be finite, not {pushing_hz_per_a}")
    return pushing**2 * np.asarray(current_density, dtype=float) / frequency**2


# MODULATOR

def mash_sequence(ratio_frac, cycles, dither=True, acc_bits=20):
    """MASH 1-1-1 outputs (-3 to +4), cycle for cycle with the logic, LSB dither from its LFSR."""
    modulus = 1 << acc_bits
    if not 0 <= ratio_frac < modulus or cycles < 1:
        raise BudgetError(f"fraction {ratio_frac} or cycle count {cycles} out of range")
    acc1 = acc2 = acc3 = 0
    carry2_d = carry3_d = carry3_dd = 0
    lfsr = 1
    out = np.empty(cycles, dtype=int)
    for index in range(cycles):
        dither_bit = lfsr & 1 if dither else 0
        sum1 = acc1 + ratio_frac + dither_bit
        sum2 = acc2 + sum1 % modulus
        sum3 = acc3 + sum2 % modulus
        carry1, carry2, carry3 = sum1 // modulus, sum2 // modulus, sum3 // modulus
        out[index] = carry1 + carry2 - carry2_d + carry3 - 2 * carry3_d + carry3_dd
        acc1, acc2, acc3 = sum1 % modulus, sum2 % modulus, sum3 % modulus
        carry2_d, carry3_dd, carry3_d = carry2, carry3_d, carry3
        if dither:
            lfsr = ((lfsr << 1) | (((lfsr >> 22) ^ (lfsr >> 17)) & 1)) & ((1 << 23) - 1)
    return out


def divider_phase_error(outputs, vco_period_s):
    """fb edge lateness in seconds: the running sum of (N - mean N) VCO periods."""
    outputs = np.asarray(outputs, dtype=float)
    return _positive(vco_period_s, "VCO period") * np.cumsum(outputs - outputs.mean())


def pump_equivalent_error(lateness_s, curve_lateness_s, curve_charge, icp):
    """Input timing error Q(dt) / Icp seen through the pump's charge curve, at the lock offset.

    The loop settles where the mean charge a cycle is zero, so the sequence is shifted by the
    offset that makes it so before it is folded through the curve.
    """
    curve_x = np.asarray(curve_lateness_s, dtype=float)
    curve_q = np.asarray(curve_charge, dtype=float)
    lateness = np.asarray(lateness_s, dtype=float)
    if curve_x.size < 3 or curve_x.shape != curve_q.shape or np.any(np.diff(curve_x) <= 0):
        raise BudgetError("the charge curve needs three or more points at rising lateness")
    if not (np.all(np.isfinite(curve_q)) and np.all(np.isfinite(lateness))):
        raise BudgetError("charge curve and lateness must be finite")

    def charge(shift):
        return np.interp(lateness + shift, curve_x, curve_q)

    span = (curve_x[0] - lateness.min(), curve_x[-1] - lateness.max())
    if span[0] >= span[1]:
        raise BudgetError(f"the curve spans {curve_x[0]:.3g} to {curve_x[-1]:.3g} s, less than the "
                          f"sequence's {np.ptp(lateness):.3g} s")
    try:
        shift = optimize.brentq(lambda value: charge(value).mean(), *span, xtol=1e-16)
    except ValueError:
        raise BudgetError("the pump's mean charge does not cross zero over the curve") from None
    return charge(shift) / _positive(icp, "icp"), shift


def sequence_density(values, rate_hz, segment=8192):
    """Single-sided density of a sequence sampled at RATE_HZ, by Welch's method (units^2/Hz)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 4 * segment or not np.all(np.isfinite(values)):
        raise BudgetError(f"need {4 * segment} finite samples or more, not {values.size}")
    frequency, density = signal.welch(values - values.mean(), fs=_positive(rate_hz, "rate"),
                                      window="hann", nperseg=segment, detrend=False)
    return frequency[1:], density[1:]


# NGSPICE NOISE FILES

def read_noise_raw(path):
    """Frequencies and densities (V/sqrt(Hz)) of every vector in an ngspice ASCII noise raw file."""
    try:
        text = open(path, encoding="utf-8", errors="replace").read()
    except OSError as bad:
        raise BudgetError(f"cannot read {path}: {bad}") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise BudgetError(f"{path}: no Values section")
    names, points = [], None
    lines = head.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        if line.startswith("Variables:"):
            for entry in lines[index + 1:]:
                fields = entry.strip("\n").split("\t")
                if len(fields) < 3:
                    break
                names.append(fields[2])
            break
    if not names or not points:
        raise BudgetError(f"{path}: no variables or points")
    numbers = body.split()
    expected = points * (len(names) + 1)
    if len(numbers) != expected:
        raise BudgetError(f"{path}: {len(numbers)} numbers where {expected} belong")
    try:
        table = np.array(numbers, dtype=float).reshape(points, len(names) + 1)[:, 1:]
    except ValueError as bad:
        raise BudgetError(f"{path}: {bad}") from None
    if names[0] != "frequency":
        raise BudgetError(f"{path}: first vector is {names[0]}, not frequency")
    return table[:, 0], dict(zip(names[1:], table[:, 1:].T))


def device_totals(vectors):
    """Each device's own total from the onoise_ vectors, leaving out its partial sources."""
    names = {name[len("onoise_"):] for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        parts = name.split("_")
        if any("_".join(parts[:cut]) in names for cut in range(1, len(parts))):
            continue
        totals[name] = vectors["onoise_" + name]
    if not totals:
        raise BudgetError("no per-device noise vectors")
    return totals


def group_density(vectors, prefixes, scale=1.0):
    """Summed power density of the devices whose instance path starts with one of PREFIXES."""
    totals = device_totals(vectors)
    chosen = [values for name, values in totals.items()
              if any(name.split(".", 1)[-1].startswith(prefix) for prefix in prefixes)]
    if not chosen:
        raise BudgetError(f"no noise vectors under {', '.join(prefixes)}")
    power = np.sum(np.square(chosen), axis=0)
    if not np.all(np.isfinite(power)):
        raise BudgetError(f"noise under {', '.join(prefixes)} holds NaN or infinite values")
    return power * scale**2
