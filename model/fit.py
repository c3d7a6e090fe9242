import dataclasses
import math

import numpy as np
from scipy import optimize

REFERENCE_HZ = 125e6
CAPTURE_CYCLES = 128_000
PHASE_MODULUS = 500       # phase counts a turn, one period of the slowest tone
TONE_STEPS = (1, 2, 6)    # phase counts a cycle, so 0.25, 0.5 and 1.5 MHz
AMPLITUDES_LSB = (7, 3, 2)
REGISTERS = ("MON_I0", "MON_Q0", "MON_I1", "MON_Q1", "MON_I2", "MON_Q2")

# Start grid of the fit, wide enough to hold every corner's loop with room on each side.
START_FN_HZ = np.geomspace(0.1e6, 2e6, 27)
START_ZETA = np.geomspace(0.3, 4.0, 19)
FIT_FN_HZ = (0.05e6, 5e6)
FIT_ZETA = (0.1, 10.0)

# Decision noise of a 128,000-cycle capture leaves up to about 6% of the tone vectors unfitted, and
# under 4% on the corners' loops. Tones in the wrong order leave 20% or more, and a sign slip or
# swap of I and Q about 40% or more.
RESIDUAL_LIMIT = 0.12


class MonitorFitError(ValueError):
    pass


# SINE TABLE

@dataclasses.dataclass(frozen=True)
class SineTable:
    entries: int = 500  # points a turn, one a phase count by default
    peak: int = 256

    def __post_init__(self):
        for name, value, low in (("entries", self.entries, 4), ("peak", self.peak, 3)):
            if isinstance(value, bool) or not isinstance(value, int) or value < low:
                raise MonitorFitError(f"sine table {name} must be a whole number of at least {low}, not {value!r}")
        if self.entries % 4:
            raise MonitorFitError(f"sine table entries must be a multiple of 4, not {self.entries}")

    def _values(self, function, counts):
        angle = 2 * np.pi * np.arange(self.entries) / self.entries
        values = np.rint(self.peak * function(angle)).astype(np.int64)
        return values[(np.asarray(counts, dtype=np.int64) * self.entries) // PHASE_MODULUS]

    def cos(self, counts):
        return self._values(np.cos, counts)

    def sin(self, counts):
        return self._values(np.sin, counts)


def tone_hz(steps=TONE_STEPS):
    return np.array([step * REFERENCE_HZ / PHASE_MODULUS for step in steps])


def tone_phases(cycles, steps=TONE_STEPS, start=0):
    """Phase counts of each tone's accumulator, one row a tone, one column a reference cycle."""
    n = np.arange(start, start + cycles, dtype=np.int64)
    return np.array([(step * n) % PHASE_MODULUS for step in steps])


# CORRELATOR

@dataclasses.dataclass(frozen=True)
class Capture:
    i: tuple
    q: tuple
    cycles: int

    @classmethod
    def from_registers(cls, registers, cycles=CAPTURE_CYCLES):
        """Capture from MON_I0 to MON_Q2, read either signed or as unsigned 32-bit words."""
        missing = [name for name in REGISTERS if name not in registers]
        if missing:
            raise MonitorFitError(f"capture lacks {', '.join(missing)}")
        values = {}
        for name in REGISTERS:
            value = registers[name]
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise MonitorFitError(f"{name} is not a whole number: {value!r}")
            if not -2**31 <= value < 2**32:
                raise MonitorFitError(f"{name} = {value} does not fit a 32-bit register")
            values[name] = int(value) - 2**32 if value >= 2**31 else int(value)
        return cls(i=tuple(values[name] for name in REGISTERS[0::2]),
                   q=tuple(values[name] for name in REGISTERS[1::2]),
                   cycles=cycles)


def correlate(decisions, phases, table=SineTable()):
    """Accumulate +-cos and +-sin of each tone's phase with the sampler's decisions.

    A decision is +1 when fb rose before ref_d and -1 otherwise.
    """
    decisions = np.asarray(decisions)
    phases = np.asarray(phases)
    if decisions.ndim != 1:
        raise MonitorFitError("decisions must be a one-dimensional stream")
    if phases.ndim != 2 or phases.shape[1] != decisions.size:
        raise MonitorFitError(f"{decisions.size} decisions against tone phases of shape {phases.shape}")
    if not np.issubdtype(phases.dtype, np.integer):
        raise MonitorFitError("tone phases must be integer phase counts")
    if decisions.dtype.kind not in "iuf" or not np.all(np.isin(decisions, (-1, 1))):
        raise MonitorFitError("every decision must be +1 or -1")

    sign = decisions.astype(np.int64)
    i = tuple(int(np.dot(sign, table.cos(row))) for row in phases)
    q = tuple(int(np.dot(sign, table.sin(row))) for row in phases)
    return Capture(i=i, q=q, cycles=decisions.size)


# ERROR TRANSFER

@dataclasses.dataclass(frozen=True)
class FilterShape:
    """The filter's ratios that the fit holds, each against C1 or R1 C1."""
    c2: float  # C2 / C1
    c3: float  # C3 / C1
    t3: float  # R3 C3 / R1 C1

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                    or not math.isfinite(value) or value < 0:
                raise MonitorFitError(f"filter ratio {field.name} must be finite and at least 0, not {value!r}")

    @classmethod
    def from_parts(cls, r1, c1, c2, r3, c3):
        return cls(c2=c2 / c1, c3=c3 / c1, t3=r3 * c3 / (r1 * c1))


# Filter as designed. Its resistors and capacitors are ratio-matched, so the ratios hold at every
# corner while R1 C1 moves.
FILTER_R1 = 11.7e3
FILTER_C1 = 93e-12
FILTER_C2 = 1.2e-12
FILTER_R3 = 5.9e3
FILTER_C3 = 0.9e-12
# The varactors load vctrl through their channel by 0.72 pF at typical, nearly C3 again, so the
# third pole sits near 17 MHz instead of 30 MHz. This load is not ratio-matched. The fit takes the
# typical value, and each corner's measured filter moves the fitted abs(H) by 0.08 dB at most.
VCTRL_LOAD = 0.72e-12

FILTER_SHAPE = FilterShape.from_parts(FILTER_R1, FILTER_C1, FILTER_C2, FILTER_R3, FILTER_C3 + VCTRL_LOAD)
SECOND_ORDER = FilterShape(c2=0.0, c3=0.0, t3=0.0)


def error_transfer(frequency_hz, fn_hz, zeta, shape=FILTER_SHAPE):
    """E = 1 / (1 + G), reference phase to phase error, of the loop with the filter SHAPE.

    fn and zeta are the classical figures of the loop without C2 and C3, wn^2 = Kpd Kv / (N C1)
    and zeta = wn R1 C1 / 2. With u = s / wn, G = (1 + 2 zeta u) / (u^2 D) and
    D = 1 + c2 + c3 + 2 zeta u (t3 + c2 (1 + t3) + c3) + 4 zeta^2 u^2 c2 t3.
    """
    u = 1j * np.asarray(frequency_hz, dtype=float) / fn_hz
    tau = 2 * zeta * u
    spread = shape.t3 + shape.c2 * (1 + shape.t3) + shape.c3
    d = 1 + shape.c2 + shape.c3 + tau * spread + tau**2 * shape.c2 * shape.t3
    return u**2 * d / (u**2 * d + 1 + tau)


def second_order_error(frequency_hz, fn_hz, zeta):
    """E = s^2 / (s^2 + 2 zeta wn s + wn^2)."""
    return error_transfer(frequency_hz, fn_hz, zeta, SECOND_ORDER)


def _checked(capture, amplitudes, steps):
    if not isinstance(capture, Capture):
        raise MonitorFitError(f"expected a Capture, got {type(capture).__name__}")
    if isinstance(capture.cycles, bool) or not isinstance(capture.cycles, (int, np.integer)):
        raise MonitorFitError(f"capture length {capture.cycles!r} is not a cycle count")
    if capture.cycles != CAPTURE_CYCLES:
        raise MonitorFitError(f"capture of {capture.cycles} cycles, {CAPTURE_CYCLES} expected")

    count = len(steps)
    if count != 3 or len(amplitudes) != count:
        raise MonitorFitError(f"{len(steps)} tones and {len(amplitudes)} amplitudes, 3 of each expected")
    if len(set(steps)) != count or not all(isinstance(step, (int, np.integer)) and 0 < step < PHASE_MODULUS / 2
                                            for step in steps):
        raise MonitorFitError(f"tone steps {tuple(steps)} must be distinct whole counts under {PHASE_MODULUS // 2}")
    if len(capture.i) != count or len(capture.q) != count:
        raise MonitorFitError(f"{len(capture.i)} I and {len(capture.q)} Q accumulators, {count} of each expected")

    values = []
    for value in (*capture.i, *capture.q, *amplitudes):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise MonitorFitError(f"{value!r} is not a number")
        if not math.isfinite(value):
            raise MonitorFitError(f"capture or amplitude holds {value}")
        values.append(float(value))
    i, q, amplitude = (np.array(values[k * count:(k + 1) * count]) for k in range(3))
    if np.any(amplitude <= 0):
        raise MonitorFitError(f"tone amplitudes must be positive, not {tuple(amplitudes)}")
    return i, q, amplitude


def measured_error(capture, amplitudes=AMPLITUDES_LSB, steps=TONE_STEPS, table=SineTable()):
    """Gain times E at each tone, the gain being the mean decision's slope per LSB at the sampler.

    A drive A sin(theta) reaches the sampler as A |E| sin(theta + arg E), so Q carries cos(arg E)
    and I carries sin(arg E).
    """
    i, q, amplitude = _checked(capture, amplitudes, steps)
    return (q + 1j * i) / (capture.cycles / 2 * table.peak * amplitude)


def ideal_capture(error, gain, amplitudes=AMPLITUDES_LSB, table=SineTable()):
    """Accumulators that a noiseless capture would hold for the values of E at the tones."""
    scale = CAPTURE_CYCLES / 2 * table.peak * gain * np.asarray(amplitudes, dtype=float)
    error = np.asarray(error, dtype=complex)
    return Capture(i=tuple(int(v) for v in np.rint(scale * error.imag)),
                   q=tuple(int(v) for v in np.rint(scale * error.real)),
                   cycles=CAPTURE_CYCLES)


# FIT

@dataclasses.dataclass(frozen=True)
class MonitorFit:
    fn_hz: float
    zeta: float
    gain: float                  # mean decision per LSB at the sampler
    residual: float              # rms misfit over rms tone vector
    tones_hz: tuple
    error: tuple                 # measured E at each tone, gain divided out
    jitter_db: tuple             # measured |1 - E| at each tone
    model_jitter_db: tuple       # |1 - E| of the fitted loop


# Each tone's vector is scaled back by its amplitude, so every residual carries the same decision
# noise (that of one accumulator) whatever the tone's drive.
def _residuals(parameters, frequency, amplitude, target, shape):
    fn, zeta, gain = np.exp(parameters)
    misfit = target - gain * amplitude * error_transfer(frequency, fn, zeta, shape)
    return np.concatenate([misfit.real, misfit.imag])


def _start(frequency, amplitude, target, shape):
    fn, zeta = np.meshgrid(START_FN_HZ, START_ZETA, indexing="ij")
    model = amplitude * error_transfer(frequency, fn[..., None], zeta[..., None], shape)
    gain = np.sum((np.conj(model) * target).real, axis=-1) / np.sum(np.abs(model)**2, axis=-1)
    misfit = np.sum(np.abs(target - gain[..., None] * model)**2, axis=-1)
    misfit[gain <= 0] = np.inf
    if not np.any(np.isfinite(misfit)):
        raise MonitorFitError("no start point gives a positive gain")
    best = np.unravel_index(np.argmin(misfit), misfit.shape)
    return np.log([fn[best], zeta[best], gain[best]])


def fit(capture, amplitudes=AMPLITUDES_LSB, steps=TONE_STEPS, table=SineTable(), shape=FILTER_SHAPE):
    """fn, zeta and gain of the loop's error transfer from a monitor capture.

    The filter's ratios are held at SHAPE, and fn and zeta are the classical figures of the loop
    (model.loop.classical). STEPS and AMPLITUDES list the tones in the order of the capture's
    accumulators. fn, zeta and the gain are fitted as logarithms to keep them positive, because a
    negative zeta fits I of the wrong sign exactly.
    """
    if not isinstance(shape, FilterShape):
        raise MonitorFitError(f"expected a FilterShape, got {type(shape).__name__}")
    vector = measured_error(capture, amplitudes, steps, table)
    if not np.any(vector):
        raise MonitorFitError("every accumulator is zero")
    frequency = tone_hz(steps)
    amplitude = np.asarray(amplitudes, dtype=float)
    target = vector * amplitude

    # LEVENBERG-MARQUARDT
    # A capture that no loop explains drives fn or zeta off to a bound of the float range, so
    # overflow there is expected and caught by the acceptance below.
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        result = optimize.least_squares(_residuals, _start(frequency, amplitude, target, shape), method="lm",
                                        args=(frequency, amplitude, target, shape), xtol=1e-12, ftol=1e-12)
        fn, zeta, gain = (float(value) for value in np.exp(result.x))
        residual = float(np.linalg.norm(result.fun) / np.linalg.norm(target))

    # ACCEPTANCE
    if not residual <= RESIDUAL_LIMIT:
        raise MonitorFitError(
            f"fit misses the tones by {residual:.0%} (limit {RESIDUAL_LIMIT:.0%}): wrong tone order, "
            f"a sign slip in I or Q, or a sampler outside the dither's linear range")
    if not result.success:
        raise MonitorFitError(f"fit did not converge: {result.message}")
    if not (FIT_FN_HZ[0] <= fn <= FIT_FN_HZ[1] and FIT_ZETA[0] <= zeta <= FIT_ZETA[1]):
        raise MonitorFitError(f"fn {fn / 1e6:.3g} MHz and zeta {zeta:.3g} lie outside what the tones resolve")

    error = vector / gain
    model = error_transfer(frequency, fn, zeta, shape)
    return MonitorFit(
        fn_hz=fn,
        zeta=zeta,
        gain=gain,
        residual=residual,
        tones_hz=tuple(float(f) for f in frequency),
        error=tuple(complex(e) for e in error),
        jitter_db=tuple(float(v) for v in 20 * np.log10(np.abs(1 - error))),
        model_jitter_db=tuple(float(v) for v in 20 * np.log10(np.abs(1 - model))),
    )
