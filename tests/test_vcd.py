import pathlib

import numpy as np
import pytest

from hydex.edges import WaveformError, vcd_rising_edges

CASES = pathlib.Path(__file__).parent / "cases"


def test_rising_edges_of_one_signal_in_seconds():
    edges = vcd_rising_edges(CASES / "vcd_clock.vcd", "clk")
    assert np.allclose(edges, [100e-12, 300e-12, 500e-12], rtol=0, atol=1e-18)


def test_other_signal_is_kept_apart():
    assert np.allclose(vcd_rising_edges(CASES / "vcd_clock.vcd", "other"), [200e-12], rtol=0, atol=1e-18)


def test_initial_level_is_no_edge():
    assert vcd_rising_edges(CASES / "vcd_clock.vcd", "clk")[0] > 0


@pytest.mark.parametrize("name, path", [
    ("missing signal", "vcd_clock.vcd"),
    ("clk", "vcd_truncated.vcd"),
    ("clk", "no_such_file.vcd"),
])
def test_bad_input_raises(name, path):
    with pytest.raises(WaveformError):
        vcd_rising_edges(CASES / path, name)


def test_time_running_backwards_raises(tmp_path):
    text = (CASES / "vcd_clock.vcd").read_text().replace("#400000", "#250000")
    (tmp_path / "back.vcd").write_text(text)
    with pytest.raises(WaveformError):
        vcd_rising_edges(tmp_path / "back.vcd", "clk")
