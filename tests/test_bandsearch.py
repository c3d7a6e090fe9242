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


# HELD BAND

def test_choice_scales_sweep_a_whole_step():
    mid = table(step=5.0)
    scales = bandsearch.choice_scales(mid, 16, points=5)
    assert len(scales) == 5
    # The target lands half a step below band 16 at the first scale and half a step above at the last.
    assert scales[0] * (mid[16] - 2.5 * COUNT_HZ) == pytest.approx(bandsearch.target_hz())
    assert scales[-1] * (mid[16] + 2.5 * COUNT_HZ) == pytest.approx(bandsearch.target_hz())
    assert scales[0] > 1 > scales[-1]
    with pytest.raises(BandSearchError):
        bandsearch.choice_scales(mid, 31)


def test_fill_table_scales_from_the_nearest_simulated_band():
    reference = table(step=5.0)
    filled = bandsearch.fill_table({15: reference[15] * 1.002, 17: reference[17] * 0.999}, reference)
    assert filled[15] == pytest.approx(reference[15] * 1.002)
    assert filled[3] == pytest.approx(reference[3] * 1.002)
    assert filled[30] == pytest.approx(reference[30] * 0.999)
    assert filled[16] == pytest.approx(reference[16] * 1.002)  # a tie takes the lower band
    with pytest.raises(BandSearchError):
        bandsearch.fill_table({}, reference)


def test_held_kept_refuses_an_estimated_band_near_the_target():
    mid = table(step=5.0)
    scales = bandsearch.choice_scales(mid, 16, points=9)
    assert bandsearch.held_kept(mid, set(range(13, 20)), scales) == [15, 16, 17]
    with pytest.raises(BandSearchError):
        bandsearch.held_kept(mid, {16}, scales)


def _window(centre_hz, below_hz, above_hz):
    return {band: centre_hz + 5 * COUNT_HZ * (band - 16) - below_hz for band in range(14, 19)}, \
           {band: centre_hz + 5 * COUNT_HZ * (band - 16) + above_hz for band in range(14, 19)}


def test_held_margin_of_a_wide_and_a_narrow_band():
    mid = table(step=5.0)
    scales = bandsearch.choice_scales(mid, 16, points=21)
    low, high = _window(mid[16], 40e6, 40e6)
    wide = bandsearch.held_margin(mid, low, high, scales, 3.103e9, 3.125e9)
    low, high = _window(mid[16], 12e6, 40e6)
    narrow = bandsearch.held_margin(mid, low, high, scales, 3.103e9, 3.125e9)
    assert wide[0] > 0 > narrow[0]
    # At the one scale 1 band 16 sits on the target, 25.8 MHz from the low line and 32.2 MHz
    # from the high one. Held 10 MHz low, the high side loses 10 MHz.
    low, high = _window(mid[16], 40e6, 40e6)
    assert bandsearch.held_margin(mid, low, high, [1.0], 3.103e9, 3.125e9) == (
        pytest.approx(25.8125e6), 1.0, 16)
    low, high = _window(mid[16] - 10e6, 40e6, 40e6)
    assert bandsearch.held_margin(mid, low, high, [1.0], 3.103e9, 3.125e9) == (
        pytest.approx(22.1875e6), 1.0, 16)


def test_held_margin_picks_the_worst_in_both_orders():
    mid = table(step=5.0)
    scales = bandsearch.choice_scales(mid, 16, points=21)
    low, high = _window(mid[16], 40e6, 40e6)
    forward = bandsearch.held_margin(mid, low, high, scales, 3.103e9, 3.125e9)
    backward = bandsearch.held_margin(mid, low, high, scales[::-1], 3.103e9, 3.125e9)
    assert forward == backward


def test_held_margin_fails_for_a_band_not_simulated():
    mid = table(step=5.0)
    scales = bandsearch.choice_scales(mid, 16, points=21)
    low, high = _window(mid[16], 40e6, 40e6)
    del low[17]
    with pytest.raises(BandSearchError):
        bandsearch.held_margin(mid, low, high, scales, 3.103e9, 3.125e9)


# GAIN

VOLTS = [0.3, 0.35, 0.45, 0.55, 0.6, 0.65, 0.75, 0.85, 0.9]


def test_gain_of_a_straight_curve():
    frequency = [3.0e9 + 150e6 * volt for volt in VOLTS]
    mean, least, largest = bandsearch.gain_over(VOLTS, frequency, 0.6, 0.25, 0.45, 0.75)
    assert mean == pytest.approx(150e6)
    assert least == pytest.approx(150e6)
    assert largest == pytest.approx(150e6)


def test_gain_finds_a_bump_in_the_range_only():
    slopes = [100e6, 100e6, 150e6, 150e6, 300e6, 150e6, 150e6, 60e6]
    frequency = [3.0e9]
    for index, slope in enumerate(slopes):
        frequency.append(frequency[-1] + slope * (VOLTS[index + 1] - VOLTS[index]))
    mean, least, largest = bandsearch.gain_over(VOLTS, frequency, 0.6, 0.25, 0.5, 0.7)
    assert largest == pytest.approx(300e6)
    assert least == pytest.approx(150e6)
    assert mean == pytest.approx((100e6 * 0.1 + 150e6 * 0.15 + 300e6 * 0.05 + 150e6 * 0.2) / 0.5)
    # Given in reverse order, the curve is the same.
    assert bandsearch.gain_over(VOLTS[::-1], frequency[::-1], 0.6, 0.25, 0.5, 0.7) == (mean, least, largest)


def test_volts_at_inverts_and_clips():
    frequency = [3.0e9 + 150e6 * volt for volt in VOLTS]
    assert bandsearch.volts_at(VOLTS, frequency, 3.0e9 + 150e6 * 0.5) == pytest.approx(0.5)
    assert bandsearch.volts_at(VOLTS, frequency, 2.0e9) == 0.3
    assert bandsearch.volts_at(VOLTS, frequency, 4.0e9) == 0.9


@pytest.mark.parametrize("volts, frequency", [
    (VOLTS, [3.0e9] * 9),
    (VOLTS[:2], [3.0e9, 3.1e9]),
    (VOLTS, [3.0e9 + 150e6 * volt for volt in VOLTS][:8]),
    (VOLTS, [math.nan] + [3.0e9 + 150e6 * volt for volt in VOLTS[1:]]),
    (VOLTS, ["3 GHz"] * 9),
])
def test_garbled_curve_raises(volts, frequency):
    with pytest.raises(BandSearchError):
        bandsearch.gain_over(volts, frequency, 0.6, 0.25, 0.45, 0.75)


# VISITED BANDS

def test_visited_bands_follow_the_binary_path():
    # 1% high: 16 and 15 read high, 8, 12 and 14 low, and 14 is counted against 15 at the end.
    high = [value * 1.01 for value in table(step=5.0)]
    assert bandsearch.visited_bands(high) == [8, 12, 14, 15, 16]
    # 1% low: the path climbs through 24, 20, 18, 19 and 17 and keeps 18.
    low = [value * 0.99 for value in table(step=5.0)]
    assert bandsearch.visited_bands(low) == [16, 17, 18, 19, 20, 24]
    assert set(bandsearch.kept_bands(bandsearch.search(low))) <= set(bandsearch.visited_bands(low))
    with pytest.raises(BandSearchError):
        bandsearch.visited_bands(low[:31])


def test_held_ends_keep_the_low_end_of_the_upper_bands_and_the_high_end_of_the_lower():
    # Over a whole step band 15 is kept only with band 16 at the largest scales, and band 17
    # only with band 16 at the smallest, so band 15's low end and band 17's high end cannot
    # set the margin.
    mid = table(step=5.0)
    scales = bandsearch.choice_scales(mid, 16, points=21)
    pairs = bandsearch.kept_pairs(mid, scales)
    assert {band for _, band in pairs} == {15, 16, 17}
    low, high = bandsearch.held_ends(mid, scales)
    assert (low, high) == ([16, 17], [15, 16])
    # reversed scales give the same ends
    assert bandsearch.held_ends(mid, scales[::-1]) == (low, high)


def test_held_margin_needs_only_the_ends_that_can_set_it():
    mid = table(step=5.0)
    scales = bandsearch.choice_scales(mid, 16, points=21)
    for below in (12e6, 40e6):
        low, high = _window(mid[16], below, 40e6)
        full = bandsearch.held_margin(mid, low, high, scales, 3.103e9, 3.125e9)
        needed_low, needed_high = bandsearch.held_ends(mid, scales)
        part = bandsearch.held_margin(mid, {band: low[band] for band in needed_low},
                                      {band: high[band] for band in needed_high}, scales, 3.103e9, 3.125e9)
        assert part[0] == pytest.approx(full[0])
        # the margin from every end, worked out here without held_ends
        every = min(min(3.103e9 - scale * low[band], scale * high[band] - 3.125e9)
                    for scale, band in bandsearch.kept_pairs(mid, scales))
        assert part[0] == pytest.approx(every)
    with pytest.raises(BandSearchError):
        bandsearch.held_margin(mid, {16: low[16]}, high, scales, 3.103e9, 3.125e9)


def test_held_margin_refuses_window_ends_that_do_not_rise_with_the_band():
    mid = table(step=5.0)
    scales = bandsearch.choice_scales(mid, 16, points=21)
    low, high = _window(mid[16], 40e6, 40e6)
    low[16], low[17] = low[17], low[16]
    with pytest.raises(BandSearchError):
        bandsearch.held_margin(mid, low, high, scales, 3.103e9, 3.125e9)
    low, high = _window(mid[16], 40e6, 40e6)
    high[15] = math.nan
    with pytest.raises(BandSearchError):
        bandsearch.held_margin(mid, low, high, scales, 3.103e9, 3.125e9)
