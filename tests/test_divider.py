import importlib.util

import numpy as np
import pytest

from hydex import spice

_spec = importlib.util.spec_from_file_location("divider_bench", spice.ROOT / "benches/divider.py")
divider = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(divider)

PERIOD = 0.25e-9


# WORD SCHEDULE

def test_schedule_follows_each_ratio():
    starts, data_times, select_times = divider.schedule(10e-9, [16, 20, 18], PERIOD)
    assert starts == pytest.approx([10e-9, 14e-9, 19e-9], abs=1e-18)
    # data at half of each period, the select at three quarters
    assert data_times == pytest.approx([8e-9, 12e-9], abs=1e-18)
    assert select_times == pytest.approx([13e-9, 17.75e-9], abs=1e-18)


def test_schedule_keeps_the_order_of_the_words():
    starts_up, _, select_up = divider.schedule(0.0, [16, 31, 16], PERIOD)
    starts_down, _, select_down = divider.schedule(0.0, [31, 16, 16], PERIOD)
    assert starts_up[2] == pytest.approx(starts_down[2], abs=1e-18)
    assert starts_up[1] == pytest.approx(4e-9, abs=1e-18)
    assert starts_down[1] == pytest.approx(7.75e-9, abs=1e-18)
    assert select_up[1] == pytest.approx(4e-9 + 0.75 * 31 * PERIOD, abs=1e-18)
    assert select_down[1] == pytest.approx(7.75e-9 + 0.75 * 16 * PERIOD, abs=1e-18)


@pytest.mark.parametrize("first_rise, words, period", [
    (np.nan, [16, 17], PERIOD),
    (1e-9, [16, 17], 0.0),
    (1e-9, [16], PERIOD),
    (1e-9, [16, 32], PERIOD),
    (1e-9, [15, 16], PERIOD),
])
def test_schedule_refuses_garbled_input(first_rise, words, period):
    with pytest.raises(ValueError):
        divider.schedule(first_rise, words, period)


# WORD DELAYS

def word_waves(moves, late_from):
    """1.2 V bits that each step at MOVES (bit, time), with the late select high from LATE_FROM."""
    time = np.arange(0, 30e-9, 10e-12)
    waves = {"time": time, "late": np.where(time >= late_from, 1.2, 0.0)}
    for bit in range(4):
        waves[f"p{bit}"] = np.zeros_like(time)
    for bit, at in moves:
        waves[f"p{bit}"] = np.where(time >= at, 1.2 - waves[f"p{bit}"], waves[f"p{bit}"])
    return waves


def test_word_delays_take_the_first_bit_and_its_path():
    rises = np.array([0.0, 10e-9, 20e-9])
    waves = word_waves([(2, 1.5e-9), (0, 1e-9), (3, 16e-9), (1, 14e-9)], late_from=8e-9)
    delays = divider.word_delays(waves, rises, 1.2)
    assert [delay for delay, _ in delays["early"]] == pytest.approx([1e-9], abs=1e-11)
    assert [delay for delay, _ in delays["late"]] == pytest.approx([4e-9], abs=1e-11)
    assert [period for _, period in delays["early"] + delays["late"]] == pytest.approx([10e-9, 10e-9])


def test_word_delays_skip_a_period_without_a_move():
    rises = np.array([0.0, 10e-9, 20e-9])
    waves = word_waves([(1, 13e-9)], late_from=0.0)
    delays = divider.word_delays(waves, rises, 1.2)
    assert delays["early"] == []
    assert [delay for delay, _ in delays["late"]] == pytest.approx([3e-9], abs=1e-11)


# PERIOD COUNTS

def test_period_counts_from_rise_spacing():
    rises = np.cumsum([1e-9, 16 * PERIOD, 29 * PERIOD + 0.1 * PERIOD, 21 * PERIOD - 0.1 * PERIOD])
    counts, offsets = divider.period_counts(rises, PERIOD)
    assert counts.tolist() == [16, 29, 21]
    assert offsets == pytest.approx([0.0, 0.1, -0.1], abs=1e-9)


def test_period_counts_see_a_swallow_and_a_double_period():
    counts, _ = divider.period_counts([0.0, 17 * PERIOD, 49 * PERIOD], PERIOD)
    assert counts.tolist() == [17, 32]


@pytest.mark.parametrize("rises, period", [
    ([1e-9], PERIOD),
    ([1e-9, np.nan], PERIOD),
    ([2e-9, 1e-9], PERIOD),
    ([1e-9, 1e-9], PERIOD),
    ([1e-9, 5e-9], 0.0),
])
def test_period_counts_refuse_garbled_input(rises, period):
    with pytest.raises(divider.WaveformError):
        divider.period_counts(rises, period)


# JUDGING

def judged_run(words, counted, late_periods=(1,), late_share=0.4):
    """1.2 V ratio bits that present WORDS as the divider would take them, and fb rises COUNTED input periods apart."""
    rises = np.concatenate([[2e-9], 2e-9 + PERIOD * np.cumsum(counted)])
    time = np.arange(0, rises[-1] + 1e-9, 5e-12)
    waves = {"time": time, "late": np.zeros_like(time)}
    for bit in range(4):
        waves[f"p{bit}"] = np.zeros_like(time)
    # word k is on the bits before rise k and moves in period k - 1, early or late
    for index, ratio in enumerate(words):
        if index == 0:
            since = 0.0
        else:
            start, stop = rises[index - 1], rises[index]
            late = index - 1 in late_periods
            since = start + (late_share if late else 0.1) * (stop - start)
            if late:
                waves["late"][(time >= start) & (time < stop)] = 1.2
        for bit in range(4):
            waves[f"p{bit}"][time >= since] = 1.2 * ((ratio - 16) >> bit & 1)
    return waves, rises


def test_judge_passes_a_clean_run():
    words = [16, 17, 31, 21, 29]
    waves, rises = judged_run(words, words)
    miscounts, periods, offset, delays, notes = divider.judge("t", waves, rises, PERIOD, words, 1.2)
    assert (miscounts, periods, notes) == (0, 5, [])
    assert offset == pytest.approx(0.0, abs=1e-6)
    assert len(delays["early"]) == 3 and len(delays["late"]) == 1


@pytest.mark.parametrize("counted", [[16, 18, 31, 21, 29], [16, 17, 31, 21, 28]])
def test_judge_sees_one_period_off_by_a_count(counted):
    words = [16, 17, 31, 21, 29]
    waves, rises = judged_run(words, counted)
    miscounts, _, _, _, notes = divider.judge("t", waves, rises, PERIOD, words, 1.2)
    assert miscounts >= 1
    assert any("input periods" in note for note in notes)


def test_judge_refuses_a_period_between_counts():
    words = [16, 17, 20]
    waves, rises = judged_run(words, words)
    rises = rises.copy()
    rises[2] += 0.3 * PERIOD
    miscounts, _, offset, _, _ = divider.judge("t", waves, rises, PERIOD, words, 1.2)
    assert miscounts == 2
    assert offset == pytest.approx(0.3, abs=1e-6)


def test_judge_refuses_a_run_that_ends_early():
    words = [16, 17, 31, 21, 29]
    waves, rises = judged_run(words, words)
    miscounts, periods, _, _, notes = divider.judge("t", waves, rises[:-1], PERIOD, words, 1.2)
    assert (miscounts, periods) == (1, 4)
    assert any("scheduled" in note for note in notes)


def test_judge_refuses_a_run_without_late_words():
    words = [16, 17, 31, 21, 29]
    waves, rises = judged_run(words, words, late_periods=())
    miscounts, _, _, _, notes = divider.judge("t", waves, rises, PERIOD, words, 1.2)
    assert miscounts == 1
    assert any("late path 0 times" in note for note in notes)


def test_judge_passes_a_held_word_on_one_path():
    words = [16, 16, 16]
    waves, rises = judged_run(words, words, late_periods=())
    miscounts, periods, _, delays, notes = divider.judge("t", waves, rises, PERIOD, words, 1.2)
    assert (miscounts, periods, notes) == (0, 3, [])
    assert delays == {"early": [], "late": []}


def test_judge_sees_a_miscount_under_a_held_word():
    words = [16, 16, 16]
    waves, rises = judged_run(words, [16, 17, 16], late_periods=())
    miscounts, _, _, _, notes = divider.judge("t", waves, rises, PERIOD, words, 1.2)
    assert miscounts == 1
    assert any("17.00 input periods, commanded 16" in note for note in notes)


def test_judge_refuses_a_word_after_half_the_period():
    words = [16, 17, 31, 21, 29]
    waves, rises = judged_run(words, words, late_share=0.6)
    miscounts, _, _, _, notes = divider.judge("t", waves, rises, PERIOD, words, 1.2)
    assert miscounts == 1
    assert any("after half the period" in note for note in notes)


# SOURCES

def source_points(text):
    """(time, volts) pairs of the pwl() in a behavioural source line."""
    inside = text.split("pwl(", 1)[1].rsplit(")", 1)[0]
    values = [float(value) for value in inside.split(",")[1:]]
    return list(zip(values[0::2], values[1::2]))


def test_level_source_moves_only_where_the_level_changes():
    text = divider.level_source("d0", "d0", [0, 1, 1, 0], [1e-9, 2e-9, 3e-9], 1.2, buffered=False)
    points = source_points(text.splitlines()[0])
    assert [time for time, _ in points[:-1]] == pytest.approx([0, 0.95e-9, 1e-9, 2.95e-9, 3e-9], abs=1e-15)
    assert [volts for _, volts in points] == pytest.approx([0, 0, 1.2, 1.2, 0, 0])
    assert "200" in text.splitlines()[1] and "sg13g2_buf_1" not in text


def test_level_source_holds_a_single_level():
    text = divider.level_source("late", "late", [1], [], 1.14)
    points = source_points(text.splitlines()[0])
    assert len(points) == 2 and all(volts == pytest.approx(1.14) for _, volts in points)
    assert text.splitlines()[-1].startswith("xlatebuf late late_r")


def test_word_path_puts_the_slow_path_on_the_select_high_input():
    text = divider.word_path([16, 21], [1e-9], [0, 1], [2e-9], 21, 1.2)
    for bit in range(4):
        # mux2 pins are X A0 A1 S, so late high picks the rppd and cap_cmim
        assert f"xpath{bit} p{bit} q{bit} q{bit}_late late vdd 0 sg13g2_mux2_1" in text
        assert f"xlate{bit} q{bit} q{bit}_late 0 rppd w=0.5u l=21u b=0" in text
    # 21 - 16 sets bits 0 and 2
    last = {line.split()[0]: source_points(line)[-1][1] for line in text.splitlines() if line.startswith("bd")}
    assert last == pytest.approx({"bd0": 1.2, "bd1": 0.0, "bd2": 1.2, "bd3": 0.0})
    # every word source counts from the first rise, which node first_rise holds in ns
    sources = [line for line in text.splitlines() if line.startswith("b")]
    assert len(sources) == 5 and all("v=pwl(time - 1e-9 * v(first_rise), 0.0" in line for line in sources)


def test_source_counts_from_the_start_without_an_origin():
    assert divider.source("rst", [(0, 1), (1e-9, 0)], 1.2).startswith("brst rst_source 0 v=pwl(time, 0.0")


def test_first_move_is_the_earliest_edge_of_a_word_source():
    words = [16, 16, 16, 17, 20]
    starts, data_times, select_times = divider.schedule(0.0, words, PERIOD)
    levels = divider.path_levels(len(words), 2)
    # the select falls at three quarters of the first period, before the data's first move
    assert divider.first_move(words, data_times, levels, select_times) == pytest.approx(3e-9 - 50e-12, abs=1e-18)
    assert divider.first_move(words, data_times, [1] * 5, select_times) == pytest.approx(
        starts[1] + 2e-9 - 50e-12, abs=1e-18)
    assert divider.first_move([16] * 5, data_times, [1] * 5, select_times) is None


def test_path_levels_send_the_first_judged_word_change_late():
    assert divider.path_levels(5, 2) == [1, 0, 1, 0, 1]
    assert divider.path_levels(4, 3) == [0, 1, 0, 1]
    # the first judged period runs at 16 and the next word differs from it
    for words in divider.WORDS.values():
        assert words[0] == 16
        assert not divider.changes(words) or words[1] != 16


# RATIOS AT EACH FREQUENCY

def lacking(walk):
    """Ratios from 16 to 31 and changes of the sequence that WALK does not take."""
    ratios = set(range(16, 32)) - set(walk)
    steps = set(zip(divider.SEQUENCE, divider.SEQUENCE[1:])) - set(zip(walk, walk[1:]))
    return ratios, steps


def shortest(steps):
    """Fewest input periods of a walk over every ratio that holds STEPS. A period follows one word
    and leads to one, so a ratio runs as often as it is entered or left, and at least once."""
    entered = {ratio: sum(new == ratio for _, new in steps) for ratio in range(16, 32)}
    left = {ratio: sum(old == ratio for old, _ in steps) for ratio in range(16, 32)}
    return sum(ratio * max(1, entered[ratio], left[ratio]) for ratio in range(16, 32))


def bit_moves(walk):
    """(bit, new level, late path) for every bit that moves between two words of WALK."""
    levels = divider.path_levels(len(walk), 0)
    moves = set()
    for index, (old, new) in enumerate(zip(walk, walk[1:])):
        for bit in range(4):
            level = (new - 16) >> bit & 1
            if level != (old - 16) >> bit & 1:
                moves.add((bit, level, levels[index]))
    return moves


def test_highest_frequency_runs_every_ratio_and_every_change_of_the_sequence():
    words = divider.WORDS["highest"]
    assert lacking(words) == (set(), set())
    assert (21, 29) in zip(words, words[1:]) and (29, 21) in zip(words, words[1:])
    assert sum(words) == shortest(list(zip(divider.SEQUENCE, divider.SEQUENCE[1:]))) == 397


@pytest.mark.parametrize("walk, missing", [
    ([16, 17, 18, 19, 20] + divider.SEQUENCE + [22, 26, 30], ({31}, set())),
    ([16, 17, 18, 19, 20, 25, 21, 29, 27, 23, 28, 24, 21, 22, 26, 30, 31], (set(), {(29, 21), (21, 27)})),
    (list(range(16, 32)), (set(), set(zip(divider.SEQUENCE, divider.SEQUENCE[1:])))),
])
def test_lacking_names_what_a_walk_leaves_out(walk, missing):
    assert lacking(walk) == missing


def test_highest_walk_moves_every_bit_both_ways_on_both_paths():
    assert len(bit_moves(divider.WORDS["highest"])) == 16
    # the full sweep moved bit 0 up only on the late path
    assert (0, 1, 0) not in bit_moves(list(range(16, 32)) + divider.SEQUENCE)


def test_lock_frequency_runs_the_search_monitor_and_modulator_ratios():
    words = divider.WORDS["lock"]
    assert set(words) == {16} | set(range(21, 30))
    assert words[:2] == [16, 25]
    assert (21, 29) in zip(words, words[1:]) and (29, 21) in zip(words, words[1:])


def test_lowest_frequency_holds_the_search_ratio():
    assert set(divider.WORDS["lowest"]) == {16} and len(divider.WORDS["lowest"]) >= 2
    assert not divider.changes(divider.WORDS["lowest"])
    assert divider.changes([16, 16, 17]) and not divider.changes([16])


# PAUSES

def test_pauses_step_to_the_bound():
    assert divider.pauses(3e-9, 5e-9, 0.6e-9) == pytest.approx([3.6e-9, 4.2e-9, 4.8e-9, 5e-9], abs=1e-18)
    assert divider.pauses(3e-9, 4.2e-9, 0.6e-9) == pytest.approx([3.6e-9, 4.2e-9], abs=1e-18)


class FakeSession:
    """Stands in for spice.Session: fb rises at RISES, and each stop command moves the run's time."""

    def __init__(self, folder, rises):
        self.name = folder / "main"
        self.rises = rises
        self.now = 0.0
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        for line in text.splitlines():
            if line.startswith("stop when time > "):
                self.now = float(line.split(">")[1])
        if text.startswith("wrdata rises.dat"):
            time = np.arange(0, self.now + 5e-12, 10e-12)
            fb = np.zeros_like(time)
            for rise in self.rises:
                fb[time >= rise] = 1.2 - fb[time >= rise]
                fb[time >= rise + 1e-9] = 1.2 - fb[time >= rise + 1e-9]
            np.savetxt(self.name.parent / "rises.dat", np.column_stack([time, fb]), fmt="%.9e")
        return ""


def test_run_until_stops_at_the_first_pause_past_the_rises(tmp_path):
    session = FakeSession(tmp_path, [1e-9, 4.3e-9, 8.3e-9])
    rises, now = divider.run_until(session, [4e-9, 5e-9, 6e-9, 7e-9], 1, 1.2, tran="tran x")
    # the rise inside reset does not count
    assert rises == pytest.approx([4.3e-9], abs=1e-11) and now == pytest.approx(5e-9, abs=1e-11)
    assert session.commands[0].endswith("tran x") and session.commands[2].endswith("resume")
    rises, now = divider.run_until(session, [9e-9, 10e-9], 3, 1.2)
    # one rise short at the last pause, which the judging then refuses
    assert rises.size == 2 and now == pytest.approx(10e-9, abs=1e-11)


# FIRST PERIOD AFTER RESET

def write_run(folder, rises, stop):
    """waves.dat as the bench writes it: fb high for 1 ns from each rise, the ratio bits and select low."""
    time = np.arange(0, stop, 10e-12)
    fb = np.zeros_like(time)
    for rise in rises:
        # 20 ps ramps, so that the crossing lands on the rise between samples
        fb += 1.2 * (np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - 1e-9) / 20e-12 + 0.5, 0, 1))
    columns = [fb] + [np.zeros_like(time)] * 5
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "waves.dat", rows, fmt="%.9e")


def test_judged_at_reads_the_first_period_and_judges_the_rest(tmp_path):
    # a 1 ns fb pulse inside reset, then a first period of 17.72 and three of 16
    lengths = [17.72, 16, 16, 16]
    rises = np.concatenate([[4e-9], 4e-9 + PERIOD * np.cumsum(lengths)])
    write_run(tmp_path, np.concatenate([[1e-9], rises]), rises[-1] + 2e-9)
    miscounts, periods, _, _, notes, first = divider.judged_at("t", tmp_path, PERIOD, [16] * 4, 1.2)
    assert first == pytest.approx(17.72, abs=0.01)
    assert (miscounts, periods, notes) == (0, 2, [])
    # one judged period more than the run holds
    miscounts, _, _, _, notes, _ = divider.judged_at("t", tmp_path, PERIOD, [16] * 5, 1.2)
    assert miscounts == 1 and any("scheduled" in note for note in notes)


def test_judged_at_refuses_a_run_without_enough_rises(tmp_path):
    write_run(tmp_path, [4e-9, 8e-9], 12e-9)
    with pytest.raises(divider.spice.SimulationError):
        divider.judged_at("t", tmp_path, PERIOD, [16] * 5, 1.2)


def test_judged_at_refuses_a_garbled_run(tmp_path):
    (tmp_path / "waves.dat").write_text("1e-9 0.0 1e-9\n")
    with pytest.raises(divider.WaveformError):
        divider.judged_at("t", tmp_path, PERIOD, [16] * 5, 1.2)
