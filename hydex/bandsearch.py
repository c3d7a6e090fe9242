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
