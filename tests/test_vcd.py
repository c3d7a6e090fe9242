import numpy as np
import pytest

from hydex.edges import WaveformError, vcd_rising_edges

CLOCK = """$date December 20, 2026 $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! clk $end
$var wire 1 " other $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#100000
1!
#200000
0!
1"
#300000
1!
#350000
0"
#400000
0!
#500000
1!
"""


@pytest.fixture
def clock(tmp_path):
    path = tmp_path / "clock.vcd"
    path.write_text(CLOCK)
    return path


def test_rising_edges_of_one_signal_in_seconds(clock):
    edges = vcd_rising_edges(clock, "clk")
    assert np.allclose(edges, [100e-12, 300e-12, 500e-12], rtol=0, atol=1e-18)


def test_other_signal_is_kept_apart(clock):
    assert np.allclose(vcd_rising_edges(clock, "other"), [200e-12], rtol=0, atol=1e-18)


def test_initial_level_is_no_edge(clock):
    assert vcd_rising_edges(clock, "clk")[0] > 0


def test_missing_signal_raises(clock):
    with pytest.raises(WaveformError):
        vcd_rising_edges(clock, "missing signal")


def test_truncated_header_raises(tmp_path):
    path = tmp_path / "cut.vcd"
    path.write_text(CLOCK[:150])
    with pytest.raises(WaveformError):
        vcd_rising_edges(path, "clk")


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError):
        vcd_rising_edges(tmp_path / "no_such_file.vcd", "clk")


def test_time_running_backwards_raises(tmp_path):
    path = tmp_path / "back.vcd"
    path.write_text(CLOCK.replace("#400000", "#250000"))
    with pytest.raises(WaveformError):
        vcd_rising_edges(path, "clk")
