import math

import pytest

from hydex import bandsearch
from hydex.bandsearch import BandSearchError, Outcome, TargetOutOfRange

COUNT_HZ = 3.90625e6  # one count of a 512-cycle window at ratio 16


def table(step=8.0, **counts):
    """Frequencies at vdd/2 from 512-cycle counts, band 16 on the target unless set."""
    values = [798.0 + step * (band - 16) for band in range(bandsearch.BANDS)]
    for name, value in counts.items():
        values[int(name[1:])] = value
    return [value * COUNT_HZ for value in values]


# COUNTS

def test_target_counts():
    assert bandsearch.count(3.1171875e9, 128) == 199.5
    assert bandsearch.count(3.1171875e9, 512) == 798.0
    assert bandsearch.target_count(bandsearch.BIT_CYCLES) == 199.5
    assert bandsearch.target_count(bandsearch.FINAL_CYCLES) == 798.0


def test_readings():
    assert bandsearch.readings(199.5) == (199, 200)
    assert bandsearch.readings(199.0) == (199,)
    assert bandsearch.nearest(199.4) == (199,)


# SEARCH

def test_linear_table_keeps_the_nearer_neighbour():
    # Band 16 reads below the target and band 17 above, and band 17 is nearer at 512 cycles.
    mid = [(800.5 + 7.0 * (band - 17)) * COUNT_HZ for band in range(bandsearch.BANDS)]
    assert bandsearch.binary_codes(mid) == {16}
    assert bandsearch.search(mid) == [Outcome(17, False)]
    assert bandsearch.nominal_band(mid) == 17


def test_bit_on_the_threshold_lists_both_codes():
    mid = table(b16=798.0)
    assert bandsearch.binary_codes(mid) == {15, 16}
    assert bandsearch.search(mid) == [Outcome(16, False)]


@pytest.mark.parametrize("band16, codes", [(796.0, {16}), (800.0, {15})])
def test_bit_half_a_count_from_the_threshold(band16, codes):
    assert bandsearch.binary_codes(table(b16=band16)) == codes


def test_tie_keeps_the_searched_band():
    assert bandsearch.search(table(b16=796.0, b17=800.0)) == [Outcome(16, False)]


def test_target_between_bands_lists_both_and_takes_the_worst_span():
    mid = table(b16=795.5, b17=800.5)
    assert bandsearch.search(mid) == [Outcome(16, False), Outcome(17, False)]
    kept = bandsearch.kept_bands(bandsearch.search(mid))
    low = [3.0e9] * bandsearch.BANDS
    high = [3.2e9] * bandsearch.BANDS
    low[16], high[16] = 3.080e9, 3.150e9
    low[17], high[17] = 3.085e9, 3.160e9
    assert bandsearch.worst_span(kept, low, high) == (3.085e9, 3.150e9)


@pytest.mark.parametrize("order", [[16, 17], [17, 16]])
@pytest.mark.parametrize("first, second, worst", [
    ((3.080e9, 3.150e9), (3.085e9, 3.160e9), (3.085e9, 3.150e9)),
    ((3.085e9, 3.160e9), (3.080e9, 3.150e9), (3.085e9, 3.150e9)),
])
def test_worst_span_in_both_orders(order, first, second, worst):
    low = [3.0e9] * bandsearch.BANDS
    high = [3.2e9] * bandsearch.BANDS
    low[16], high[16] = first
    low[17], high[17] = second
    assert bandsearch.worst_span(order, low, high) == worst


# OUT OF RANGE

@pytest.mark.parametrize("start_hz, band", [(2.5e9, 31), (3.2e9, 0)])
def test_table_that_misses_the_target_runs_off(start_hz, band):
    mid = [start_hz + 10e6 * index for index in range(bandsearch.BANDS)]
    outcomes = bandsearch.search(mid)
    assert outcomes == [Outcome(band, True)]
    with pytest.raises(TargetOutOfRange):
        bandsearch.kept_bands(outcomes)
    with pytest.raises(TargetOutOfRange):
        bandsearch.nominal_band(mid)


def test_top_band_that_may_run_off_fails():
    mid = [(797.5 + 8.0 * (band - 31)) * COUNT_HZ for band in range(bandsearch.BANDS)]
    assert bandsearch.search(mid) == [Outcome(31, False), Outcome(31, True)]
    with pytest.raises(TargetOutOfRange):
        bandsearch.kept_bands(bandsearch.search(mid))


# GARBLED INPUT

def _nan():
    mid = table()
    mid[5] = math.nan
    return mid


def _swapped():
    mid = table()
    mid[20], mid[21] = mid[21], mid[20]
    return mid


@pytest.mark.parametrize("mid", [_nan(), table()[:31], table() + [4e9], _swapped(), table(b21=806.0),
                                 ["3.1 GHz"] * 32])
def test_garbled_table_raises(mid):
    with pytest.raises(BandSearchError):
        bandsearch.search(mid)


def test_garbled_span_raises():
    low, high = [3.0e9] * bandsearch.BANDS, [3.2e9] * bandsearch.BANDS
    with pytest.raises(BandSearchError):
        bandsearch.worst_span([], low, high)
    with pytest.raises(BandSearchError):
        bandsearch.worst_span([32], low, high)
    high[16] = math.nan
    with pytest.raises(BandSearchError):
        bandsearch.worst_span([16], low, high)
