import importlib.util
import sys
import math

import numpy as np
import pytest

from hydex import spice, tank
from hydex.edges import WaveformError

_spec = importlib.util.spec_from_file_location("vco_bench", spice.ROOT / "benches/vco.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

TIMING = bench.Timing(stop=6e-9, start=1.5e-9, tolerance=0.5e6)


def write_point(path, frequency_of, stop=6e-9, step=5e-12, amplitude_of=lambda time: 0.2, current=2e-3):
    """wrdata file of a tank whose frequency and single-ended amplitude follow the given functions."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = 2 * np.pi * np.cumsum(frequency_of(time)) * step
    amplitude = amplitude_of(time)
    tp = 0.5 + amplitude * np.sin(phase)
    tn = 0.5 - amplitude * np.sin(phase)
    ivco = np.full_like(time, current)
    tail = np.full_like(time, 0.95)
    np.savetxt(path, np.column_stack([time, tp, time, tn, time, ivco, time, tail]))
    return path


# SETTLING

def test_settled_windows_give_no_error():
    assert tank.settling_error([3.1e9, 3.1e9, 3.1e9]) == 0.0


def test_geometric_approach_adds_the_rest_of_the_series():
    # Steps of 2 and 1 MHz: the frequency is heading 1 MHz past the last window, which is
    # counted together with the last step.
    assert tank.settling_error([3.100e9, 3.102e9, 3.103e9]) == pytest.approx(2e6)
    assert tank.settling_error([3.103e9, 3.101e9, 3.100e9]) == pytest.approx(2e6)


def test_steps_that_do_not_shrink_never_settle():
    assert tank.settling_error([3.100e9, 3.101e9, 3.102e9]) == math.inf
    assert tank.settling_error([3.100e9, 3.1005e9, 3.1015e9]) == math.inf


def test_scatter_below_the_noise_floor_counts_as_it_is():
    assert tank.settling_error([3.113319e9, 3.113322e9, 3.113363e9]) == pytest.approx(41e3)
    assert tank.settling_error([3.113363e9, 3.113322e9, 3.113319e9]) == pytest.approx(41e3)


def test_a_sign_change_counts_the_larger_step_in_both_orders():
    assert tank.settling_error([3.1e9, 3.1003e9, 3.1002e9]) == pytest.approx(0.3e6)
    assert tank.settling_error([3.1e9, 3.0999e9, 3.1002e9]) == pytest.approx(0.3e6)


def test_coarse_noise_floor_takes_small_steps_as_they_are():
    drifting = [3.1e9, 3.1002e9, 3.1004e9]
    assert tank.settling_error(drifting) == math.inf
    assert tank.settling_error(drifting, noise=0.3e6) == pytest.approx(0.2e6)
    assert tank.settling_error(drifting[::-1], noise=0.3e6) == pytest.approx(0.2e6)


def test_window_frequencies_follow_a_step():
    # zero crossings of both directions, half a period apart
    half_a, half_b = 0.5 / 3.0e9, 0.5 / 3.2e9
    edges = np.concatenate([np.arange(0, 3e-9, half_a), 3e-9 + np.arange(0, 3e-9, half_b)])
    first, second, third = tank.window_frequencies(edges, 0.0, 6e-9 - 1e-12, count=3)
    assert first == pytest.approx(3.0e9, rel=1e-9)
    assert third == pytest.approx(3.2e9, rel=1e-9)
    with pytest.raises(WaveformError):
        tank.window_frequencies(edges[:4], 0.0, 6e-9)


# ONE POINT

def test_measure_reads_a_known_tone(tmp_path):
    path = write_point(tmp_path / "point.dat", lambda time: np.full_like(time, 3.125e9))
    result = tank.measure(path, TIMING)
    assert result["frequency"] == pytest.approx(3.125e9, rel=2e-5)
    assert result["swing"] == pytest.approx(0.2, rel=1e-3)
    assert result["current"] == pytest.approx(2e-3)
    assert result["tail"] == pytest.approx(0.95)
    assert result["settled"]


def test_measure_flags_a_point_still_moving(tmp_path):
    path = write_point(tmp_path / "point.dat", lambda time: 3.1e9 + 20e6 * np.exp(-time / 3e-9))
    result = tank.measure(path, TIMING)
    assert not result["settled"]
    assert result["settle"] > 1e6


def test_measure_refuses_a_dead_tank_and_a_short_run(tmp_path):
    dead = write_point(tmp_path / "dead.dat", lambda time: np.full_like(time, 3.1e9), amplitude_of=lambda t: 0.01)
    with pytest.raises(WaveformError):
        tank.measure(dead, TIMING)
    short = write_point(tmp_path / "short.dat", lambda time: np.full_like(time, 3.1e9), stop=4e-9)
    with pytest.raises(WaveformError):
        tank.measure(short, TIMING)
    with pytest.raises(WaveformError):
        tank.measure(tmp_path / "missing.dat", TIMING)
    cut = tmp_path / "cut.dat"
    cut.write_bytes(short.read_bytes()[:-7])
    with pytest.raises(WaveformError):
        tank.measure(cut, TIMING)


def test_warm_start_holds_tank_and_tail_and_a_free_start_holds_none(monkeypatch):
    monkeypatch.setattr(bench.spice, "header_and_cells", lambda: "* models")
    warm_start = bench.Start(0.4538, 0.9512, charge=1e-12)
    warm = bench.bench_deck(27.0, 1.2, warm_start, nodesets=(("xvco.pgate", 0.41),))
    assert ".ic v(tp)=0.45380 v(tn)=0.45380" in warm
    assert ".ic v(xvco.tail)=0.95120" in warm
    assert ".nodeset v(xvco.pgate)=0.41" in warm
    assert "ikick tn tp pulse(0 0.016667" in warm
    assert "\ntran " not in warm
    own = bench.point_commands(2, 0.6, 1.2, bench.Start(0.45, charge=1e-12), 0.5e-12)
    assert own == ["alter vb0 dc=0", "alter vb1 dc=1.2", "alter vb2 dc=0", "alter vb3 dc=0", "alter vb4 dc=0",
                   "alter vvc dc=0.60000", "alter @ikick[pulse] = [ 0 0.0083333 0 10p 10p 5e-11 1 ]"]
    pilots = bench.point_commands(16, 0.6, 1.2, bench.Start(0.45, charge=1e-12))
    assert pilots[-1] == "alter @ikick[pulse] = [ 0 0.016667 0 10p 10p 5e-11 1 ]"
    free = bench.bench_deck(27.0, 1.2, bench.Start(charge=12e-15))
    assert ".ic" not in free and ".nodeset" not in free
    gates = bench.bench_deck(27.0, 1.2, bench.Start(held=(("xvco.g0p", 0.662),)), probes=bench.GATE_NODES)
    assert ".ic v(xvco.g0p)=0.66200" in gates
    assert "v(xvco.g2n)" in gates.split("save ")[1].splitlines()[0]


class FakeSession:
    """Stands in for an ngspice session: each wrdata writes a tank whose frequency follows
    FREQUENCY_OF up to the transient's present stop."""

    def __init__(self, folder, frequency_of):
        self.name = folder / "points"
        self.frequency_of = frequency_of
        self.commands = []
        self.stops = []
        self.time = 0.0
        self.points, self.simulated = 0, 0.0

    def command(self, text):
        self.commands += text.splitlines()
        for line in text.splitlines():
            if line.startswith("stop when time > "):
                self.stops.append(float(line.split()[-1]))
            elif line.startswith("tran "):
                self.final = float(line.split()[2])
                self.time = self.stops[0] if self.stops else self.final
            elif line == "resume":
                self.time = self.stops[-1] if self.stops else self.final
            elif line == "delete all":
                self.stops = []
            elif line.startswith("wrdata "):
                write_point(self.name.parent / line.split()[1], self.frequency_of, stop=self.time)
        return "Initial Transient Solution" if text.startswith("tran") else ""


def test_a_point_ends_at_the_first_stop_whose_windows_settle(tmp_path):
    runner = bench.Runner(tmp_path)
    settled = FakeSession(tmp_path, lambda time: np.full_like(time, 3.4e9))
    result, path, _ = runner.transient(settled, 0, ["alter vvc dc=0.6"], bench.COARSE)
    assert result["settled"] and result["frequency"] == pytest.approx(3.4e9, rel=2e-5)
    assert [line for line in settled.commands if line.startswith(("tran", "resume"))] == [
        "tran 5.2e-12 4e-09 0 5.2e-12"]
    assert runner.simulated == pytest.approx(1.9e-9)
    assert settled.commands[-1] == "destroy all"

    # 20 MHz falling with a 1 ns time constant settles within 3 MHz only at the eighth stop.
    slow = FakeSession(tmp_path, lambda time: 3.1e9 + 20e6 * np.exp(-time / 1e-9))
    result, _, _ = runner.transient(slow, 1, ["alter vvc dc=0.6"], bench.COARSE)
    assert result["settled"]
    assert [line for line in slow.commands if line == "resume"] == ["resume"] * 7
    assert runner.simulated == pytest.approx(1.9e-9 + 3.6e-9)

    # A point that never settles runs to the last stop and comes back unsettled.
    drifting = FakeSession(tmp_path, lambda time: 3.1e9 + 60e6 * time / 4e-9)
    result, _, _ = runner.transient(drifting, 2, ["alter vvc dc=0.6"], bench.COARSE)
    assert not result["settled"]
    assert drifting.time == pytest.approx(4e-9)
    assert sum(1 for line in drifting.commands if line == "resume") == 8

    # At 3.1 GHz the first stop's windows hold too few crossings to judge, and the second settles.
    mid = FakeSession(tmp_path, lambda time: np.full_like(time, 3.1e9))
    result, _, _ = runner.transient(mid, 3, ["alter vvc dc=0.6"], bench.COARSE)
    assert result["settled"] and mid.time == pytest.approx(2e-9)

    # At 2.6 GHz the first four stops hold too few crossings, and the fifth settles.
    low = FakeSession(tmp_path, lambda time: np.full_like(time, 2.6e9))
    result, _, _ = runner.transient(low, 3, ["alter vvc dc=0.3"], bench.COARSE)
    assert result["settled"] and low.time == pytest.approx(2.6e-9)

    # A fine point that has settled ends at 3 ns, and one still moving at the last fine stop.
    steady = FakeSession(tmp_path, lambda time: np.full_like(time, 3.1e9))
    result, _, _ = runner.transient(steady, 5, ["alter vvc dc=0.6"], bench.FINE)
    assert result["settled"] and steady.time == pytest.approx(3e-9)
    moving = FakeSession(tmp_path, lambda time: 3.1e9 + 20e6 * np.exp(-time / 1e-9))
    result, _, _ = runner.transient(moving, 6, ["alter vvc dc=0.6"], bench.FINE)
    assert moving.time == pytest.approx(6e-9)
    with pytest.raises(WaveformError):
        runner.transient(FakeSession(tmp_path, lambda time: np.full_like(time, 2.6e9)), 4, [],
                         (bench.Timing(stop=2.2e-9, start=0.2e-9, tolerance=3e6),))


class StuckSession(FakeSession):
    """FakeSession whose first FAILURES resumes fail as ngspice's do, with MESSAGE."""

    def __init__(self, folder, frequency_of, failures=1, message="Timestep too small; time = 1.90052e-09"):
        super().__init__(folder, frequency_of)
        self.failures = failures
        self.message = message

    def command(self, text):
        if text.endswith("resume") and self.failures:
            self.failures -= 1
            self.commands += text.splitlines()
            raise bench.spice.SimulationError(f"ngspice reported 'doAnalyses: TRAN:  {self.message}'")
        return super().command(text)


def test_a_failed_resume_runs_the_point_again_from_the_next_stop_once(tmp_path):
    # 3.1 GHz is first judged at the second coarse stop, so the resume towards it fails.
    runner = bench.Runner(tmp_path)
    stuck = StuckSession(tmp_path, lambda time: np.full_like(time, 3.1e9))
    result, _, _ = runner.transient(stuck, 0, ["alter vvc dc=0.6"], bench.COARSE)
    assert result["settled"] and result["frequency"] == pytest.approx(3.1e9, rel=2e-5)
    trans = [line for line in stuck.commands if line.startswith("tran")]
    assert trans == ["tran 5.2e-12 4e-09 0 5.2e-12"] * 2
    assert [line for line in stuck.commands if line.startswith("stop when")][:2] == [
        "stop when time > 1.9e-09", "stop when time > 2e-09"]
    assert stuck.commands.count("alter vvc dc=0.6") == 2
    assert runner.resumes == 1
    assert runner.simulated == pytest.approx(1.9e-9 + 2e-9)

    # At 2.6 GHz the point runs on past its rerun's first stop, and fails there the second time.
    for failures, message in ((2, "Timestep too small; time = 1.90052e-09"), (1, "Too many iterations")):
        with pytest.raises(bench.spice.SimulationError):
            runner.transient(StuckSession(tmp_path, lambda time: np.full_like(time, 2.6e9), failures, message), 1,
                             [], bench.COARSE)


def test_a_pilot_ends_early_only_on_a_steady_envelope(tmp_path):
    steady = write_point(tmp_path / "steady.dat", lambda time: np.full_like(time, 3.1e9), stop=4e-9)
    first = bench.PILOT[0]
    result = bench.pilot_judge(steady, first)
    assert result["settled"] and result["frequency"] == pytest.approx(3.1e9, rel=2e-5)

    # about 5% lost over the windows by a tank dying with a time constant of 40 ns, and as much gained
    for sign in (-1, 1):
        fading = write_point(tmp_path / "fading.dat", lambda time: np.full_like(time, 3.1e9), stop=4e-9,
                             amplitude_of=lambda time: 0.2 * np.exp(sign * time / 40e-9))
        result = bench.pilot_judge(fading, first)
        assert not result["settled"]
        assert tank.measure(fading, first)["settled"]

    # frequency still moving while the envelope holds
    moving = write_point(tmp_path / "moving.dat", lambda time: 3.1e9 + 20e6 * np.exp(-time / 1e-9), stop=4e-9)
    assert not bench.pilot_judge(moving, first)["settled"]
    with pytest.raises(WaveformError):
        bench.pilot_judge(tmp_path / "missing.dat", first)
    with pytest.raises(WaveformError):
        bench.pilot_judge(write_point(tmp_path / "short.dat", lambda time: np.full_like(time, 3.1e9), stop=3e-9),
                          first)


def test_operating_point_reads_every_node_and_refuses_a_garbled_table():
    printed = ("Initial Transient Solution\n--------------------------\n\n"
               "Node                                   Voltage\n----                                   -------\n"
               "vdd                                        1.2\nxvco.tail                              0.97046\n"
               "vsup#branch                         -0.00576521\n\n Reference value :  0.00000e+00\n")
    assert bench.operating_point(printed) == (("vdd", 1.2), ("xvco.tail", 0.97046))
    with pytest.raises(bench.spice.SimulationError):
        bench.operating_point(printed.replace("0.97046", "0.97046 V"))
    with pytest.raises(bench.spice.SimulationError):
        bench.operating_point("No. of Data Rows : 1\n")


def test_printed_values_are_read_by_name():
    printed = "v(tp) = 5.437409e-01\nv(tn) = 5.437409e-01\nv(xvco.tail) = 1.075028e+00\n"
    assert bench.printed_values(printed, ("v(tp)", "v(xvco.tail)")) == {"v(tp)": 0.5437409, "v(xvco.tail)": 1.075028}
    with pytest.raises(bench.spice.SimulationError):
        bench.printed_values(printed, ("v(xvco.pgate)",))


def test_growth_rate_of_a_growing_and_a_dying_tone(tmp_path):
    # Envelopes of 20 mV (single-ended 10 mV) growing or falling by e every 2 ns.
    grow = write_point(tmp_path / "grow.dat", lambda time: np.full_like(time, 3.1e9), stop=8e-9,
                       amplitude_of=lambda time: 0.01 * np.exp(time / 2e-9))
    assert tank.growth_rate(grow, 1.5e-9, 8e-9) == pytest.approx(0.5e9, rel=0.05)
    die = write_point(tmp_path / "die.dat", lambda time: np.full_like(time, 3.1e9), stop=8e-9,
                      amplitude_of=lambda time: 0.01 * np.exp(-time / 2e-9))
    assert tank.growth_rate(die, 1.5e-9, 8e-9) == pytest.approx(-0.5e9, rel=0.05)
    large = write_point(tmp_path / "large.dat", lambda time: np.full_like(time, 3.1e9), stop=8e-9)
    assert tank.growth_rate(large, 1.5e-9, 8e-9) == math.inf
    with pytest.raises(WaveformError):
        tank.growth_rate(grow, 1.5e-9, 9e-9)


def test_kick_follows_the_band_at_the_nearest_control_voltage(tmp_path):
    runner = bench.Runner(tmp_path)
    runner.results = {(3, 0.3, 27.0, 1.2): {"amplitude": 0.2, "frequency": 3.1e9},
                      (3, 0.9, 27.0, 1.2): {"amplitude": 0.4, "frequency": 2.8e9}}
    assert runner.kick((3, 0.35, 27.0, 1.2)) == pytest.approx(bench.TANK_F * 0.2)
    assert runner.kick((3, 0.85, 27.0, 1.2)) == pytest.approx(bench.TANK_F * (3.1 / 2.8) ** 2 * 0.4)
    assert runner.kick((4, 0.35, 27.0, 1.2)) is None
    assert runner.kick((3, 0.35, -40.0, 1.2)) is None


# VARACTOR GATES

def write_gates(path, gate_of, stop=2e-9, step=5e-12, amplitude=0.3):
    """wrdata file of a running tank with every varactor gate and bias as the given function of time."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = 2 * np.pi * 3.1e9 * time
    columns = [0.45 + amplitude * np.sin(phase), 0.45 - amplitude * np.sin(phase), np.full_like(time, 2e-3),
               np.full_like(time, 0.95)]
    columns += [gate_of(time, phase) for _ in bench.GATE_NODES] + [np.full_like(time, 0.65) for _ in bench.BIAS_NODES]
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]))
    return path


def test_gate_offset_is_held_the_other_way(tmp_path):
    # The gate sits at its 0.65 V bias at the operating point and runs 12 mV low once kicked.
    low = write_gates(tmp_path / "low.dat", lambda time, phase: np.where(time > 0, 0.638 + 0.05 * np.sin(phase), 0.65))
    held = dict(tank.gate_offsets(low, 0.3e-9, 1.6e-9))
    assert held["xvco.g0p"] == pytest.approx(0.662, abs=1e-3)
    assert held["xvco.g2n"] == pytest.approx(0.662, abs=1e-3)
    assert held["xvco.vb0"] == pytest.approx(0.65)
    high = write_gates(tmp_path / "high.dat", lambda time, phase: np.where(time > 0, 0.657 + 0.05 * np.sin(phase), 0.65))
    assert dict(tank.gate_offsets(high, 0.3e-9, 1.6e-9))["xvco.g1p"] == pytest.approx(0.643, abs=1e-3)
    # A band at half the pilot's amplitude holds a quarter of the offset.
    assert dict(tank.gate_offsets(low, 0.3e-9, 1.6e-9, 0.25))["xvco.g0p"] == pytest.approx(0.653, abs=1e-3)
    assert dict(tank.gate_offsets(low, 0.3e-9, 1.6e-9, 0.25))["xvco.vb1"] == pytest.approx(0.65)


def test_scale_is_the_squared_amplitude_ratio_in_quarters(tmp_path):
    runner = bench.Runner(tmp_path)
    runner.levels[(27.0, 1.2)] = (bench.Start(0.45, 0.93, charge=1e-12), (0.54, 1.02), 0.6)
    runner.results = {(0, 0.3, 27.0, 1.2): {"amplitude": 0.3}, (31, 0.9, 27.0, 1.2): {"amplitude": 0.75}}
    assert runner.scale((0, 0.35, 27.0, 1.2)) == 0.25
    assert runner.scale((31, 0.85, 27.0, 1.2)) == 1.5
    assert runner.scale((16, 0.6, 27.0, 1.2)) == 1.0


def test_gate_offset_refuses_a_dead_tank_a_short_run_and_a_missing_file(tmp_path):
    dead = write_gates(tmp_path / "dead.dat", lambda time, phase: np.full_like(time, 0.65), amplitude=0.01)
    with pytest.raises(WaveformError):
        tank.gate_offsets(dead, 0.3e-9, 1.6e-9)
    short = write_gates(tmp_path / "short.dat", lambda time, phase: np.full_like(time, 0.65), stop=1e-9)
    with pytest.raises(WaveformError):
        tank.gate_offsets(short, 0.3e-9, 1.6e-9)
    with pytest.raises(WaveformError):
        tank.gate_offsets(tmp_path / "missing.dat", 0.3e-9, 1.6e-9)


# GAIN

def test_gain_of_a_straight_curve_and_of_a_bent_one():
    volts = [0.3, 0.35, 0.5, 0.6, 0.7, 0.85, 0.9]
    straight = [3.0e9 + 150e6 * volt for volt in volts]
    gain = bench.gain_figures(volts, straight, 0.6, 20e6, 0.3, 0.9)
    assert gain["lock"] == pytest.approx(150e6)
    assert gain["mean"] == pytest.approx(150e6)
    assert gain["spread"] == pytest.approx(0.0, abs=1e-9)
    # 20 MHz either side of 3.09 GHz is 0.133 V either side of 0.6 V.
    assert gain["reach"] == pytest.approx((0.6 - 20 / 150, 0.6 + 20 / 150))

    slopes = [150e6, 150e6, 180e6, 120e6, 150e6, 150e6]
    bent = [3.0e9]
    for index, slope in enumerate(slopes):
        bent.append(bent[-1] + slope * (volts[index + 1] - volts[index]))
    gain = bench.gain_figures(volts, bent, 0.6, 20e6, 0.3, 0.9)
    assert gain["lock"] == pytest.approx(150e6)
    assert gain["largest"] == pytest.approx(180e6)
    assert gain["least"] == pytest.approx(120e6)
    assert gain["spread"] == pytest.approx(0.2)


# HELD BAND FIGURES

EXTREMES = [(-40.0, 1.14), (-40.0, 1.26), (105.0, 1.14), (105.0, 1.26)]


def held_pairs(margins_mhz):
    """Every chosen and hold pair at opposite temperatures, with the margin given for its chosen condition."""
    return {(chosen, hold): (margins_mhz[chosen] * 1e6, 1.0, 16)
            for chosen in EXTREMES for hold in EXTREMES if chosen[0] != hold[0]}


def test_held_figures_take_the_worse_pair_in_each_direction():
    held = held_pairs({(-40.0, 1.14): 5.0, (-40.0, 1.26): -2.0, (105.0, 1.14): 7.0, (105.0, 1.26): 3.0})
    figures = bench.held_figures(held, EXTREMES)
    assert figures["held_cold_to_hot_mhz"] == pytest.approx(-2.0)
    assert figures["held_hot_to_cold_mhz"] == pytest.approx(3.0)
    assert figures["held_band_margin_mhz"] == pytest.approx(-2.0)


def test_held_figures_pick_the_worse_direction_either_way():
    held = held_pairs({(-40.0, 1.14): 9.0, (-40.0, 1.26): 8.0, (105.0, 1.14): -4.0, (105.0, 1.26): 6.0})
    assert bench.held_figures(held, EXTREMES)["held_band_margin_mhz"] == pytest.approx(-4.0)


def test_held_figures_are_left_out_when_an_extreme_is_dead():
    # the tank does not run cold at the low supply: the four pairs that need it are missing
    held = {pair: value for pair, value in held_pairs(dict.fromkeys(EXTREMES, 10.0)).items()
            if (-40.0, 1.14) not in pair}
    assert len(held) == 4
    assert bench.held_figures(held, EXTREMES) == {}


def test_a_start_up_stops_once_its_envelope_passes_the_ceiling_with_the_rate_of_a_full_run(tmp_path, monkeypatch):
    # 20 mV differential growing by e every 2 ns passes 0.2 V at 4.6 ns.
    def growing(time):
        return 0.01 * np.exp(time / 2e-9)
    runner = bench.Runner(tmp_path)
    sessions = []

    @bench.contextlib.contextmanager
    def fake(label, temp, vdd, start, nodesets=(), probes=()):
        session = FakeSession(tmp_path, lambda time: np.full_like(time, 3.1e9))
        sessions.append(session)
        yield session

    monkeypatch.setattr(runner, "session", fake)
    original = write_point

    def write_growing(path, frequency_of, stop=6e-9, **_):
        return original(path, frequency_of, stop=stop, amplitude_of=growing)
    monkeypatch.setattr(sys.modules[__name__], "write_point", write_growing)
    rate, = runner.starts([(8, 0.6, 27.0, 1.2)])
    assert sessions[0].time == pytest.approx(5.0e-9)
    full = write_growing(tmp_path / "full.dat", lambda time: np.full_like(time, 3.1e9))
    assert rate == pytest.approx(tank.growth_rate(full, bench.START.start, bench.START.stop))
    assert rate == pytest.approx(0.5e9, rel=0.05)


def test_a_pilot_is_seeded_from_the_nearest_supply_at_its_own_temperature_only(tmp_path):
    runner = bench.Runner(tmp_path)
    runner.levels = {(-40.0, 1.2): "cold nominal", (-40.0, 1.26): "cold high", (105.0, 1.2): "hot"}
    assert runner.seed((-40.0, 1.14)) == ((-40.0, 1.2), "cold nominal")
    assert runner.seed((-40.0, 1.24)) == ((-40.0, 1.26), "cold high")
    assert runner.seed((27.0, 1.2)) is None


def test_held_end_margins_take_the_worse_pair_of_each_end_and_the_least_of_each_direction():
    count_hz = 3.90625e6
    table = [(798.0 + 5.0 * (band - 16)) * count_hz for band in range(bench.BANDS)]
    cold_low, cold_high, hot_low = (-40.0, 1.14), (-40.0, 1.26), (105.0, 1.14)
    tables = {cold_low: table, cold_high: [value * 1.001 for value in table], hot_low: table}
    scales = {condition: bench.bandsearch.choice_scales(values, 16, points=21) for condition, values in tables.items()}
    pairs = [(cold_low, hot_low), (cold_high, hot_low), (hot_low, cold_low), (hot_low, cold_high)]

    def frequency_of(point):
        band, vctrl, temp, vdd = point
        shift = -25e6 if temp < 0 else -45e6  # held cold, the window sits 25 MHz higher than held hot
        return table[band] + (shift if vctrl == 0.3 else shift + 80e6) + (10e6 if temp < 0 else 0.0)

    margins = bench.held_end_margins(pairs, tables, scales, frequency_of)
    low, high = bench.bandsearch.held_ends(table, scales[hot_low])
    assert set(margins) == ({bench.key(band, 0.3, 105.0, 1.14) for band in low}
                            | {bench.key(band, 1.14 - 0.3, 105.0, 1.14) for band in high}
                            | {bench.key(band, 0.3, -40.0, vdd) for band in low for vdd in (1.14, 1.26)}
                            | {bench.key(band, vdd - 0.3, -40.0, vdd) for band in high for vdd in (1.14, 1.26)})
    # the hot hold serves both cold choices, and the one chosen at the higher table is worse at the low end
    point = bench.key(low[-1], 0.3, 105.0, 1.14)
    by_pair = [bench.bandsearch.end_margins(tables[chosen], {band: frequency_of(bench.key(band, 0.3, 105.0, 1.14))
                                                             for band in low},
                                            {band: frequency_of(bench.key(band, 0.84, 105.0, 1.14)) for band in high},
                                            scales[chosen], bench.SPAN_LOW_HZ, bench.SPAN_HIGH_HZ)[("low", low[-1])][0]
              for chosen in (cold_low, cold_high)]
    assert margins[point] == pytest.approx(min(by_pair))
    assert by_pair[0] != pytest.approx(by_pair[1])
    least = bench.least_by_direction(margins)
    assert least[105.0] == pytest.approx(min(margin for point, margin in margins.items() if point[2] == 105.0))
    assert least[-40.0] == pytest.approx(min(margin for point, margin in margins.items() if point[2] == -40.0))
    assert least[105.0] != pytest.approx(least[-40.0])
    assert bench.least_by_direction(dict(reversed(list(margins.items())))) == least
