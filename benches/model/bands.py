import math

import numpy as np
from scipy import interpolate, optimize

from hydex import bandsearch
from benches.model.common import F_TARGET, ICP_NOMINAL_CODE, WINDOW_MARGIN, BenchError

# GAIN STEP AND LOCK POINT
# The preset taps' span is a copy of the pump's current through rppd matched to R1, so the count
# difference between the taps reads Icp R1 Kvco and the product below sets the loop's gain. It
# puts the lock point at 1.13 MHz at typical, the geometric middle of 0.8 to 1.6 MHz.
GAIN_PRODUCT = 434  # (20 + 2 code) units times the count difference
GAIN_REACH = (12, 22)  # the end codes' own differences, widened by a count
COUNT_HZ = bandsearch.SEARCH_RATIO * bandsearch.REFERENCE_HZ / bandsearch.FINAL_CYCLES
SLOPE_DELTA_V = 0.05
AIM_HZ = 1.13e6

# Lock point reach on each side of the chosen band's frequency at vdd/2: half the spread, the
# search's choice error, and the drift over temperature.
REACH_HZ = 7.8e6 + 14e6 + 9e6


def icp_units(code):
    """Pump units at a trim code: 20 base units and binary bits of 2, 4 and 8."""
    return 20 + 2 * code


# BAND SEARCH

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


def tuning(oscillator, band, vdd, taps):
    """Lock point, the reach of the lock point, local slopes there, and the gain step's mean slope.

    TAPS are the preset's low and high tap voltages, as the gain step counts at them.
    """
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    tap_low, tap_high = taps
    if not low <= tap_low < vdd / 2 < tap_high <= high:
        raise BenchError(f"the preset taps {tap_low:.3f} and {tap_high:.3f} V are not either side of vdd/2 "
                         "inside the control window")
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
    pairs = [(vctrl - SLOPE_DELTA_V, vctrl + SLOPE_DELTA_V) for vctrl in places.values()]
    slopes = dict(zip(places, oscillator.slopes(band, pairs)))
    at_taps = oscillator.frequencies(band, [tap_low, tap_high])

    # Steps of the window's grid that overlap the reach show a steeper or flatter part between
    # the three places.
    steps = [(grid[k], grid[k + 1]) for k in range(len(grid) - 1)
             if grid[k + 1] > places["reach_low"] and grid[k] < places["reach_high"]]
    segments = [(start, stop, slope) for (start, stop), slope in zip(steps, oscillator.slopes(band, steps))]
    return {
        "f_mid": f_mid,
        "places": places,
        "slopes": slopes,
        "segments": segments,
        "mean_slope": (at_taps[1] - at_taps[0]) / (tap_high - tap_low),
        "taps": list(at_taps),
        "tap_volts": [tap_low, tap_high],
        "grid": grid,
        "curve": list(curve),
    }


def gain_counts(f_tap_low, f_tap_high):
    """Count difference of the gain step, each 512-cycle count read as its nearest integer."""
    counts = [bandsearch.nearest(bandsearch.count(frequency, bandsearch.FINAL_CYCLES))[0]
              for frequency in (f_tap_low, f_tap_high)]
    return counts[1] - counts[0]


def code_for_difference(difference):
    """Trim code of the logic's gain step for a count difference, and whether it is within reach.

    The code whose (20 + 2 code) units times the difference is nearest GAIN_PRODUCT is taken,
    ties to the lower code. Outside GAIN_REACH the logic keeps the nominal code and fails.
    """
    if not GAIN_REACH[0] <= difference <= GAIN_REACH[1]:
        return ICP_NOMINAL_CODE, False
    return min(range(8), key=lambda code: (abs(icp_units(code) * difference - GAIN_PRODUCT), code)), True


def gain_step_code(f_tap_low, f_tap_high):
    """Trim code of the logic's gain step from the frequencies at its taps, and whether it is in reach."""
    return code_for_difference(gain_counts(f_tap_low, f_tap_high))


def aimed_product(icp_nominal, r1, span, kvco_taps, kvco_lock, product_hz):
    """Gain product that would bring Icp R1 Kvco at the lock point to PRODUCT_HZ (V Hz/V).

    ICP_NOMINAL is the pump current at the nominal code and SPAN the taps' span. The count
    difference is Kvco between the taps times SPAN over a count, and the code that the step
    takes scales Icp by its units over the nominal code's.
    """
    for name, value in (("icp", icp_nominal), ("r1", r1), ("span", span), ("kvco_taps", kvco_taps),
                        ("kvco_lock", kvco_lock), ("product", product_hz)):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"the gain step's aim needs a positive {name}, not {value}")
    ratio = span / (icp_nominal * r1)
    return product_hz * icp_units(ICP_NOMINAL_CODE) * ratio * (kvco_taps / kvco_lock) / COUNT_HZ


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

    POINTS maps (band, vctrl) to measured frequency. The chosen band's own row is the measurement,
    and every other band differs from it in 1/f^2 by the weights of the bank bits in which the two
    differ, fitted to every other measured point at a control voltage of the chosen band. Each band
    then rises with vctrl as the chosen band does.
    """
    volts = sorted({vctrl for (each, vctrl) in points if each == band})
    if round(vdd / 2, 5) not in volts or len(volts) < 2 or len(volts) > 32:
        raise BenchError(f"the chosen band needs 2 to 32 control voltages including vdd/2, not {volts}")
    own = {vctrl: 1e18 / points[(band, vctrl)] ** 2 for vctrl in volts}

    def bank(each):
        return [float((each >> bit & 1) - (band >> bit & 1)) for bit in range(5)]

    keys = [(each, vctrl) for (each, vctrl) in sorted(points) if each != band and vctrl in own]
    rows = np.array([bank(each) for each, _ in keys]).reshape(-1, 5)
    if np.linalg.matrix_rank(rows) < 5:
        raise BenchError("the measured bands do not fix every bank bit's weight")
    targets = np.array([1e18 / points[key] ** 2 - own[key[1]] for key in keys])
    weights, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    error = max(abs(1e9 / math.sqrt(own[vctrl] + float(np.dot(bank(each), weights))) - points[(each, vctrl)])
                for each, vctrl in keys)

    table = np.zeros((bandsearch.BANDS, len(volts)))
    for each in range(bandsearch.BANDS):
        inverse = np.array([own[vctrl] for vctrl in volts]) + float(np.dot(bank(each), weights))
        if np.any(inverse <= 0):
            raise BenchError(f"the bank weights give band {each} no frequency")
        table[each] = 1e9 / np.sqrt(inverse)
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
