import dataclasses
import math

import numpy as np
from scipy import signal

from model import loop
from model.fit import (AMPLITUDES_LSB, CAPTURE_CYCLES, FILTER_SHAPE, REFERENCE_HZ, TONE_STEPS, MonitorFitError,
                       SineTable, correlate, tone_phases)

# Polynomials are in p = s / TIME_SCALE so that their coefficients stay near unity.
TIME_SCALE = loop.TIME_SCALE
MID_CODE = 32
TOP_CODE = 63
DITHER_LSB = 11.7


class MonitorModelError(MonitorFitError):
    pass


# LOOP

@dataclasses.dataclass(frozen=True)
class ErrorTransfer:
    numerator: tuple    # E(p), highest power first
    denominator: tuple

    def at(self, frequency_hz):
        p = 2j * math.pi * np.asarray(frequency_hz, dtype=float) / TIME_SCALE
        return np.polyval(self.numerator, p) / np.polyval(self.denominator, p)


def second_order(fn_hz, zeta):
    wn = 2 * math.pi * fn_hz / TIME_SCALE
    return ErrorTransfer((1.0, 0.0, 0.0), (1.0, 2 * zeta * wn, wn**2))


def third_order(fn_hz, zeta, shape=FILTER_SHAPE):
    """E of model.fit.error_transfer, the loop of classical fn and zeta on a filter of SHAPE."""
    wn = 2 * math.pi * fn_hz / TIME_SCALE
    spread = shape.t3 + shape.c2 * (1 + shape.t3) + shape.c3
    numerator = np.array([4 * zeta**2 * shape.c2 * shape.t3, 2 * zeta * spread * wn,
                          (1 + shape.c2 + shape.c3) * wn**2, 0.0, 0.0])
    denominator = numerator + np.array([0.0, 0.0, 0.0, 2 * zeta * wn**3, wn**4])
    return ErrorTransfer(tuple(np.trim_zeros(numerator, "f")), tuple(np.trim_zeros(denominator, "f")))


def from_loop(params):
    """E of a loop of model.loop, with C2 and the third pole."""
    _, numerator, denominator = loop.closed_loop_polynomials(params)
    return ErrorTransfer(tuple(numerator), tuple(denominator))


def discrete(transfer):
    """E(z) at one step a reference cycle, by the bilinear transform."""
    b, a = signal.bilinear(transfer.numerator, transfer.denominator, fs=REFERENCE_HZ / TIME_SCALE)
    if np.any(np.abs(np.roots(a)) >= 1):
        raise MonitorModelError("the discretised loop is unstable")
    return b, a


# SAMPLER

@dataclasses.dataclass(frozen=True)
class Sampler:
    offset_lsb: float = 0.0    # positive reads as fb early
    aperture_lsb: float = 0.0  # width of the band that resolves at random
    noise_lsb: float = 0.0     # rms of the Gaussian decision noise


# CAPTURE

def drive(cycles, amplitudes=AMPLITUDES_LSB, steps=TONE_STEPS, table=SineTable(), start=0):
    """Tone sum in LSB, before the dither, as the NCOs build it from the sine table."""
    phases = tone_phases(cycles, steps, start)
    tones = sum(amplitude * table.sin(row) for amplitude, row in zip(amplitudes, phases))
    return tones / table.peak


def decisions(transfer, amplitudes=AMPLITUDES_LSB, steps=TONE_STEPS, sampler=Sampler(),
              dither_lsb=DITHER_LSB, table=SineTable(), delay_lsb=None, cycles=CAPTURE_CYCLES,
              lead_cycles=0, seed=1):
    """Sampler decisions over a capture, +1 where fb rose before ref_d.

    The delay line delays ref_d by its code and the loop makes fb follow ref_d through 1 - E, so
    the sampler sees E applied to the line's swing. The LFSR dither is drawn as independent
    uniform values, and it goes through the loop with the tones. DELAY_LSB gives the delay of
    each of the 64 codes (a delay-line testbench's table), and an ideal line is used without it.
    The tones start with the capture, as in the logic, unless LEAD_CYCLES run before it.
    """
    rng = np.random.default_rng(seed)
    total = lead_cycles + cycles

    # DELAY LINE
    swing = drive(total, amplitudes, steps, table, start=-lead_cycles)
    swing += rng.uniform(-dither_lsb, dither_lsb, total)
    code = MID_CODE + np.floor(swing + 0.5)
    if code.min() < 0 or code.max() > TOP_CODE:
        raise MonitorModelError(f"delay-line code runs from {code.min():.0f} to {code.max():.0f}, "
                                f"outside 0 to {TOP_CODE}")
    if delay_lsb is None:
        delay = code - MID_CODE
    else:
        line = np.asarray(delay_lsb, dtype=float)
        if line.shape != (TOP_CODE + 1,) or not np.all(np.isfinite(line)):
            raise MonitorModelError(f"a delay table needs {TOP_CODE + 1} finite values")
        delay = line[code.astype(int)] - line[MID_CODE]

    # LOOP
    b, a = discrete(transfer)
    error = signal.lfilter(b, a, delay)[lead_cycles:]

    # SAMPLER
    seen = error + sampler.offset_lsb + sampler.noise_lsb * rng.standard_normal(cycles)
    decided = np.where(seen > 0, 1, -1).astype(np.int8)
    coin = np.where(rng.random(cycles) < 0.5, 1, -1).astype(np.int8)
    undecided = np.abs(seen) < sampler.aperture_lsb / 2
    decided[undecided] = coin[undecided]
    return decided


def capture(transfer, amplitudes=AMPLITUDES_LSB, steps=TONE_STEPS, table=SineTable(), **options):
    stream = decisions(transfer, amplitudes, steps, table=table, **options)
    return correlate(stream, tone_phases(stream.size, steps), table)
