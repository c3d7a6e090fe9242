import importlib.util
import math

import numpy as np
import pytest

from hydex import spice, tank
from hydex.edges import WaveformError

_spec = importlib.util.spec_from_file_location("noise_bench", spice.ROOT / "benches/noise.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def write_point(path, frequency, amplitude, common_mode=0.45, stop=6e-9, step=5e-12, drift_hz=0.0):
    """wrdata file of a point (tp, tn, tail) at FREQUENCY, moving DRIFT_HZ a nanosecond."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = 2 * np.pi * np.cumsum(frequency + drift_hz * time / 1e-9) * step
    columns = [common_mode + 0.5 * amplitude * np.sin(phase), common_mode - 0.5 * amplitude * np.sin(phase),
               np.full_like(time, 0.93)]
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]))
    return path


# HELD NODES

def write_gates(path, coupled_of, stop=2e-9, step=5e-12, amplitude=0.3):
    time = np.arange(0.0, stop + step / 2, step)
    phase = 2 * np.pi * 3.1e9 * time
    columns = [0.45 + amplitude * np.sin(phase), 0.45 - amplitude * np.sin(phase), np.full_like(time, 0.93)]
    columns += [np.full_like(time, 0.65) for _ in bench.GATE_NODES + bench.BIAS_NODES]
    columns += [coupled_of(time, phase)]
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]))
    return path


@pytest.mark.parametrize("step", [5e-3, -3e-3])
def test_a_coupled_node_is_held_against_its_step(tmp_path, step):
    # vctrl sits at its 0.6 V source at the operating point and steps by STEP once kicked.
    path = write_gates(tmp_path / "gates.dat",
                       lambda time, phase: np.where(time > 0, 0.6 + step + 0.01 * np.sin(2 * phase), 0.6))
    held = dict(tank.gate_offsets(path, 0.3e-9, 1.6e-9, columns=bench.POINT_WAVES, coupled=("vctrl",)))
    assert held["vctrl"] == pytest.approx(0.6 - step, abs=2e-4)
    assert held["xvco.g0p"] == pytest.approx(0.65)
    scaled = dict(tank.gate_offsets(path, 0.3e-9, 1.6e-9, 0.5, columns=bench.POINT_WAVES, coupled=("vctrl",)))
    assert scaled["vctrl"] == pytest.approx(0.6 - 0.5 * step, abs=2e-4)


def test_a_missing_coupled_column_fails(tmp_path):
    path = write_gates(tmp_path / "gates.dat", lambda time, phase: np.full_like(time, 0.6))
    with pytest.raises(WaveformError):
        tank.gate_offsets(path, 0.3e-9, 1.6e-9, columns=bench.POINT_WAVES, coupled=("vctrl", "vcp"))


# SETTLED POINTS

class FakeOscillator(bench.Oscillator):
    """Oscillator whose runs are written from RESPONSES, (frequency, amplitude, drift) in turn."""

    def __init__(self, folder, responses):
        class Run:
            pass
        run = Run()
        run.folder = folder
        super().__init__(run, 1.2)
        self.levels = (tank.Start(0.45, 0.93, charge=1e-12), 0.65)
        self.operating_point = (0.54, 1.02)
        self.responses = list(responses)
        self.starts = []

    def gate_pilot(self, vctrl):
        path = write_gates(self.run.folder / "gates.dat", lambda time, phase: np.full_like(time, vctrl))
        return path, 0.6

    def transient(self, band, vctrl, push, start, timing, probes=(), kind="point"):
        self.starts.append(start)
        frequency, amplitude, drift = self.responses.pop(0)
        self.count += 1
        return write_point(self.run.folder / f"{kind}{self.count}.dat", frequency, amplitude, stop=timing.stop,
                           drift_hz=drift)


def test_a_settled_point_at_its_amplitude_runs_once(tmp_path):
    oscillator = FakeOscillator(tmp_path, [(3.1172e9, 0.65, 0.0)])
    assert oscillator.point(16, 0.6)["frequency"] == pytest.approx(3.1172e9, rel=2e-6)
    assert len(oscillator.starts) == 1
    assert oscillator.starts[0].common_mode == pytest.approx(0.45)


def test_a_point_off_its_amplitude_runs_again_from_its_own_levels(tmp_path):
    oscillator = FakeOscillator(tmp_path, [(3.1190e9, 0.60, 0.0), (3.1180e9, 0.60, 0.0)])
    assert oscillator.point(16, 0.6)["frequency"] == pytest.approx(3.1180e9, rel=2e-6)
    assert len(oscillator.starts) == 2
    # the second start kicks to the amplitude that the first run showed
    assert oscillator.starts[1].charge / oscillator.starts[0].charge == pytest.approx(
        0.60 / 0.65 * (bench.TANK_HZ / 3.119e9) ** 2, rel=1e-3)


def test_a_point_that_keeps_moving_fails(tmp_path):
    oscillator = FakeOscillator(tmp_path, [(3.1e9, 0.65, 1e6)] * 3)
    with pytest.raises(WaveformError, match="settles within"):
        oscillator.point(16, 0.6)
    assert len(oscillator.starts) == 3


def test_a_clear_search_point_is_taken_from_its_short_run(tmp_path):
    # 60 MHz above the lock frequency and 8% off its amplitude: the side is clear without a rerun
    oscillator = FakeOscillator(tmp_path, [(3.177e9, 0.70, 0.0), (3.178e9, 0.70, 0.0)])
    assert oscillator.point(20, 0.6, margin=bench.SIDE_MARGIN_HZ)["frequency"] > bench.F_VCO
    assert len(oscillator.starts) == 1
    assert oscillator.point(20, 0.6, margin=bench.SIDE_MARGIN_HZ)["fine"] is False
    assert len(oscillator.starts) == 1
    # the same point asked for finely runs again
    assert oscillator.point(20, 0.6)["fine"] is True
    assert len(oscillator.starts) == 2
    # a point 0.4 MHz from the lock frequency is run until it is fine, margin or not
    oscillator.responses = [(3.1168e9, 0.60, 0.0), (3.1169e9, 0.60, 0.0)]
    assert oscillator.point(16, 0.6, margin=bench.SIDE_MARGIN_HZ)["fine"] is True
    assert len(oscillator.starts) == 4


def test_a_new_pilot_band_runs_one_pilot_and_demotes_what_was_run(tmp_path):
    oscillator = FakeOscillator(tmp_path, [(3.1172e9, 0.55, 0.0), (3.1173e9, 0.55, 0.0), (3.1172e9, 0.55, 0.0)])
    oscillator.point(22, 0.6)
    assert len(oscillator.starts) == 2
    oscillator.move_pilot(22)
    assert oscillator.pilot_band == 22
    assert len(oscillator.starts) == 3
    assert oscillator.starts[2].common_mode == pytest.approx(0.45)
    assert oscillator.levels[1] == pytest.approx(0.55, rel=1e-3)
    assert oscillator.results[(22, 0.6, 0.0)]["fine"] is False
    oscillator.move_pilot(22)
    assert len(oscillator.starts) == 3


def test_a_pushed_point_starts_at_the_amplitude_its_tail_leaves(tmp_path):
    oscillator = FakeOscillator(tmp_path, [])
    oscillator.results = {(16, 0.64, 0.0): {"amplitude": 0.65, "frequency": 3.117e9, "common_mode": 0.452,
                                            "tail": 0.932},
                          (16, 0.64, -5e-6): {"amplitude": 0.68, "frequency": 3.116e9, "common_mode": 0.453,
                                              "tail": 0.935}}
    amplitude, _, levels = oscillator.seen(16, 0.64, 5e-6)
    assert amplitude == pytest.approx(0.65 * 0.95)
    assert levels == (0.452, 0.932)
    assert oscillator.seen(16, 0.64, -5e-6)[0] == pytest.approx(0.68)
    amplitude, frequency, levels = oscillator.seen(17, 0.64, 0.0)
    assert (amplitude, levels) == (0.65, None)
    assert math.isfinite(frequency)


# LOCK VOLTAGE BETWEEN TWO GATE PILOTS

class PilotedOscillator(FakeOscillator):
    """Gate pilots whose vctrl column steps by STEP_OF(vctrl) once kicked, each one recorded."""

    def __init__(self, folder, step_of):
        super().__init__(folder, [])
        self.step_of = step_of
        self.pilots = []

    def gate_pilot(self, vctrl):
        if vctrl not in self.gates:
            self.pilots.append(vctrl)
            step = self.step_of(vctrl)
            path = write_gates(self.run.folder / f"gates{len(self.pilots)}.dat",
                               lambda time, phase: np.where(time > 0, vctrl + step, vctrl))
            self.gates[vctrl] = path, 0.6
        return self.gates[vctrl]


def test_the_lock_voltage_takes_its_held_levels_between_the_kvco_pilots(tmp_path):
    oscillator = PilotedOscillator(tmp_path, lambda vctrl: 0.2 * (vctrl - 0.5) ** 2)
    for vctrl in (0.55, 0.6, 0.65):
        oscillator.held(vctrl, 0.6)
    held = dict(oscillator.held(0.64, 0.6))
    assert oscillator.pilots == [0.55, 0.6, 0.65]
    # 0.8 of the way from 0.6 (held 0.598) to 0.65 (held 0.6455)
    assert held["vctrl"] == pytest.approx(0.598 + 0.8 * 0.0475, abs=2e-6)
    assert held["xvco.g0p"] == pytest.approx(0.65)
    # the amplitude scales each pilot's offset before the two are blended
    assert dict(oscillator.held(0.64, 0.3))["vctrl"] == pytest.approx(0.6 - 0.0005 + 0.8 * (0.65 - 0.001125 - 0.5995),
                                                                      abs=2e-6)


@pytest.mark.parametrize("vctrl", [0.7, 0.52])
def test_a_voltage_outside_two_near_pilots_runs_its_own(tmp_path, vctrl):
    oscillator = PilotedOscillator(tmp_path, lambda vctrl: 0.01)
    for known in (0.5, 0.6, 0.65):
        oscillator.held(known, 0.6)
    assert dict(oscillator.held(vctrl, 0.6))["vctrl"] == pytest.approx(vctrl - 0.01, abs=2e-6)
    assert oscillator.pilots == [0.5, 0.6, 0.65, vctrl]


# BUFFER SLOPE

@pytest.mark.parametrize("sign", [1, -1])
def test_the_crossing_slope_is_the_parabolas_at_the_edge(sign):
    step = 1 / 3.117e9 / 50
    time = np.arange(0, 40) * step
    edge = 20.37 * step
    values = sign * (2e10 * (time - edge) + 3e20 * (time - edge) ** 2)
    assert bench.crossing_slope(time, values, edge) == pytest.approx(2e10, rel=1e-6)


def test_the_crossing_slope_of_a_sampled_sine():
    frequency, step = 3.117e9, 1 / 3.117e9 / 50
    time = np.arange(0, 200) * step
    values = 0.4 * np.sin(2 * np.pi * frequency * (time - 0.3 * step))
    edge = 50.3 * step
    assert bench.crossing_slope(time, values, edge) == pytest.approx(2 * np.pi * frequency * 0.4, rel=5e-3)


@pytest.mark.parametrize("time", [np.array([0.0, 1e-12]), np.array([1e-12, 1e-12, 1e-12])])
def test_a_crossing_slope_without_three_distinct_samples_fails(time):
    with pytest.raises(WaveformError):
        bench.crossing_slope(time, np.linspace(-0.1, 0.1, time.size), 1e-12)
