import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from hydex import edges, spice  # noqa: E402

GAINS = {"icp": 77e-6, "c1": 93e-12, "c2": 1.2e-12, "c3": 0.9e-12, "vctrl_load": 0.8e-12}
TOTAL = GAINS["c1"] + GAINS["c2"] + GAINS["c3"] + GAINS["vctrl_load"]
SCALE = GAINS["icp"] / TOTAL  # volts on the filter for each second of phase error
KVCO = 130e6


def segments(late_errors, early_errors, gain=1.0, common=0.0):
    """Late and early segments of a pump GAIN times Icp with COMMON volts each cycle on top."""
    found = []
    for (name, sign, _), errors in zip(loop.SHORT_SEGMENTS, (late_errors, early_errors)):
        errors = np.asarray(errors, dtype=float)
        found.append({"name": name, "sign": sign, "errors": errors,
                      "change": gain * SCALE * errors.sum() + common * errors.size})
    return found


# JUDGED ON THE MEASURED PHASE ERRORS

@pytest.mark.parametrize("late, early", [([149e-12] * 5, [-66e-12] * 5), ([66e-12] * 5, [-149e-12] * 5)])
def test_unequal_errors_in_both_orders_are_judged_each_on_its_own(late, early):
    judged = loop.judge_corrections(segments(late, early), GAINS, KVCO)
    assert judged["right"]
    for segment, errors in zip(judged["segments"], (late, early)):
        assert segment["expected"] == pytest.approx(SCALE * sum(errors))
        assert segment["phase_error"] == pytest.approx(errors[0])
        assert segment["ratio"] == pytest.approx(1.0)
    assert judged["difference_ratio"] == pytest.approx(1.0)
    assert judged["offset"] == pytest.approx(0.0, abs=1e-9)


def test_charge_that_moves_both_segments_up_is_the_common_offset():
    # Both segments move UP-ward, as the filter did in the recorded run, and the pump is still right
    per_cycle = 0.1e-3
    judged = loop.judge_corrections(segments([100e-12] * 5, [-100e-12] * 5, common=per_cycle), GAINS, KVCO)
    late, early = judged["segments"]
    assert late["change"] > 0 and early["change"] > 0
    assert judged["right"]
    assert judged["offset"] == pytest.approx(5 * per_cycle)
    assert judged["offset_s"] == pytest.approx(per_cycle / SCALE)


@pytest.mark.parametrize("gain", [2.0, 0.4, -1.0])
def test_a_pump_of_twice_too_little_or_the_wrong_sign_fails(gain):
    judged = loop.judge_corrections(segments([149e-12] * 5, [-66e-12] * 5, gain=gain), GAINS, KVCO)
    assert not judged["right"]


@pytest.mark.parametrize("gain", [1.4, 0.6])
def test_a_pump_within_the_tolerance_passes(gain):
    assert loop.judge_corrections(segments([120e-12] * 5, [-80e-12] * 5, gain=gain), GAINS, KVCO)["right"]


def test_one_segment_off_alone_fails():
    found = segments([149e-12] * 5, [-66e-12] * 5)
    found[1]["change"] *= 2.5
    judged = loop.judge_corrections(found, GAINS, KVCO)
    assert not judged["right"]
    assert judged["segments"][0]["ratio"] != pytest.approx(1.0, abs=0.05)


def test_errors_of_one_sign_cannot_judge_the_early_segment():
    judged = loop.judge_corrections(segments([150e-12] * 5, [20e-12] * 5), GAINS, KVCO)
    assert not judged["segments"][1]["right"]
    assert not judged["right"]


def test_a_falling_oscillator_curve_reverses_the_expected_change():
    found = segments([100e-12] * 5, [-100e-12] * 5, gain=-1.0)
    assert loop.judge_corrections(found, GAINS, -KVCO)["right"]
    assert not loop.judge_corrections(found, GAINS, KVCO)["right"]


# SEGMENTS FROM THE WAVES

FIRST_FB = 4e-9
STEP = 2e-12


def square(time, rises, width=4e-9, edge=30e-12):
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return 1.2 * level


def short_wave(errors, gain=1.0, common=0.0, ripple=0.008):
    """A short run whose fb edges sit ERRORS after ref_d, each pulse moving the filter's charge by GAIN
    times Icp times its error plus COMMON, with vctrl rippled at twice the oscillator's frequency."""
    periods = np.arange(1, len(errors) + 1)
    ref = FIRST_FB + periods * loop.T_REF
    fb = ref + np.asarray(errors)
    time = np.arange(0.0, FIRST_FB + (len(errors) + 0.5) * loop.T_REF, STEP)
    charge = np.full_like(time, 0.55)
    for rise, error in zip(np.maximum(ref, fb), errors):
        charge += (gain * SCALE * error + common) * np.clip((time - rise) / 0.5e-9, 0, 1)
    # C2 and C3 still hold part of each pulse as it settles, which the charge counts at their share
    spread = 0.02 * np.sin(2 * np.pi * time / loop.T_REF)
    vcp = charge + spread
    c1top = charge - spread * GAINS["c2"] / GAINS["c1"]
    vctrl = charge + ripple * np.sin(2 * np.pi * 2 * loop.F_VCO * time)
    return {"time": time, "ref_d": square(time, np.concatenate([[FIRST_FB], ref])),
            "fb": square(time, np.concatenate([[FIRST_FB], fb])), "c1top": c1top, "vcp": vcp, "vctrl": vctrl}


def bounds():
    return [FIRST_FB + (end + 0.5) * loop.T_REF for end in [0] + [end for _, _, end in loop.SHORT_SEGMENTS]]


ERRORS = [170e-12, -120e-12, 530e-12, 230e-12, -70e-12, 30e-12, 40e-12, -260e-12, 80e-12, -220e-12]


def test_segments_read_each_error_and_the_change_through_the_ripple():
    found = loop.short_segments(short_wave(ERRORS, common=0.02e-3), 1.2, bounds(), GAINS)
    assert [segment["name"] for segment in found] == ["late", "early"]
    assert found[0]["errors"] == pytest.approx(ERRORS[:5], abs=0.5e-12)
    assert found[1]["errors"] == pytest.approx(ERRORS[5:], abs=0.5e-12)
    for segment, errors in zip(found, (ERRORS[:5], ERRORS[5:])):
        assert segment["change"] == pytest.approx(SCALE * sum(errors) + 5 * 0.02e-3, rel=0.02)
    judged = loop.judge_corrections(found, GAINS, KVCO)
    assert judged["right"]
    assert judged["offset_s"] == pytest.approx(0.02e-3 / SCALE, rel=0.05)


def test_a_pump_of_twice_the_gain_is_seen_through_the_waves():
    found = loop.short_segments(short_wave(ERRORS, gain=2.0), 1.2, bounds(), GAINS)
    assert not loop.judge_corrections(found, GAINS, KVCO)["right"]


def test_the_ripple_alone_moves_no_charge():
    found = loop.short_segments(short_wave([100e-12] * 5 + [-100e-12] * 5, gain=0.0), 1.2, bounds(), GAINS)
    for segment in found:
        assert abs(segment["change"]) < 0.01 * SCALE * 500e-12


def test_a_missing_fb_edge_fails():
    wave = short_wave(ERRORS)
    time = wave["time"]
    gone = (time > FIRST_FB + 3.6 * loop.T_REF) & (time < FIRST_FB + 4.9 * loop.T_REF)
    wave["fb"][gone] = 0.0
    with pytest.raises(spice.SimulationError):
        loop.short_segments(wave, 1.2, bounds(), GAINS)


def test_a_missing_filter_node_fails():
    wave = short_wave(ERRORS)
    del wave["c1top"]
    with pytest.raises(edges.WaveformError):
        loop.short_segments(wave, 1.2, bounds(), GAINS)


def test_a_garbled_short_run_file_fails(tmp_path):
    path = tmp_path / "short.data"
    path.write_text("0 0.1 0 0.2 0 0.3\n1e-9 0.1 1e-9 nan 1e-9 0.3\n")
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(path, loop.WHOLE_COLUMNS)


# ALIGNMENT ON THE RUNNING DIVIDER

def test_the_anchor_takes_out_the_first_period_excess():
    first_ratio = loop.mash.divider_ratios(loop.RATIO_INT, loop.RATIO_FRAC, 1)[0]
    running = 3.85e-9
    fb = np.array([running - 48e-12, running + first_ratio / loop.F_VCO])
    assert loop.fb_anchor(fb) == pytest.approx(running, abs=1e-15)


def test_the_anchor_needs_two_edges():
    with pytest.raises(spice.SimulationError):
        loop.fb_anchor(np.array([3.8e-9]))


def alignment_wave(first_fb, excess, ref=1.34e-9, stop=16e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    first_ratio = loop.mash.divider_ratios(loop.RATIO_INT, loop.RATIO_FRAC, 1)[0]
    wave = {"time": time}
    for name, rises in (("fb", [first_fb, first_fb + excess + first_ratio / loop.F_VCO]),
                        ("ref_d", [ref, ref + loop.T_REF])):
        level = np.zeros_like(time)
        for rise in rises:
            level[(time >= rise) & (time < rise + 3e-9)] = 1.2
        wave[name] = level
    return wave


@pytest.mark.parametrize("excess", [48e-12, -6e-12])
def test_the_whole_deck_aligns_on_the_running_divider(excess):
    first, _ = loop.first_alignment(alignment_wave(3.8e-9, 0.0), 1.2, 0.2e-9, running=True)
    moved, found = loop.first_alignment(alignment_wave(3.8e-9, excess), 1.2, 0.2e-9, running=True)
    assert found == pytest.approx(3.8e-9, abs=1e-12)
    assert moved - first == pytest.approx(excess, abs=2e-12)
    # The settling run's fitted divider has no such excess, and keeps its first edge
    assert loop.first_alignment(alignment_wave(3.8e-9, excess), 1.2, 0.2e-9)[0] == pytest.approx(first, abs=2e-12)
