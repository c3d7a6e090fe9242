import numpy as np
import pytest

from hydex.lockmeas import (LockMeasurementError, cycle_offsets, lock_figures, lock_figures_from_wrdata, step_agreement,
                            step_error)

TREF = 8e-9
RATIO = 24.9375
TVCO = TREF / RATIO
CYCLES = 80

# Modulator output from cleared accumulators at 15/16, dither off: one whole period of 32.
MASH = [0, 3, 0, 0, 2, 1, 0, 2, 0, 2, 0, 1, 1, 2, -1, 3, -1, 2, 1, 1, 1, 0, 2, 0, 2, 0, 1, 2, 0, 1, 1, 1]


def reference(cycles=CYCLES):
    return 20e-9 + TREF * np.arange(cycles)


def vco_grid(start, stop, period=TVCO, phase=0.37):
    return start + period * (phase + np.arange(int((stop - start) / period) + 2))


def stream(offsets_ps, vco_period=TVCO):
    """Reference edges, fb edges offset by OFFSETS_PS cycle by cycle, and a VCO spanning both."""
    ref = reference(len(offsets_ps))
    fb = ref + np.asarray(offsets_ps) * 1e-12
    vco = vco_grid(ref[0] - 2e-9, ref[-1] + 2e-9, vco_period)
    return ref, fb, vco


# LOCKED STREAMS

def test_constant_offset():
    figures = lock_figures(*stream([37.0] * CYCLES))
    assert figures.count_error == 0
    assert figures.vco_cycles == 1596
    assert figures.phase_error_ps == pytest.approx(37.0, abs=1e-6)
    assert figures.phase_drift_ps == pytest.approx(0.0, abs=1e-6)
    assert figures.window_means_ps == pytest.approx((37.0, 37.0), abs=1e-6)


def test_sign_of_the_offset_is_kept():
    figures = lock_figures(*stream([-37.0] * CYCLES))
    assert figures.phase_error_ps == pytest.approx(37.0, abs=1e-6)
    assert figures.window_means_ps == pytest.approx((-37.0, -37.0), abs=1e-6)


def test_swapped_reference_and_fb_flip_the_mean():
    ref, fb, vco = stream([37.0] * CYCLES)
    straight = lock_figures(ref, fb, vco)
    swapped = lock_figures(fb, ref, vco)
    assert straight.window_means_ps == pytest.approx((37.0, 37.0), abs=1e-6)
    assert swapped.window_means_ps == pytest.approx((-37.0, -37.0), abs=1e-6)
    assert swapped.phase_error_ps == pytest.approx(37.0, abs=1e-6)


@pytest.mark.parametrize("earlier, later, error, drift", [
    (20.0, 50.0, 50.0, 30.0),
    (50.0, 20.0, 50.0, 30.0),
    (-60.0, 10.0, 60.0, 70.0),
    (10.0, -60.0, 60.0, 70.0),
])
def test_unequal_windows(earlier, later, error, drift):
    # A cycle is read at its opening reference edge, so the last edge, which only closes the
    # span, and the cycles before the last 64 carry a large offset that must not count.
    offsets = [900.0] * (CYCLES - 65) + [earlier] * 32 + [later] * 32 + [900.0]
    figures = lock_figures(*stream(offsets))
    assert figures.window_means_ps == pytest.approx((earlier, later), abs=1e-6)
    assert figures.phase_error_ps == pytest.approx(error, abs=1e-6)
    assert figures.phase_drift_ps == pytest.approx(drift, abs=1e-6)


def test_only_the_last_reference_edges_count():
    # The edge that closes the span has no fb edge yet, as at the end of a run.
    ref, fb, vco = stream([37.0] * CYCLES)
    figures = lock_figures(ref, fb[:-1], vco)
    assert figures.phase_error_ps == pytest.approx(37.0, abs=1e-6)


@pytest.mark.parametrize("cycles", [80, 93])
def test_mash_sequence_has_no_drift(cycles):
    # fb falls on VCO edges 24 + MASH[k] apart; 93 cycles puts the windows off the sequence's start.
    offset_ps = 25.0
    steps = np.array([24 + MASH[k % 32] for k in range(cycles)])
    first = 1000
    vco = 10e-9 + TVCO * np.arange(first + steps.sum() + 200)
    fb = vco[first + np.concatenate(([0], np.cumsum(steps)[:-1]))]
    grid = TREF * np.arange(cycles)
    lag = fb - grid
    ref = grid + lag[:32].mean() - offset_ps * 1e-12
    assert np.ptp(fb - ref) > 300e-12
    figures = lock_figures(ref, fb, vco)
    assert figures.phase_drift_ps == pytest.approx(0.0, abs=1e-3)
    assert figures.phase_error_ps == pytest.approx(offset_ps, abs=1e-3)
    assert figures.window_means_ps == pytest.approx((offset_ps, offset_ps), abs=1e-3)
    assert figures.count_error == 0


# COUNT

def test_two_vco_edges_missing():
    ref, fb, vco = stream([37.0] * CYCLES)
    middle = np.searchsorted(vco, ref[-30])
    vco = np.delete(vco, [middle, middle + 100])
    figures = lock_figures(ref, fb, vco)
    assert figures.vco_cycles == 1594
    assert figures.count_error == 2


def test_two_vco_edges_extra():
    ref, fb, vco = stream([37.0] * CYCLES)
    middle = np.searchsorted(vco, ref[-30])
    extra = [(vco[middle] + vco[middle + 1]) / 2, (vco[middle + 100] + vco[middle + 101]) / 2]
    figures = lock_figures(ref, fb, np.sort(np.concatenate((vco, extra))))
    assert figures.vco_cycles == 1598
    assert figures.count_error == 2


def test_fast_vco_counts_high():
    figures = lock_figures(*stream([37.0] * CYCLES, vco_period=TVCO * 1596 / 1598))
    assert figures.vco_cycles == 1598
    assert figures.count_error == 2


# MISSING OR GARBLED EDGES

def bad_streams():
    ref, fb, vco = stream([37.0] * CYCLES)
    swapped = ref.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    with_nan = fb.copy()
    with_nan[50] = np.nan
    return {
        "empty reference": (ref[:0], fb, vco),
        "empty fb": (ref, fb[:0], vco),
        "empty vco": (ref, fb, vco[:0]),
        "64 reference edges": (ref[-64:], fb, vco),
        "reference out of order": (swapped, fb, vco),
        "fb out of order": (ref, fb[::-1], vco),
        "nan in fb": (ref, with_nan, vco),
        "inf in vco": (ref, fb, np.append(vco, np.inf)),
        "fb edge missing": (ref, np.delete(fb, 50), vco),
        "fb edge extra": (ref, np.sort(np.append(fb, ref[50] + 2e-9)), vco),
        "fb at another frequency": (ref, ref[0] + 7.9e-9 * np.arange(CYCLES), vco),
        "fb half a period away": (ref, ref + TREF / 2, vco),
        "vco ends early": (ref, fb, vco[vco < ref[-10]]),
        "vco starts late": (ref, fb, vco[vco > ref[-60]]),
        "two-dimensional": (ref.reshape(2, -1), fb, vco),
    }


@pytest.mark.parametrize("case", list(bad_streams()))
def test_garbled_edges_raise(case):
    with pytest.raises(LockMeasurementError):
        lock_figures(*bad_streams()[case])


# WRDATA

def write_wrdata(path, ref, fb, vco, vdd=1.2, edge=40e-12):
    """ref_d and fb as straight ramps, tp - tn as a triangle whose rising zero crossings are VCO."""
    half = np.diff(vco).mean() / 2
    peaks = np.sort(np.concatenate((vco - half / 2, vco + half / 2)))
    corners = [peaks]
    for edges in (ref, fb):
        corners += [edges - edge / 2, edges + edge / 2, edges + 4e-9 - edge / 2, edges + 4e-9 + edge / 2]
    time = np.unique(np.concatenate(corners))
    time = time[(time >= peaks[0]) & (time <= peaks[-1])]

    def square(edges):
        rise = np.column_stack((edges - edge / 2, edges + edge / 2, edges + 4e-9 - edge / 2, edges + 4e-9 + edge / 2))
        level = np.tile([0.0, vdd, vdd, 0.0], len(edges))
        return np.interp(time, rise.ravel(), level, left=0.0, right=0.0)

    swing = np.interp(time, peaks, np.tile([-0.2, 0.2], len(vco)))
    columns = [square(ref), square(fb), 0.6 + swing / 2, 0.6 - swing / 2]
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table, fmt="%.14e")


def test_wrdata_figures(tmp_path):
    ref, fb, vco = stream([-37.0] * CYCLES)
    path = tmp_path / "lock.txt"
    write_wrdata(path, ref, fb, vco)
    figures = lock_figures_from_wrdata(path, vdd=1.2)
    assert figures.count_error == 0
    assert figures.phase_error_ps == pytest.approx(37.0, abs=1e-3)
    assert figures.window_means_ps == pytest.approx((-37.0, -37.0), abs=1e-3)
    assert figures.phase_drift_ps == pytest.approx(0.0, abs=1e-3)


def test_wrdata_truncated_raises(tmp_path):
    ref, fb, vco = stream([37.0] * CYCLES)
    path = tmp_path / "lock.txt"
    write_wrdata(path, ref, fb, vco)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(LockMeasurementError):
        lock_figures_from_wrdata(path, vdd=1.2)


def test_wrdata_cut_at_a_line_end_raises(tmp_path):
    # Whole lines, but the run stopped before the last 64 reference cycles were recorded.
    ref, fb, vco = stream([37.0] * CYCLES)
    path = tmp_path / "lock.txt"
    write_wrdata(path, ref, fb, vco)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(LockMeasurementError):
        lock_figures_from_wrdata(path, vdd=1.2)


def test_wrdata_unreadable_raises(tmp_path):
    path = tmp_path / "lock.txt"
    path.write_text("time v(ref_d) time v(fb) time v(tp) time v(tn)\n")
    with pytest.raises(LockMeasurementError):
        lock_figures_from_wrdata(path, vdd=1.2)
    with pytest.raises(LockMeasurementError):
        lock_figures_from_wrdata(tmp_path / "absent.txt", vdd=1.2)


# CYCLE OFFSETS AND STEP RESPONSE

def test_cycle_offsets_keep_sign_and_order():
    offsets = np.array([200.0, 150.0, -30.0, 10.0]) * 1e-12
    ref = reference(4)
    assert cycle_offsets(ref, ref + offsets) == pytest.approx(offsets, abs=1e-18)
    assert cycle_offsets(ref + offsets, ref) == pytest.approx(-offsets, abs=1e-18)


def test_cycle_offsets_refuse_a_missing_fb_edge():
    ref = reference(6)
    with pytest.raises(LockMeasurementError):
        cycle_offsets(ref, np.delete(ref + 20e-12, 3))
    with pytest.raises(LockMeasurementError):
        cycle_offsets(ref[:1], ref[:1])


@pytest.mark.parametrize("measured, predicted, share", [
    ([1.0, 0.5, 0.1], [1.0, 0.4, 0.1], 0.1),
    ([1.0, 0.4, 0.1], [1.0, 0.5, 0.1], 0.1),
    ([1.0, 0.5, 0.0], [1.0, 0.5, -0.3], 0.3),
    ([1.0, 0.5, 0.0], [2.0, 1.0, 0.0], 1.0),  # a model twice too large
])
def test_step_error_is_the_largest_difference_over_the_step(measured, predicted, share):
    step = 0.2e-9
    assert step_error(np.array(measured) * step, np.array(predicted) * step, step) == pytest.approx(share)
    assert step_error(np.array(measured) * -step, np.array(predicted) * -step, -step) == pytest.approx(share)


@pytest.mark.parametrize("measured, predicted, step", [
    ([1.0, 0.5], [1.0], 1.0),
    ([], [], 1.0),
    ([1.0, np.nan], [1.0, 0.5], 1.0),
    ([1.0, 0.5], [1.0, 0.5], 0.0),
    ([1.0, 0.5], [1.0, 0.5], np.inf),
])
def test_step_error_refuses_bad_input(measured, predicted, step):
    with pytest.raises(LockMeasurementError):
        step_error(np.array(measured), np.array(predicted), step)


# STEP AGREEMENT

AGREEMENT_CYCLES = 200


def decay(cycles=AGREEMENT_CYCLES, tau=30.0):
    return np.exp(-np.arange(cycles) / tau)


def ripple(cycles=AGREEMENT_CYCLES, start=5):
    """A settled error that repeats every 32 cycles, with its mean, and each cycle's place."""
    places = (start + np.arange(cycles)) % 32
    return 12e-12 + 8e-12 * np.sin(2 * np.pi * np.arange(32) / 32 + 0.4)[places], places


def test_agreement_with_the_model_and_a_rippling_settled_error():
    settled, places = ripple()
    shape = decay()
    share, step, found = step_agreement(0.18e-9 * shape + settled, shape, places)
    assert share == pytest.approx(0, abs=1e-9)
    assert step == pytest.approx(0.18e-9, rel=1e-9)
    assert found[places[:32]] == pytest.approx(settled[:32], abs=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_reads_a_slower_loop_and_keeps_the_sign(sign):
    cycles = 2 * AGREEMENT_CYCLES  # long enough for the slower loop to settle too
    settled, places = ripple(cycles)
    step = sign * 0.2e-9
    measured = step * decay(cycles, tau=45.0) + settled
    share, found, _ = step_agreement(measured, decay(cycles), places)
    expected = np.max(np.abs(decay(cycles, tau=45.0) - decay(cycles)))
    assert found == pytest.approx(step, rel=1e-2)
    assert share == pytest.approx(expected, rel=1e-2)
    assert 0.1 < share < 0.2


def test_agreement_catches_one_late_cycle():
    settled, places = ripple()
    measured = 0.2e-9 * decay() + settled
    measured[40] += 30e-12
    share, _, _ = step_agreement(measured, decay(), places)
    assert share == pytest.approx(0.15, rel=1e-6)


def test_agreement_keeps_the_model_tail_out_of_the_settled_error():
    # The model still holds 2% of the step at the end, as a type-2 loop that creeps back
    shape = decay() - 0.02
    shape[0] = 1.0
    settled, places = ripple()
    share, step, found = step_agreement(0.2e-9 * shape + settled, shape, places)
    assert share == pytest.approx(0, abs=1e-9)
    assert step == pytest.approx(0.2e-9, rel=1e-9)


@pytest.mark.parametrize("change", ["short", "skip", "repeat", "nan", "range", "unsettled", "flat", "fraction"])
def test_agreement_refuses_bad_input(change):
    settled, places = ripple()
    shape = decay()
    measured = 0.2e-9 * shape + settled
    if change == "short":
        measured, shape, places = measured[:100], shape[:100], places[:100]
    elif change == "skip":
        places = places.copy()
        places[50:] = (places[50:] + 1) % 32
    elif change == "repeat":
        places = places.copy()
        places[50] = places[49]
    elif change == "nan":
        measured[10] = np.nan
    elif change == "range":
        places = places + 32
    elif change == "unsettled":
        shape = np.ones(AGREEMENT_CYCLES)
    elif change == "flat":
        measured = settled.copy()
    elif change == "fraction":
        places = places.astype(float)
    with pytest.raises(LockMeasurementError):
        step_agreement(measured, shape, places)
