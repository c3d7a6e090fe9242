from hydex import mash


def test_quarter_sixteenths_sequence_and_period():
    seq = mash.sequence(983040, 96)
    assert seq[:8] == [0, 3, 0, 0, 2, 1, 0, 2]
    assert seq[:32] == seq[32:64] == seq[64:96]
    assert sum(seq[:32]) == 30


def test_range_and_mean_for_spread_bottom():
    seq = mash.sequence(int(0.875 * 2**20), 4096)
    assert min(seq) >= -3 and max(seq) <= 4
    assert abs(sum(seq) / len(seq) - 0.875) < 1e-3


def test_zero_fraction_is_silent():
    assert mash.sequence(0, 50) == [0] * 50


def test_divider_ratios_start_on_the_integer_part():
    ratios = mash.divider_ratios(24, 983040, 33)
    assert len(ratios) == 33
    assert ratios[0] == 24
    assert ratios[1:] == [24 + value for value in mash.sequence(983040, 32)]
    assert ratios[1:5] == [24, 27, 24, 24]
