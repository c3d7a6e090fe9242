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
