import pathlib

import numpy as np
import pytest

from hydex.edges import WaveformError, crossings, cycle_edges, read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# CROSSINGS

def test_ramp_crossing_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 0.0, 1.2, 1.2])
    assert crossings(time, value, 0.6) == pytest.approx([1.5e-9], abs=1e-21)
    assert crossings(time, value, 0.3) == pytest.approx([1.25e-9], abs=1e-21)
    assert crossings(time, value, 0.6, rising=False).size == 0


def test_square_wave_counts_each_edge_once():
    time = np.arange(0, 100) * 1e-10
    value = np.where((np.arange(100) // 10) % 2 == 1, 1.2, 0.0)
    rising = crossings(time, value, 0.6)
    falling = crossings(time, value, 0.6, rising=False)
    assert rising.size == 5 and falling.size == 4
    assert rising[0] == pytest.approx(0.95e-9, abs=1e-21)
    assert falling[0] == pytest.approx(1.95e-9, abs=1e-21)


def test_sample_on_the_level_counts_once():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([-1.0, 0.0, 1.0, 2.0])
    assert crossings(time, value, 0.0) == pytest.approx([1.0])


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, np.nan, 2.0], [0.0, 1.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
])
def test_bad_samples_raise(time, value):
    with pytest.raises(WaveformError):
        crossings(time, value, 0.5)


# WRDATA

def test_reads_ngspice_wrdata():
    wave = read_wrdata(CASES / "wrdata_pulse_sine.txt", ["a", "b"])
    assert set(wave) == {"time", "a", "b"}
    assert wave["time"].size == 100
    assert crossings(wave["time"], wave["a"], 0.6) == pytest.approx([1.025e-9], abs=1e-18)
    assert crossings(wave["time"], wave["a"], 0.6, rising=False) == pytest.approx([3.075e-9], abs=1e-18)
    assert crossings(wave["time"], wave["b"], 0.0) == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)


@pytest.mark.parametrize("name", [
    "wrdata_truncated.txt",
    "wrdata_nan.txt",
    "wrdata_header.txt",
    "wrdata_time_skew.txt",
    "wrdata_time_back.txt",
    "wrdata_one_row.txt",
    "no_such_file.txt",
])
def test_garbled_file_raises(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name, ["a", "b"])


def test_wrong_column_count_raises():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_pulse_sine.txt", ["a", "b", "c"])


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(WaveformError):
        read_wrdata(empty, ["a", "b"])


# CYCLE EDGES OF A PHASE NODE

def test_cycle_edges_of_a_steady_phase():
    time = np.linspace(0, 10e-9, 101)
    phase = 3.1e9 * time
    found = cycle_edges(time, phase)
    assert found.size == 31
    assert found == pytest.approx(np.arange(1, 32) / 3.1e9, abs=1e-18)


def test_cycle_edges_wait_for_a_held_phase():
    # Held at 0 until 2 ns, then one cycle a nanosecond, sampled unevenly
    time = np.array([0, 1, 2, 2.5, 3.2, 4, 6, 7]) * 1e-9
    phase = np.array([0, 0, 0, 0.5, 1.2, 2.0, 4.0, 5.0])
    assert cycle_edges(time, phase) == pytest.approx(np.array([3, 4, 5, 6, 7]) * 1e-9, abs=1e-18)


def test_cycle_edges_count_a_fast_stretch_fully():
    time = np.array([0.0, 1e-9, 2e-9])
    phase = np.array([0.0, 0.5, 3.5])
    assert cycle_edges(time, phase) == pytest.approx([1e-9 + 0.5e-9 / 3, 1e-9 + 1.5e-9 / 3, 1e-9 + 2.5e-9 / 3],
                                                     abs=1e-18)


@pytest.mark.parametrize("time, phase", [
    ([0.0, 1.0, 2.0], [0.0, 2.0, 1.0]),  # falls by a cycle
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),  # time stands still
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0]),
    ([0.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0], [0.0]),
])
def test_cycle_edges_refuse_bad_samples(time, phase):
    with pytest.raises(WaveformError):
        cycle_edges(np.array(time), np.array(phase))
