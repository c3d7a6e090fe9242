"""Settled oscillator points: running-level starts, settling windows and the frequency of a tank."""

import dataclasses
import math

import numpy as np

from hydex.edges import WaveformError, crossings, read_wrdata

KICK_S = 60e-12
NOISE_HZ = 0.1e6  # window-to-window scatter of a settled point
GATES = ("g0p", "g0n", "g1p", "g1n", "g2p", "g2n")  # varactor gates of hydex_vco
BIASES = ("vb0", "vb1")
WAVES = ["tp", "tn", "ivco", "tail"]


@dataclasses.dataclass(frozen=True)
class Timing:
    """One transient a point: three equal windows from START to STOP judge the settling."""
    stop: float
    start: float
    tolerance: float  # largest frequency error that the windows allow, Hz
    noise: float = NOISE_HZ  # steps this small count as they are


@dataclasses.dataclass(frozen=True)
class Start:
    """How a transient leaves its operating point: tank nodes held at COMMON_MODE, the tail
    at TAIL and every (node, volts) of HELD while the operating point is found (free when
    None or empty), then a differential current pulse of CHARGE into the tank."""
    common_mode: float = None
    tail: float = None
    charge: float = 0.0
    held: tuple = ()


class NoOscillation(WaveformError):
    """The tank does not run at a condition, which is a result of the circuit."""


# DECK LINES

def kick_source(charge):
    return f"pulse(0 {charge / KICK_S:.5g} 0 10p 10p {KICK_S - 10e-12:.3g} 1)"


def start_lines(start, vco="xvco", tank=("tp", "tn"), kick="ikick"):
    """Initial conditions and kick source of START for the oscillator instance VCO on the nodes TANK."""
    positive, negative = tank
    lines = []
    if start.common_mode is not None:
        lines.append(f".ic v({positive})={start.common_mode:.5f} v({negative})={start.common_mode:.5f}")
    if start.tail is not None:
        lines.append(f".ic v({vco}.tail)={start.tail:.5f}")
    for node, volts in start.held:
        lines.append(f".ic v({node})={volts:.5f}")
    if start.charge:
        lines.append(f"{kick} {negative} {positive} {kick_source(start.charge)}")
    return lines


def gate_nodes(vco="xvco"):
    return tuple(f"{vco}.{gate}" for gate in GATES)


def bias_nodes(vco="xvco"):
    return tuple(f"{vco}.{bias}" for bias in BIASES)


# MEASUREMENT

def window_frequencies(crossing_times, start, stop, count=3):
    """Frequency in COUNT equal windows from START to STOP, from the zero crossings of both
    directions inside each."""
    bounds = np.linspace(start, stop, count + 1)
    frequencies = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = crossing_times[(crossing_times >= begin) & (crossing_times < end)]
        if inside.size < 4:
            raise WaveformError(f"only {inside.size} crossings between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
        frequencies.append((inside.size - 1) / (2 * (inside[-1] - inside[0])))
    return frequencies


def settling_error(frequencies, noise=NOISE_HZ):
    """Distance of the last window from where the frequency is heading, Hz.

    The last step is taken as part of a geometric approach and the rest of that series is added.
    A step that does not shrink never settles, a sign change counts the larger step, and steps
    within NOISE count as they are.
    """
    first, second, third = frequencies
    earlier, later = second - first, third - second
    if max(abs(earlier), abs(later)) <= noise:
        return max(abs(earlier), abs(later))
    if earlier == 0 or later == 0:
        return abs(earlier) + abs(later) if later else 0.0
    if earlier * later < 0:
        return max(abs(earlier), abs(later))
    ratio = later / earlier
    if ratio >= 1:
        return float("inf")
    return abs(later) * (1 + ratio / (1 - ratio))


def measure(path, timing, columns=WAVES):
    """Frequency, settling, swing and levels of one point, with its supply current and control voltage
    where COLUMNS has ivco and vctrl."""
    wave = read_wrdata(path, columns)
    time = wave["time"]
    if time[-1] < timing.stop * 0.999:
        raise WaveformError(f"{path}: the transient ends at {time[-1] * 1e9:.2f} ns")
    late = time >= timing.start
    last = time >= timing.stop - (timing.stop - timing.start) / 3
    swing = 0.5 * (wave["tp"][late].max() - wave["tp"][late].min())
    if swing < 0.05:
        raise NoOscillation(f"{path}: no oscillation ({swing * 1e3:.1f} mV single-ended)")
    differential = wave["tp"] - wave["tn"]
    both = np.sort(np.concatenate([crossings(time, differential, 0.0),
                                   crossings(time, differential, 0.0, rising=False)]))
    windows = window_frequencies(both, timing.start, timing.stop)
    settle = settling_error(windows, timing.noise)
    edges = crossings(time, differential, 0.0)
    edges = edges[edges >= timing.start + (timing.stop - timing.start) / 3]
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    result = {
        "frequency": frequency,
        "settle": settle,
        "settled": settle <= timing.tolerance,
        "swing": swing,
        "common_mode": float(np.mean(0.5 * (wave["tp"][late] + wave["tn"][late]))),
        "tail": float(np.mean(wave["tail"][late])),
        "initial_common_mode": float(0.5 * (wave["tp"][0] + wave["tn"][0])),
        "initial_tail": float(wave["tail"][0]),
        "amplitude": 0.5 * float(differential[last].max() - differential[last].min()),
        "steps_per_cycle": 1.0 / (frequency * np.diff(time[late]).max()),
    }
    if "ivco" in wave:
        result["current"] = float(np.mean(wave["ivco"][late]))
    if "vctrl" in wave:
        # The tank's rectified pull moves the control node a little, so the point sits at its mean
        inside = (time >= edges[0]) & (time <= edges[-1])
        span = time[inside][-1] - time[inside][0]
        result["vctrl"] = float(np.trapezoid(wave["vctrl"][inside], time[inside]) / span)
    return result


def gate_offsets(path, begin, end, scale=1.0, vco="xvco", columns=WAVES, coupled=()):
    """Levels that hold the varactor gates and their biases while the operating point is found,
    so that the gates' mean over BEGIN to END comes out at their bias.

    The varactors are nonlinear, so the kick leaves each AC-coupled gate's mean off its bias by
    an offset that then decays through 20 kohm over tens of nanoseconds. The gate is held that
    offset the other way, and the biases where the operating point put them. The offset goes
    with the square of the amplitude, so a band that runs at another amplitude than the pilot
    holds it times SCALE. Nodes in COUPLED, written after the biases, are held the same way as
    the gates, such as a control node that the varactors' channel charge moves.
    """
    wave = read_wrdata(path, list(columns) + list(GATES + BIASES) + list(coupled))
    time = wave["time"]
    if time[-1] < end * 0.999:
        raise WaveformError(f"{path}: the transient ends at {time[-1] * 1e9:.2f} ns")
    inside = (time >= begin) & (time <= end)
    differential = wave["tp"] - wave["tn"]
    if inside.sum() < 2 or 0.5 * (differential[inside].max() - differential[inside].min()) < 0.1:
        raise WaveformError(f"{path}: the tank is not running between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    held = []
    for gate in GATES:
        level = wave[gate]
        mean = np.trapezoid(level[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        held.append((f"{vco}.{gate}", level[0] - scale * (mean - level[0])))
    held += [(f"{vco}.{bias}", float(wave[bias][0])) for bias in BIASES]
    for node in coupled:
        level = wave[node]
        mean = np.trapezoid(level[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        held.append((node, level[0] - scale * (mean - level[0])))
    return tuple((node, float(volts)) for node, volts in held)


def envelope(path, start, stop, columns=WAVES):
    """Half the peak-to-peak differential swing in each 0.5 ns from START to STOP, with the window bounds."""
    wave = read_wrdata(path, columns)
    time, differential = wave["time"], wave["tp"] - wave["tn"]
    if time[-1] < stop * 0.999:
        raise WaveformError(f"{path}: the transient ends at {time[-1] * 1e9:.2f} ns")
    bounds = np.arange(start, stop + 1e-15, 0.5e-9)
    swings = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = differential[(time >= begin) & (time < end)]
        swings.append(0.5 * (inside.max() - inside.min()))
    return bounds, swings


def growth_rate(path, start, stop, ceiling=0.2, columns=WAVES):
    """Growth rate of the differential envelope from a small kick, 1/s.

    The envelope is taken per 0.5 ns from START up to the first window that reaches CEILING,
    where the tank leaves its linear range. A tank that is past CEILING at START has started.
    """
    bounds, swings = envelope(path, start, stop, columns)
    if len(swings) < 2 or swings[0] <= 0:
        raise WaveformError(f"{path}: no envelope to measure")
    if swings[0] >= ceiling:
        return math.inf
    last = next((index for index, value in enumerate(swings) if value >= ceiling), len(swings) - 1)
    return math.log(swings[last] / swings[0]) / (bounds[last] - bounds[0])
