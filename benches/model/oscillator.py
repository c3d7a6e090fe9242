import math

import numpy as np
from scipy import interpolate, optimize

from hydex import bandsearch, spice
from hydex.edges import WaveformError, crossings, read_wrdata
from benches.model.common import (F_TARGET, ICP_NOMINAL_CODE, WINDOW_MARGIN, BenchError, controls,
                                  simulate)

# GAIN STEP AND LOCK POINT
GAIN_PRODUCT = 504  # 26.25 units of 75/26.25 uA times 19.2 counts, which are 150 MHz/V over the taps
GAIN_REACH = (15, 26)  # count differences that the trim can bring within 5% of the product
TAP_SHARE = 5 / 24  # preset ladder taps at vdd/2 +- 5/24 vdd

# Lock point reach on each side of the chosen band's frequency at vdd/2: half the spread, the
# search's choice error, and the drift over temperature.
REACH_HZ = 7.8e6 + 14e6 + 9e6

# OSCILLATOR POINTS
STEP_S = 5.2e-12  # 50 steps a cycle up to 3.85 GHz
STOP_S = 8e-9
SETTLE_S = 4e-9
SLOPE_DELTA_V = 0.05


def icp_units(code):
    """Pump units at a trim code: 20 base units and binary bits of 2, 4 and 8."""
    return 20 + 2 * code


# OSCILLATOR

def oscillator_deck(vdd, band, points):
    """Every control voltage in POINTS as its own transient of BAND, in one session."""
    lines = [
        "hydex_vco tuning points for the loop model",
        spice.header_and_cells(),
        "vsup vdd 0 {vdd}",
        "vaux vdd aux 0",
    ]
    lines += controls(["en"] + [f"band{bit}" for bit in range(5)],
                      dict({"en": 1}, **{f"band{bit}": band >> bit & 1 for bit in range(5)}), vdd)
    lines += [
        "* control voltage behind about 1 kohm and the filter's third-pole capacitor",
        f"vvc vc_src 0 dc {vdd / 2}",
        "xrvc vc_src vctrl 0 rppd w=1u l=3u b=0",
        "xcvc vctrl 0 cap_cmim w=24.4u l=24.4u",
        "xbias vdd 0 en aux i_vco i_cml1 aux i_buf hydex_bias",
        "xcoil tp tn 0 hydex_coil",
        "xvco vdd 0 tp tn vctrl band0 band1 band2 band3 band4 i_vco en hydex_vco",
        "xobuf vdd 0 tp tn bufp bufn i_buf hydex_obuf",
        "xclp bufp 0 cap_cmim w=8.1u l=8.1u",
        "xcln bufn 0 cap_cmim w=8.1u l=8.1u",
        "xdiv1 vdd 0 tp tn div1p div1n 0 vdd div1mp div1mn 0 0 i_cml1 hydex_div23_cml",
        "xcdiv1p div1p 0 cparasitic c=26f",
        "xcdiv1n div1n 0 cparasitic c=26f",
        f".ic v(tp)={vdd / 2 + 0.1:.4f} v(tn)={vdd / 2 - 0.1:.4f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(tp) v(tn)",
    ]
    for index, vctrl in enumerate(points):
        lines += [f"alter vvc dc={vctrl:.5f}", f"tran {STEP_S} {STOP_S} 0 {STEP_S}",
                  f"wrdata point{index}.dat v(tp) v(tn)", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def oscillator_frequency(path):
    wave = read_wrdata(path, ["tp", "tn"])
    edges = crossings(wave["time"], wave["tp"] - wave["tn"], 0.0)
    edges = edges[edges >= SETTLE_S]
    if edges.size < 9:
        raise WaveformError(f"{path}: only {edges.size} oscillator cycles after start-up")
    return (edges.size - 1) / (edges[-1] - edges[0])


class Oscillator:
    """Frequencies of the transistor VCO, simulated point by point as they are asked for."""

    def __init__(self, vdd, folder):
        self.vdd = vdd
        self.folder = folder
        self.cpu = 0.0
        self.runs = 0
        self.table = {}

    def frequencies(self, band, points):
        wanted = [round(vctrl, 5) for vctrl in points]
        missing = sorted({vctrl for vctrl in wanted if (band, vctrl) not in self.table})
        if missing:
            folder = self.folder / f"vco{self.runs}"
            self.runs += 1
            self.cpu += simulate(oscillator_deck(self.vdd, band, missing), folder, name="vco")
            for index, vctrl in enumerate(missing):
                self.table[(band, vctrl)] = oscillator_frequency(folder / f"point{index}.dat")
        return np.array([self.table[(band, vctrl)] for vctrl in wanted])

    def at_mid(self, band):
        return float(self.frequencies(band, [self.vdd / 2])[0])


def searched_band(at_mid):
    """Band the logic's search keeps when every count reads its nearest integer.

    This walks the same decisions as hydex.bandsearch but asks only for the bands it visits.
    """
    bit_target = bandsearch.target_count(bandsearch.BIT_CYCLES)
    code = 0
    for bit in reversed(range(bandsearch.BITS)):
        trial = code | 1 << bit
        reading, = bandsearch.nearest(bandsearch.count(at_mid(trial), bandsearch.BIT_CYCLES))
        if reading < bit_target:
            code = trial

    final_target = bandsearch.target_count(bandsearch.FINAL_CYCLES)
    own, = bandsearch.nearest(bandsearch.count(at_mid(code), bandsearch.FINAL_CYCLES))
    if own == final_target:
        return code
    neighbour = code + 1 if own < final_target else code - 1
    if not 0 <= neighbour < bandsearch.BANDS:
        raise bandsearch.TargetOutOfRange(f"the search runs off the table at band {code}")
    other, = bandsearch.nearest(bandsearch.count(at_mid(neighbour), bandsearch.FINAL_CYCLES))
    return neighbour if abs(other - final_target) < abs(own - final_target) else code


def tuning(oscillator, band, vdd):
    """Lock point, the reach of the lock point, local slopes there, and the gain step's mean slope."""
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    tap_low, tap_high = vdd / 2 - TAP_SHARE * vdd, vdd / 2 + TAP_SHARE * vdd
    grid = sorted({low, tap_low, vdd / 2 - 0.1, vdd / 2, vdd / 2 + 0.1, tap_high, high})
    curve = oscillator.frequencies(band, grid)
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {band} does not rise over the window: {curve / 1e9}")
    inverse = interpolate.PchipInterpolator(curve, grid)

    def vctrl_at(frequency):
        return float(np.clip(inverse(np.clip(frequency, curve[0], curve[-1])), low, high))

    if not curve[0] <= F_TARGET <= curve[-1]:
        raise BenchError(f"band {band} runs {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz over the window,"
                         f" which misses {F_TARGET / 1e9:.4f} GHz")
    f_mid = oscillator.at_mid(band)
    places = {"lock": vctrl_at(F_TARGET), "reach_low": vctrl_at(f_mid - REACH_HZ),
              "reach_high": vctrl_at(f_mid + REACH_HZ)}
    around = [vctrl + sign * SLOPE_DELTA_V for vctrl in places.values() for sign in (-1, 1)]
    pairs = oscillator.frequencies(band, around).reshape(-1, 2)
    slopes = {name: (above - below) / (2 * SLOPE_DELTA_V) for name, (below, above) in zip(places, pairs)}
    taps = oscillator.frequencies(band, [tap_low, tap_high])

    # Steps of the window's grid that overlap the reach show a steeper or flatter part between
    # the three places.
    segments = [(grid[k], grid[k + 1], (curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k]))
                for k in range(len(grid) - 1)
                if grid[k + 1] > places["reach_low"] and grid[k] < places["reach_high"]]
    return {
        "f_mid": f_mid,
        "places": places,
        "slopes": slopes,
        "segments": segments,
        "mean_slope": (taps[1] - taps[0]) / (tap_high - tap_low),
        "taps": list(taps),
        "grid": grid,
        "curve": list(curve),
    }


def gain_step_code(f_tap_low, f_tap_high):
    """Trim code of the logic's gain step, and whether the count difference is within its reach.

    The step counts 512 cycles at ratio 16 at each tap and takes the code whose (20 + 2 code)
    units times the count difference is nearest GAIN_PRODUCT, ties to the lower code. Counts
    read their nearest integer.
    """
    counts = [bandsearch.nearest(bandsearch.count(frequency, bandsearch.FINAL_CYCLES))[0]
              for frequency in (f_tap_low, f_tap_high)]
    difference = counts[1] - counts[0]
    if not GAIN_REACH[0] <= difference <= GAIN_REACH[1]:
        return ICP_NOMINAL_CODE, False
    return min(range(8), key=lambda code: (abs(icp_units(code) * difference - GAIN_PRODUCT), code)), True


# OSCILLATOR START
# The tank starts from a 1 mV kick. Its growth rate carries the start back to the thermal level,
# because a noiseless run would otherwise start only from the kick.
START_KICK_V = 1e-3
START_STOP_S = 30e-9  # the swing grows with a 2.8 ns time constant at ss_1v14_105C
COIL_H = 1.5e-9
BOLTZMANN = 1.380649e-23


def vco_start_deck(vdd, band):
    deck = oscillator_deck(vdd, band, [vdd / 2])
    deck = deck.replace(f".ic v(tp)={vdd / 2 + 0.1:.4f} v(tn)={vdd / 2 - 0.1:.4f}",
                        f".ic v(tp)={vdd / 2 + START_KICK_V / 2:.5f} v(tn)={vdd / 2 - START_KICK_V / 2:.5f}")
    deck = deck.replace(f"tran {STEP_S} {STOP_S} 0 {STEP_S}", f"tran {STEP_S} {START_STOP_S} 0 {STEP_S}")
    deck = deck.replace("wrdata point0.dat", "wrdata start.dat")
    kicked = f".ic v(tp)={vdd / 2 + START_KICK_V / 2:.5f}"
    if "start.dat" not in deck or f"tran {STEP_S} {START_STOP_S} " not in deck or kicked not in deck:
        raise BenchError("the oscillator deck no longer has the lines that the start deck changes")
    return deck.replace("hydex_vco tuning points for the loop model", "hydex_vco start from a small kick")


def envelope(time, difference):
    """Peak of |difference| in each half cycle, at the time of the peak."""
    magnitude = np.abs(difference)
    inner = (magnitude[1:-1] >= magnitude[:-2]) & (magnitude[1:-1] > magnitude[2:])
    index = np.nonzero(inner)[0] + 1
    return time[index], magnitude[index]


def start_time(time, difference, frequency, temperature_c):
    """Start time from thermal noise to 90% of the final swing, and the growth time constant."""
    times, peaks = envelope(time, difference)
    if peaks.size < 20:
        raise WaveformError("the tank did not oscillate in the start run")
    final = float(np.median(peaks[times > times[-1] - 3e-9]))
    reached = np.nonzero(peaks >= 0.9 * final)[0]
    if reached.size == 0 or times[reached[0]] > times[-1] - 3e-9:
        raise WaveformError("the tank did not settle in the start run")
    growing = (peaks > 2 * peaks[0]) & (peaks < 0.3 * final) & (times < times[reached[0]])
    if np.count_nonzero(growing) < 4:
        raise WaveformError("too few cycles of exponential growth in the start run")
    rate, log_start = np.polyfit(times[growing], np.log(peaks[growing]), 1)
    if not rate > 0:
        raise WaveformError("the tank swing does not grow in the start run")
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * COIL_H)
    thermal = math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)
    return float(times[reached[0]] + math.log(math.exp(log_start) / thermal) / rate), float(1 / rate)


# BAND TABLE
# 1 / f^2 of an LC tank is its capacitance over a constant: a fixed part, one weight for each
# bank bit, and the varactors' part, which depends on vctrl alone. The chosen band gives the
# varactor curve, bands along the search and at the ends give the bit weights.

def extra_points(band, vdd):
    """Bands and control voltages measured beyond the search and the chosen band's curve."""
    ends = [WINDOW_MARGIN, vdd - WINDOW_MARGIN]
    points = {each: [vdd / 2] for each in (0, bandsearch.BANDS - 1)}
    for each in (band - 1, band + 1):
        if 0 <= each < bandsearch.BANDS:
            points[each] = points.get(each, []) + ends
    points.pop(band, None)
    return points


def tank_table(points, band, vdd):
    """Frequency of every band at the chosen band's control voltages, and the fit's worst error in Hz.

    POINTS maps (band, vctrl) to measured frequency. The chosen band's own row is the measurement.
    """
    volts = sorted({vctrl for (each, vctrl) in points if each == band})
    mid = round(vdd / 2, 5)
    if mid not in volts or len(volts) < 2 or len(volts) > 32:
        raise BenchError(f"the chosen band needs 2 to 32 control voltages including vdd/2, not {volts}")
    others = [vctrl for vctrl in volts if vctrl != mid]
    rows, targets, keys = [], [], []
    for (each, vctrl), frequency in sorted(points.items()):
        if vctrl not in volts:
            continue
        row = [1.0] + [float(each >> bit & 1) for bit in range(5)] + [float(vctrl == other) for other in others]
        rows.append(row)
        targets.append(1e18 / frequency**2)
        keys.append((each, vctrl))
    rows, targets = np.array(rows), np.array(targets)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise BenchError("the measured bands do not fix every bank bit's weight")
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    fitted = 1e9 / np.sqrt(rows @ solution)
    error = max(abs(fitted[k] - points[key]) for k, key in enumerate(keys))

    table = np.zeros((bandsearch.BANDS, len(volts)))
    for each in range(bandsearch.BANDS):
        for column, vctrl in enumerate(volts):
            row = [1.0] + [float(each >> bit & 1) for bit in range(5)] + [float(vctrl == other) for other in others]
            table[each, column] = 1e9 / math.sqrt(float(np.dot(row, solution)))
    table[band] = [points[(band, vctrl)] for vctrl in volts]
    if np.any(np.diff(table, axis=1) <= 0):
        raise BenchError("a band of the fitted table does not rise with vctrl")
    return np.array(volts), table, float(error)


def table_slope(volts, row, frequency):
    """Control voltage where ROW reaches FREQUENCY and the curve's slope there, on a monotone spline."""
    spline = interpolate.PchipInterpolator(volts, row)
    if not row[0] <= frequency <= row[-1]:
        raise BenchError(f"the locked band runs {row[0] / 1e9:.4f} to {row[-1] / 1e9:.4f} GHz, "
                         f"which misses {frequency / 1e9:.4f} GHz")
    vctrl = optimize.brentq(lambda v: float(spline(v)) - frequency, volts[0], volts[-1], xtol=1e-9)
    return float(vctrl), float(spline.derivative()(vctrl))
