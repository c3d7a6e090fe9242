"""Band search of the logic, with every outcome that count quantisation allows."""

import dataclasses
import math

REFERENCE_HZ = 125e6
SEARCH_RATIO = 16
TARGET_RATIO = 24.9375  # spread centre, 3.1171875 GHz
BIT_CYCLES = 128
FINAL_CYCLES = 512
BITS = 5
BANDS = 1 << BITS


class BandSearchError(ValueError):
    pass


class TargetOutOfRange(BandSearchError):
    pass


@dataclasses.dataclass(frozen=True, order=True)
class Outcome:
    band: int
    ran_off: bool  # target beyond the end band, which the logic flags as cal_fail


# COUNTS

def count(frequency, cycles):
    """True number of divided edges in CYCLES reference cycles."""
    return frequency / SEARCH_RATIO * cycles / REFERENCE_HZ


def target_count(cycles):
    return TARGET_RATIO / SEARCH_RATIO * cycles


def readings(true_count):
    """Counts that a window can return when the phase is unknown."""
    low = math.floor(true_count)
    return (low,) if low == true_count else (low, low + 1)


def nearest(true_count):
    """The one count of a window read to the nearest integer (half counts to even)."""
    return (round(true_count),)


# TABLE

def check_table(mid_frequency):
    """Frequency of each band at vdd/2 as floats, or BandSearchError when garbled."""
    try:
        table = [float(value) for value in mid_frequency]
    except (TypeError, ValueError) as bad:
        raise BandSearchError(f"tuning table is not a list of numbers: {bad}") from None
    if len(table) != BANDS:
        raise BandSearchError(f"tuning table holds {len(table)} bands, {BANDS} expected")
    for band, value in enumerate(table):
        if not math.isfinite(value) or value <= 0:
            raise BandSearchError(f"band {band} has frequency {value}")
    for band in range(1, BANDS):
        if table[band] <= table[band - 1]:
            raise BandSearchError(f"frequency at vdd/2 does not rise from band {band - 1} to {band}")
    return table


# SEARCH

def binary_codes(mid_frequency, read=readings):
    """Every code that the bit-by-bit search can end on."""
    table = check_table(mid_frequency)
    bit_target = target_count(BIT_CYCLES)
    codes = {0}
    for bit in reversed(range(BITS)):
        decided = set()
        for code in codes:
            trial = code | 1 << bit
            for reading in read(count(table[trial], BIT_CYCLES)):
                decided.add(trial if reading < bit_target else code)
        codes = decided
    return codes


def visited_bands(mid_frequency, read=readings):
    """Every band whose count the search can read, the final neighbour included."""
    table = check_table(mid_frequency)
    bit_target = target_count(BIT_CYCLES)
    visited, codes = set(), {0}
    for bit in reversed(range(BITS)):
        decided = set()
        for code in codes:
            trial = code | 1 << bit
            visited.add(trial)
            for reading in read(count(table[trial], BIT_CYCLES)):
                decided.add(trial if reading < bit_target else code)
        codes = decided
    final_target = target_count(FINAL_CYCLES)
    for band in codes:
        visited.add(band)
        for own in read(count(table[band], FINAL_CYCLES)):
            neighbour = band + 1 if own < final_target else band - 1
            if own != final_target and 0 <= neighbour < BANDS:
                visited.add(neighbour)
    return sorted(visited)


def search(mid_frequency, read=readings):
    """Every outcome of the search, sorted, given each band's frequency at vdd/2.

    READ gives the counts a window can return for a true count, readings for every
    phase or nearest for the one nominal path.
    """
    table = check_table(mid_frequency)

    def counts(band):
        return read(count(table[band], FINAL_CYCLES))

    final_target = target_count(FINAL_CYCLES)
    kept = set()
    for band in binary_codes(table, read):
        for own in counts(band):
            if own == final_target:
                kept.add(Outcome(band, False))
                continue
            neighbour = band + 1 if own < final_target else band - 1
            if not 0 <= neighbour < BANDS:
                kept.add(Outcome(band, True))
                continue
            for other in counts(neighbour):
                nearer = abs(other - final_target) < abs(own - final_target)
                kept.add(Outcome(neighbour if nearer else band, False))
    return sorted(kept)


def kept_bands(outcomes):
    """Sorted bands of OUTCOMES, or TargetOutOfRange when any of them ran off the table."""
    outcomes = list(outcomes)
    if not outcomes:
        raise BandSearchError("the search gave no outcome")
    ran_off = sorted({outcome.band for outcome in outcomes if outcome.ran_off})
    if ran_off:
        raise TargetOutOfRange(
            f"the search can run off the table at band {ran_off[0]}, the target is outside the bands")
    return sorted({outcome.band for outcome in outcomes})


def nominal_band(mid_frequency):
    """The band kept when every count reads its nearest integer."""
    band, = kept_bands(search(mid_frequency, read=nearest))
    return band


# SPAN

def worst_span(bands, low_frequency, high_frequency):
    """Highest bottom and lowest top over BANDS, the range every kept band covers."""
    bands = list(bands)
    if not bands:
        raise BandSearchError("no band to judge")
    if any(not 0 <= band < BANDS for band in bands):
        raise BandSearchError(f"band outside 0 to {BANDS - 1} in {bands}")
    for name, table in (("low", low_frequency), ("high", high_frequency)):
        if len(table) != BANDS:
            raise BandSearchError(f"{name} table holds {len(table)} bands, {BANDS} expected")
        for band in bands:
            if not math.isfinite(table[band]):
                raise BandSearchError(f"band {band} has {name} frequency {table[band]}")
    return max(low_frequency[band] for band in bands), min(high_frequency[band] for band in bands)


# HELD BAND

COUNT_HZ = REFERENCE_HZ * SEARCH_RATIO / FINAL_CYCLES  # one count of the final window


def target_hz():
    return TARGET_RATIO * REFERENCE_HZ


def choice_scales(mid_frequency, band, points=41):
    """Factors on every frequency that sweep the target across one whole step around BAND."""
    table = check_table(mid_frequency)
    if not 0 < band < BANDS - 1:
        raise BandSearchError(f"band {band} has no neighbour on both sides")
    if points < 2:
        raise BandSearchError("a sweep needs two points at least")
    step = 0.5 * (table[band + 1] - table[band - 1])
    return [target_hz() / (table[band] + step * (index / (points - 1) - 0.5)) for index in range(points)]


def fill_table(simulated, reference):
    """Table of every band at a condition from its SIMULATED bands (band to frequency).

    A band not simulated takes its REFERENCE frequency times the ratio seen at the nearest
    simulated band.
    """
    if not simulated:
        raise BandSearchError("no band simulated at this condition")
    reference = check_table(reference)
    table = []
    for band in range(BANDS):
        nearest_band = min(simulated, key=lambda other: (abs(other - band), other))
        table.append(reference[band] * simulated[nearest_band] / reference[nearest_band])
    return check_table(table)


def held_kept(table, simulated, scales, far_steps=1.0):
    """Every band that the search can keep over SCALES, given a TABLE filled from SIMULATED bands.

    A band that was not simulated may take part only far from the target, so that its
    estimated frequency can't change a decision.
    """
    table = check_table(table)
    kept = set()
    for scale in scales:
        scaled = [scale * value for value in table]
        for band in range(BANDS):
            if band in simulated:
                continue
            step = scaled[min(band + 1, BANDS - 1)] - scaled[max(band - 1, 0)]
            step /= min(band + 1, BANDS - 1) - max(band - 1, 0)
            if abs(scaled[band] - target_hz()) < far_steps * step:
                raise BandSearchError(f"band {band} was not simulated but lies within {far_steps} steps "
                                      f"of the target at scale {scale:.5f}")
        kept.update(kept_bands(search(scaled)))
    return sorted(kept)


def kept_pairs(table, scales):
    """Every (scale, band) that the search can keep at TABLE times one of SCALES."""
    table = check_table(table)
    if not scales:
        raise BandSearchError("no scale to sweep")
    return sorted({(scale, band) for scale in scales
                   for band in kept_bands(search([scale * value for value in table]))})


def held_ends(table, scales):
    """Bands whose window ends can set the held margin over SCALES, as (low, high).

    A band's frequency at either end of the window rises with the band, and every frequency
    is taken times the scale. So a pair kept at a scale and band both at least those of
    another pair reaches at least as high at the window's low end, and the other pair's low
    end cannot set the margin. The high end is the mirror image.
    """
    pairs = kept_pairs(table, scales)
    low = {band for scale, band in pairs
           if not any(other >= scale and higher >= band and (other, higher) != (scale, band)
                      for other, higher in pairs)}
    high = {band for scale, band in pairs
            if not any(other <= scale and lower <= band and (other, lower) != (scale, band)
                       for other, lower in pairs)}
    return sorted(low), sorted(high)


def end_margins(table, low_frequency, high_frequency, scales, span_low, span_high, check=True):
    """Least margin that each window end named by held_ends sets over SCALES, as a map from
    ("low" or "high", band) to (margin, scale).

    LOW_FREQUENCY and HIGH_FREQUENCY map a band to its frequency at the window's ends at
    the hold condition, and need to hold only the bands that held_ends names. A margin is
    negative when span_low or span_high leaves the window. CHECK refuses ends that do not
    rise with the band, which held_ends takes them to do.
    """
    low_bands, high_bands = held_ends(table, scales)
    for name, ends, needed in (("low", low_frequency, low_bands), ("high", high_frequency, high_bands)):
        missing = sorted(set(needed) - set(ends))
        if missing:
            raise BandSearchError(f"band {missing[0]} can set the margin but was not simulated at the "
                                  f"window's {name} end at the hold condition")
        for band, value in ends.items():
            if not math.isfinite(value):
                raise BandSearchError(f"band {band} has a window {name} end that is not a number")
        ordered = [ends[band] for band in sorted(ends)]
        if check and any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
            raise BandSearchError(f"the window's {name} end does not rise with the band at the hold condition")
    margins = {}
    for scale, band in kept_pairs(table, scales):
        found = []
        if band in low_bands:
            found.append((("low", band), span_low - scale * low_frequency[band]))
        if band in high_bands:
            found.append((("high", band), scale * high_frequency[band] - span_high))
        for end, margin in found:
            if end not in margins or margin < margins[end][0]:
                margins[end] = (margin, scale)
    return margins


def held_margin(table, low_frequency, high_frequency, scales, span_low, span_high):
    """Least margin of the spread inside the window of every band kept at TABLE over SCALES, as
    (margin, scale, band) of the worst case. The arguments are those of end_margins."""
    margins = end_margins(table, low_frequency, high_frequency, scales, span_low, span_high)
    (_, band), (margin, scale) = min(margins.items(), key=lambda item: (item[1][0], item[0]))
    return margin, scale, band


# GAIN

def check_curve(volts, frequency):
    """Sorted (volts, frequency) of one band's tuning curve, or BandSearchError."""
    try:
        pairs = sorted((float(volt), float(value)) for volt, value in zip(volts, frequency, strict=True))
    except (TypeError, ValueError) as bad:
        raise BandSearchError(f"tuning curve is not two lists of numbers of one length: {bad}") from None
    if len(pairs) < 3:
        raise BandSearchError(f"tuning curve holds {len(pairs)} points, 3 at least expected")
    for volt, value in pairs:
        if not (math.isfinite(volt) and math.isfinite(value)):
            raise BandSearchError(f"tuning curve has a point that is not a number at {volt} V")
    for (volt, value), (next_volt, next_value) in zip(pairs, pairs[1:]):
        if next_volt <= volt:
            raise BandSearchError(f"tuning curve has two points at {volt} V")
        if next_value <= value:
            raise BandSearchError(f"frequency does not rise from {volt} V to {next_volt} V")
    return [volt for volt, _ in pairs], [value for _, value in pairs]


def frequency_at(volts, frequency, volt):
    volts, frequency = check_curve(volts, frequency)
    if not volts[0] <= volt <= volts[-1]:
        raise BandSearchError(f"{volt} V lies outside the tuning curve, {volts[0]} to {volts[-1]} V")
    for index in range(len(volts) - 1):
        if volts[index] <= volt <= volts[index + 1]:
            share = (volt - volts[index]) / (volts[index + 1] - volts[index])
            return frequency[index] + share * (frequency[index + 1] - frequency[index])


def volts_at(volts, frequency, value):
    """Control voltage where the curve reaches VALUE, clipped to the curve's ends."""
    volts, frequency = check_curve(volts, frequency)
    if value <= frequency[0]:
        return volts[0]
    if value >= frequency[-1]:
        return volts[-1]
    for index in range(len(volts) - 1):
        if frequency[index] <= value <= frequency[index + 1]:
            share = (value - frequency[index]) / (frequency[index + 1] - frequency[index])
            return volts[index] + share * (volts[index + 1] - volts[index])


def local_slopes(volts, frequency):
    """(from, to, slope) of every segment between adjacent points."""
    volts, frequency = check_curve(volts, frequency)
    return [(volts[index], volts[index + 1],
             (frequency[index + 1] - frequency[index]) / (volts[index + 1] - volts[index]))
            for index in range(len(volts) - 1)]


def gain_over(volts, frequency, centre, half_span, low, high):
    """Mean slope between CENTRE -+ HALF_SPAN, and the least and largest local slope of the
    segments that overlap LOW to HIGH."""
    mean = (frequency_at(volts, frequency, centre + half_span)
            - frequency_at(volts, frequency, centre - half_span)) / (2 * half_span)
    if not low < high:
        raise BandSearchError(f"empty range {low} to {high} V")
    inside = [slope for start, stop, slope in local_slopes(volts, frequency) if stop > low and start < high]
    if not inside:
        raise BandSearchError(f"no segment of the curve overlaps {low} to {high} V")
    return mean, min(inside), max(inside)
