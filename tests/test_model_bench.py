import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from hydex import bandsearch, spice
from hydex.edges import WaveformError
from model import loop
from benches.model import (bands, common, divider, dline, loop_filter, model_run, oscillator, parameters, pfd, pump,
                           sampler, spread)
from benches.model.run import (bandwidth_margin_pct, loop_limits, product_for, reach_points,
                               spread_figures)


PLAN_PARTS = [11.7e3, 93e-12, 1.2e-12, 5.9e3, 0.9e-12]


# NGSPICE RUNS

def test_spice_slots_bound_the_runs_and_refuse_a_garbled_count():
    slots = common.spice_slots("1")
    assert slots.acquire(blocking=False) and not slots.acquire(blocking=False)
    for jobs in ("0", "two", "", "-1"):
        with pytest.raises(common.BenchError):
            common.spice_slots(jobs)


# NETLIST PORTS

def test_filter_deck_ties_the_band_and_trim_bits_to_the_supply(monkeypatch):
    monkeypatch.setattr(loop_filter.spice, "header_and_cells", lambda kit_cells=False: "* cells")
    cp = ["vdd", "vss", "i_cp", "up", "upb", "dn", "dnb", "vcp", "hold", "icp0", "icp1", "icp2"]
    preset = ["vdd", "vss", "i_cp", "vcp", "preset", "tap0", "tap1"]
    deck = loop_filter.filter_deck(1.2, 0.6, 17, 5, ["vdd", "vss", "vcp", "vctrl", "preset"], cp, preset)
    assert "xvco vdd 0 tp tn vctrl vdd 0 0 0 vdd i_vco vdd hydex_vco" in deck
    assert " vcp 0 vdd 0 vdd hydex_cp" in deck and "{" not in deck.split("xcp")[1]



def test_ports_read_across_continuation_lines(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hydex_other a b\n.ends\n"
                       ".subckt hydex_lf vdd vss\n+ vcp vctrl preset\nxr1 vcp c1top vss rppd w=2u l=90u\n.ends\n")
    assert common.subcircuit_ports(netlist, "hydex_lf") == ["vdd", "vss", "vcp", "vctrl", "preset"]
    with pytest.raises(common.BenchError):
        common.subcircuit_ports(netlist, "hydex_cp")


def test_instance_wires_by_name_and_refuses_an_unknown_port():
    nets = {"vdd": "vdd", "vss": "0", "vcp": "a", "vctrl": "b"}
    assert common.instance("xlf", "hydex_lf", ["vcp", "vctrl", "vss"], nets) == "xlf a b 0 hydex_lf"
    with pytest.raises(common.BenchError, match="preset"):
        common.instance("xlf", "hydex_lf", ["vdd", "vss", "vcp", "vctrl", "preset"], nets)


# BAND SEARCH

@pytest.mark.parametrize("offset", [-0.4, 0.0, 0.3, 0.45])
def test_searched_band_is_the_nominal_band(offset):
    count_hz = 3.90625e6
    table = [(798.0 + offset + 5.1 * (band - 16)) * count_hz for band in range(bandsearch.BANDS)]
    asked = []

    def at_mid(band):
        asked.append(band)
        return table[band]

    assert bands.searched_band(at_mid) == bandsearch.nominal_band(table)
    assert len(set(asked)) <= 7


def test_searched_band_runs_off_the_table():
    table = [3.3e9 + 1e6 * band for band in range(bandsearch.BANDS)]
    with pytest.raises(bandsearch.TargetOutOfRange):
        bands.searched_band(lambda band: table[band])


# GAIN STEP

COUNT_HZ = 3.90625e6  # one count of a 512-cycle window at ratio 16


def logic_gain_table():
    """Count difference to trim code of gain_code in the logic, and the code kept otherwise."""
    text = (spice.ROOT / "rtl/hydex_search.sv").read_text()
    body = re.search(r"function automatic logic \[3:0\] gain_code.*?endfunction", text, re.S).group(0)
    table = {}
    for differences, code in re.findall(r"^\s*((?:11'd\d+,?\s*)+):\s*return \{1'b1, 3'd(\d)\};", body, re.M):
        for difference in re.findall(r"11'd(\d+)", differences):
            table[int(difference)] = int(code)
    default = re.search(r"default:\s*return \{1'b0, 3'd(\d)\};", body)
    return table, int(default.group(1))


def test_gain_step_copy_matches_the_logic():
    table, default = logic_gain_table()
    assert default == common.ICP_NOMINAL_CODE
    assert sorted(table) == list(range(bands.GAIN_REACH[0], bands.GAIN_REACH[1] + 1))
    for difference in range(0, 64):
        expected = (table[difference], True) if difference in table else (default, False)
        assert bands.code_for_difference(difference) == expected, difference


def test_gain_step_reach_is_the_end_codes_widened_by_a_count():
    assert bands.GAIN_REACH == (math.floor(bands.GAIN_PRODUCT / bands.icp_units(7)),
                                math.ceil(bands.GAIN_PRODUCT / bands.icp_units(0)))


@pytest.mark.parametrize("difference", range(bands.GAIN_REACH[0], bands.GAIN_REACH[1] + 1))
def test_gain_step_takes_the_nearest_product_ties_low(difference):
    code, in_reach = bands.code_for_difference(difference)
    errors = [abs(bands.icp_units(each) * difference - bands.GAIN_PRODUCT) for each in range(8)]
    assert in_reach and errors[code] == min(errors) and code == errors.index(min(errors))


def test_gain_step_ties_go_to_the_lower_code(monkeypatch):
    # 20 counts against 500: 24 and 26 units miss it by 20 each
    monkeypatch.setattr(bands, "GAIN_PRODUCT", 500)
    monkeypatch.setattr(bands, "GAIN_REACH", (14, 25))
    assert bands.code_for_difference(20) == (2, True)


@pytest.mark.parametrize("difference", [bands.GAIN_REACH[0] - 1, bands.GAIN_REACH[1] + 1, -19])
def test_gain_step_out_of_reach(difference):
    low = 790 * COUNT_HZ
    assert bands.gain_step_code(low, low + difference * COUNT_HZ) == (common.ICP_NOMINAL_CODE, False)


def test_gain_step_reads_nearest_counts():
    # 789.48 and 807.17 counts read 789 and 807
    assert bands.gain_counts(3.0839e9, 3.1530e9) == 18
    assert bands.gain_step_code(3.0839e9, 3.1530e9) == bands.code_for_difference(18)


def test_aimed_product_of_a_known_loop():
    # span 0.56 of Icp R1 and a lock point as steep as the taps' mean: 126e6 x 26 x 0.56 / 3.90625e6
    assert bands.aimed_product(80e-6, 11.6e3, 0.56 * 80e-6 * 11.6e3, 150e6, 150e6, 126e6) == pytest.approx(469.6, abs=0.1)
    # a lock point half as steep as the taps needs twice the product
    assert bands.aimed_product(80e-6, 11.6e3, 0.5, 150e6, 75e6, 126e6) == pytest.approx(
        2 * bands.aimed_product(80e-6, 11.6e3, 0.5, 150e6, 150e6, 126e6))
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(common.BenchError):
            bands.aimed_product(80e-6, 11.6e3, bad, 150e6, 150e6, 126e6)


def test_product_for_a_bandwidth():
    parts = dict(zip(loop_filter.PLAN_FILTER, PLAN_PARTS))
    product = product_for(1.13e6, 150e6, parts)
    params = loop.LoopParameters(icp=product / (parts["r1"] * 150e6), kvco=150e6, ratio=24.9375, **parts)
    assert loop.bandwidth_hz(params) == pytest.approx(1.13e6, rel=1e-6)
    assert product_for(1.4e6, 150e6, parts) > product


# TAPS

def test_taps_read_in_order_and_refuse_a_swap(tmp_path):
    (tmp_path / "taps.log").write_text("tap_0 = 0.6\ntap_1 = 0.87\ntap_2 = 0.33\n")
    assert loop_filter.read_taps(tmp_path / "taps.log") == {0: 0.6, 1: 0.87, 2: 0.33}
    (tmp_path / "swap.log").write_text("tap_0 = 0.6\ntap_1 = 0.33\ntap_2 = 0.87\n")
    with pytest.raises(common.BenchError):
        loop_filter.read_taps(tmp_path / "swap.log")
    (tmp_path / "short.log").write_text("tap_0 = 0.6\ntap_1 = 0.87\n")
    with pytest.raises(WaveformError):
        loop_filter.read_taps(tmp_path / "short.log")


def test_taps_deck_holds_the_pump_at_the_nominal_code(monkeypatch):
    monkeypatch.setattr(loop_filter.spice, "header_and_cells", lambda kit_cells=False: "* cells")
    cp = ["vdd", "vss", "i_cp", "up", "upb", "dn", "dnb", "vcp", "hold", "icp0", "icp1", "icp2"]
    preset = ["vdd", "vss", "i_cp", "vcp", "preset", "tap0", "tap1"]
    deck = loop_filter.taps_deck(1.2, ["vdd", "vss", "vcp", "vctrl", "preset"], cp, preset)
    assert "xcp vdd 0 i_cp 0 vdd 0 vdd vcp vdd vdd vdd 0 hydex_cp" in deck
    assert "xpreset vdd 0 i_cp vcp vdd tap0 tap1 hydex_preset" in deck
    assert deck.count(" op") + deck.count("\nop") == 3 and 'echo "tap_2 = $&tap"' in deck


# LOOP OVER THE REACH

@pytest.mark.parametrize("order", [(1.0e6, 1.5e6), (1.5e6, 1.0e6)])
def test_bandwidth_margin_takes_the_nearer_edge(order):
    assert bandwidth_margin_pct(order, 0.8e6, 1.6e6) == pytest.approx(100 * (1.6 / 1.5 - 1))
    assert bandwidth_margin_pct([0.85e6, *order], 0.8e6, 1.6e6) == pytest.approx(6.25)
    assert bandwidth_margin_pct([0.7e6, *order], 0.8e6, 1.6e6) == pytest.approx(-12.5)


@pytest.mark.parametrize("values", [[], [1e6, math.nan], [1e6, 0.0]])
def test_bandwidth_margin_refuses_garbled_bandwidths(values):
    with pytest.raises(common.BenchError):
        bandwidth_margin_pct(values, 0.8e6, 1.6e6)


def test_reach_points_take_each_step_within_the_reach():
    shape = {"places": {"lock": 0.6, "reach_low": 0.4, "reach_high": 0.75},
             "slopes": {"lock": 150e6, "reach_low": 130e6, "reach_high": 170e6},
             "segments": [(0.3, 0.5, 120e6), (0.5, 0.7, 150e6), (0.7, 0.9, 175e6)]}
    points = reach_points(shape, 0.6)
    assert points["reach_low"] == (0.4, 130e6) and points["lock"] == (0.6, 150e6)
    assert points["step_0.300_0.500"] == (pytest.approx(0.4), 120e6)
    assert points["step_0.500_0.700"] == (pytest.approx(0.6), 150e6)
    assert points["step_0.700_0.900"] == (pytest.approx(0.75), 175e6)
    with pytest.raises(common.BenchError):
        reach_points(shape, 0.61)


def test_pump_current_between_measured_voltages():
    volts, currents = [0.3, 0.6, 0.9], [72e-6, 80e-6, 79e-6]
    assert pump.current_at(volts, currents, 0.45) == pytest.approx(76e-6)
    assert pump.current_at(volts, currents, 0.75) == pytest.approx(79.5e-6)
    assert pump.current_at(volts, currents, 0.3) == pytest.approx(72e-6)
    with pytest.raises(common.BenchError):
        pump.current_at(volts, currents, 0.95)
    with pytest.raises(common.BenchError):
        pump.current_at([0.6, 0.3, 0.9], currents, 0.45)


# LOCK WITH THE SPREAD ON

def test_pulse_watch_keeps_the_widest_watched_pulse(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    sources = [spice.ROOT / "benches/model/hydex_pulse_watch.sv", spice.ROOT / "tests/cases/pulse_watch_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", "watch.vvp", *map(str, sources)], cwd=tmp_path, check=True)
    ran = subprocess.run(["vvp", "-n", "watch.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    found = re.search(r"^WIDEST (\S+) PULSES (\d+)$", ran.stdout, re.M)
    assert found and float(found.group(1)) == pytest.approx(1.3, abs=1e-6) and int(found.group(2)) == 3



def spread_run(lock, relocks, widest, pulses=1500):
    figures = {"lock_us": lock, "wide_pulse_ns": widest, "wide_pulses": pulses}
    figures.update({f"relock_us_{k}": value for k, value in enumerate(relocks)})
    return figures


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_spread_figures_of_each_run(order):
    runs = {"a": spread_run(33.6, [3.60, 3.62], 1.28), "b": spread_run(33.5, [3.61, 3.59], 0.98)}
    found = spread_figures({name: runs[name] for name in order}, {"a": 2, "b": 2})
    assert found["a"] == {"lock_us": 33.6, "relock_us": 3.62, "wide_pulse_ns": 1.28}
    assert found["b"] == {"lock_us": 33.5, "relock_us": 3.61, "wide_pulse_ns": 0.98}


@pytest.mark.parametrize("broken", [{"wide_pulse_ns": None}, {"wide_pulses": 12}, {"relock_us_1": None}])
def test_spread_figures_refuse_a_run_without_its_pulses(broken):
    figures = spread_run(33.6, [3.60, 3.62], 1.28)
    for name, value in broken.items():
        if value is None:
            del figures[name]
        else:
            figures[name] = value
    with pytest.raises(common.BenchError):
        spread_figures({"a": figures}, {"a": 2})


# OSCILLATOR POINTS

def tank_wave(path, frequency, stop, drift=0.0, settle_s=20e-9, amplitude=0.32, gates=False, step=4e-12):
    """Differential sine whose frequency approaches FREQUENCY from FREQUENCY + DRIFT, with a tail level
    and, with GATES, the varactor gates and biases at 0.5 V."""
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * math.pi * (frequency * time + drift * settle_s * (1 - np.exp(-time / settle_s)))
    columns = [time, 0.6 + amplitude * np.sin(phase), time, 0.6 - amplitude * np.sin(phase), time,
               np.full_like(time, 0.25)]
    if gates:
        for _ in range(8):
            columns += [time, np.full_like(time, 0.5)]
    np.savetxt(path, np.column_stack(columns))


class FakeTank(oscillator.Oscillator):
    """Oscillator whose sessions write known waves instead of running ngspice."""

    def __init__(self, tmp_path, curve, drift=lambda band, vctrl: 0.0, settle_s=20e-9, swing=lambda band: 0.32):
        super().__init__(1.2, tmp_path)
        self.curve, self.drift, self.settle_s, self.swing = curve, drift, settle_s, swing
        self.sessions = []

    def session(self, points, timing, probes=()):
        self.sessions.append((timing, [(band, vctrl) for band, vctrl, _ in points]))
        paths = []
        for index, (band, vctrl, _) in enumerate(points):
            path = self.folder / f"s{len(self.sessions)}_{index}.dat"
            tank_wave(path, self.curve(band, vctrl), timing.stop, self.drift(band, vctrl), self.settle_s,
                      self.swing(band), gates=bool(probes))
            paths.append(path)
        return paths


def test_points_read_a_settled_tank(tmp_path):
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.0e9 + 10e6 * band + 150e6 * vctrl)
    found = vco.frequencies(16, [0.5, 0.7])
    assert found == pytest.approx([3.235e9, 3.265e9], rel=2e-6)
    assert vco.at_mid(16) == pytest.approx(3.25e9, rel=2e-6)
    assert [timing for timing, _ in vco.sessions].count(oscillator.PILOT) == 2
    assert vco.figures()["vco_long_points"] == 0 and vco.figures()["vco_settle_mhz"] < 0.1
    assert vco.figures()["vco_steps_per_cycle"] >= 50


def test_points_that_have_not_settled_run_long(tmp_path):
    # 10 MHz away with a 3.5 ns time constant: still settling at 6 ns, settled by 14 ns
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.1e9, lambda band, vctrl: 10e6, settle_s=3.5e-9)
    assert vco.frequencies(16, [0.6])[0] == pytest.approx(3.1e9, abs=0.6e6)
    assert vco.figures()["vco_long_points"] == 1
    assert vco.sessions[-1][0].stop == oscillator.LONG.stop


def test_points_that_never_settle_fail(tmp_path):
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.1e9, lambda band, vctrl: 60e6, settle_s=40e-9)
    with pytest.raises(WaveformError):
        vco.frequencies(16, [0.6])


def test_slopes_of_points_that_settle_alike(tmp_path):
    # both points of a pair 0.5 MHz away and settling with 20 ns: the slope is exact
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.0e9 + 150e6 * vctrl, lambda band, vctrl: 0.5e6)
    assert vco.slopes(16, [(0.55, 0.65), (0.8, 0.9)]) == pytest.approx([150e6, 150e6], rel=2e-3)
    assert vco.figures()["vco_slope_settle_pct"] < 0.5 and vco.figures()["vco_long_points"] == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_slopes_of_points_that_settle_apart_run_long_or_fail(tmp_path, sign):
    # 0.6 MHz of drift at one end of the pair only, with 4 ns: long runs settle it
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.0e9 + 150e6 * vctrl,
                   lambda band, vctrl: 0.6e6 * sign if vctrl > 0.6 else 0.0, settle_s=4e-9)
    assert vco.slopes(16, [(0.55, 0.65)])[0] == pytest.approx(150e6, rel=0.02)
    assert vco.figures()["vco_long_points"] == 2
    # 5 MHz with 10 ns still settles after the long run
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.0e9 + 150e6 * vctrl,
                   lambda band, vctrl: 5e6 * sign if vctrl > 0.6 else 0.0, settle_s=10e-9)
    with pytest.raises(WaveformError):
        vco.slopes(16, [(0.55, 0.65)])


@pytest.mark.parametrize("order", [(16, 24), (24, 16)])
def test_unseen_bands_start_on_the_line_through_the_nearest_two(tmp_path, order):
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.0e9 + 20e6 * band, swing=lambda band: 0.2 + 0.01 * band)
    for band in order:
        vco.frequencies(band, [0.6])
    # the differential amplitude is twice the swing of each side
    amplitude, frequency = vco.expected(20, 0.6)
    assert amplitude == pytest.approx(0.80, abs=0.005) and frequency == pytest.approx(3.4e9, rel=1e-5)
    amplitude, frequency = vco.expected(0, 0.6)
    assert amplitude == pytest.approx(0.40, abs=0.005) and frequency == pytest.approx(3.0e9, rel=1e-5)
    assert vco.expected(16, 0.9)[0] == pytest.approx(0.72, abs=0.005)
    assert vco.scale(20, 0.6) == 1.25


def test_band_points_take_every_band_in_one_session(tmp_path):
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.0e9 + 10e6 * band + 150e6 * vctrl)
    vco.at_mid(16)
    before = len(vco.sessions)
    found = vco.band_points({0: [0.6], 17: [0.3, 0.9], 15: [0.9]})
    assert len(vco.sessions) == before + 2  # the new control voltages' gate pilots, then the points
    assert sorted(vco.sessions[-1][1]) == [(0, 0.6), (15, 0.9), (17, 0.3), (17, 0.9)]
    assert found[17] == pytest.approx([3.215e9, 3.305e9], rel=2e-6)
    assert found[0] == pytest.approx([3.09e9], rel=2e-6) and found[15] == pytest.approx([3.285e9], rel=2e-6)
    assert vco.band_points({17: [0.9]})[17] == pytest.approx([3.305e9], rel=2e-6) and len(vco.sessions) == before + 2


def test_repilot_measures_the_band_again(tmp_path):
    vco = FakeTank(tmp_path, lambda band, vctrl: 3.0e9 + 10e6 * band)
    vco.frequencies(16, [0.6])
    vco.frequencies(17, [0.6])
    vco.repilot(17)
    assert set(vco.table) == {(16, 0.6)}
    vco.at_mid(17)
    assert [band for band, _ in vco.sessions[-1][1]] == [17] and vco.pilot_band == 17


def test_points_deck_sets_each_start_band_and_control_voltage(monkeypatch):
    monkeypatch.setattr(oscillator.spice, "header_and_cells", lambda kit_cells=False: "* models")
    first = oscillator.Start(0.55, 0.25, charge=1e-15, held=(("xvco.g0p", 0.5),))
    second = oscillator.Start(0.56, 0.26, charge=2e-15, held=(("xvco.g0p", 0.48),))
    kicked = oscillator.dataclasses.replace(second, charge=3e-15)
    deck = oscillator.points_deck(1.2, [(16, 0.6, first), (5, 0.9, second), (6, 0.9, kicked)], oscillator.POINT)
    control = deck.split(".control")[1]
    one, two, three = control.split("destroy all")[:3]
    assert ".ic v(xvco.g0p)={hold3}" in deck and ".ic v(tp)={hold0}" in deck and ".param hold3=0.50000" in deck
    assert "reset" not in one and "alterparam" not in one
    assert "alterparam hold3=0.48000" in two and "alterparam hold0=0.56000" in two and "reset" in two
    assert "reset" not in three and "alter @ikick[pulse] = [ 0 5e-05 " in three
    assert "alter vband4 dc=1.2" in one and "alter vband4 dc=0" in two and "alter vband0 dc=1.2" in two
    assert "alter vvc dc=0.90000" in two and f"tran {oscillator.STEP_S} {oscillator.POINT.stop} 0" in two
    assert "wrdata point1.dat" in two
    with pytest.raises(common.BenchError):
        oscillator.points_deck(1.2, [(16, 0.6, first), (16, 0.7, oscillator.Start(charge=1e-15))], oscillator.POINT)


def test_start_deck_kicks_the_tank_from_its_operating_point(monkeypatch):
    monkeypatch.setattr(oscillator.spice, "header_and_cells", lambda kit_cells=False: "* models")
    deck = oscillator.vco_start_deck(1.2, 21)
    assert ".ic v(tp)=0.60050 v(tn)=0.59950" in deck and "vband0 band0_src 0 dc 1.2" in deck
    assert f"tran {oscillator.STEP_S} {oscillator.START_STOP_S} 0" in deck and "wrdata start.dat" in deck


# PUMP

def pump_record(path, icp_a, offset_a=2e-6, swap=False):
    """Currents into vcp of the fb-early and fb-late pumps, rectangular pulses every cycle."""
    time = np.arange(0, pump.PUMP_START_S + pump.PUMP_CYCLES * common.T_REF, 5e-12)
    phase = (time - pump.PUMP_START_S - pump.PUMP_OFFSET_S) % common.T_REF
    early = np.where(phase > common.T_REF - pump.PUMP_OFFSET_S, -icp_a, 0.0) + offset_a
    late = np.where(phase < pump.PUMP_OFFSET_S, icp_a, 0.0) + offset_a
    if swap:
        early, late = late, early
    np.savetxt(path, np.column_stack([time, early, time, late]))


@pytest.mark.parametrize("icp", [75e-6, 90e-6])
def test_pump_current_from_charge(tmp_path, icp):
    pump_record(tmp_path / "pump.dat", icp)
    assert pump.pump_current(tmp_path / "pump.dat") == pytest.approx(icp, rel=0.02)


def test_pump_current_keeps_its_sign(tmp_path):
    pump_record(tmp_path / "pump.dat", 75e-6, swap=True)
    assert pump.pump_current(tmp_path / "pump.dat") == pytest.approx(-75e-6, rel=0.02)


def test_pump_current_refuses_a_short_record(tmp_path):
    time = np.arange(0, 20e-9, 5e-12)
    np.savetxt(tmp_path / "pump.dat", np.column_stack([time, 0 * time, time, 0 * time]))
    with pytest.raises(WaveformError):
        pump.pump_current(tmp_path / "pump.dat")


# FILTER

def filter_record(path, parts, frequency=None):
    frequency = np.geomspace(loop_filter.AC_START_HZ, loop_filter.AC_STOP_HZ, 181) if frequency is None else frequency
    impedance, transfer = loop_filter.network(parts, 2j * math.pi * frequency)
    vctrl = impedance * transfer
    columns = [frequency, impedance.real, frequency, impedance.imag, frequency, vctrl.real, frequency, vctrl.imag]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("parts", [PLAN_PARTS, [10.4e3, 102e-12, 1.35e-12, 6.6e3, 1.6e-12]])
def test_filter_fit_recovers_the_network(tmp_path, parts):
    filter_record(tmp_path / "filter.dat", parts)
    found, error = loop_filter.fit_filter(*loop_filter.read_filter(tmp_path / "filter.dat"))
    assert [found[name] for name in loop_filter.PLAN_FILTER] == pytest.approx(parts, rel=1e-4)
    assert error < 1e-6


def test_filter_agreement_passes_the_same_network_and_refuses_another(tmp_path):
    filter_record(tmp_path / "filter.dat", PLAN_PARTS)
    frequency, _, transimpedance = loop_filter.read_filter(tmp_path / "filter.dat")
    params = loop.LoopParameters(icp=75e-6, kvco=150e6, ratio=25, **dict(zip(loop_filter.PLAN_FILTER, PLAN_PARTS)))
    bandwidth_error, peaking_error = loop_filter.filter_agreement(params, frequency, transimpedance)
    assert abs(bandwidth_error) < 0.005 and abs(peaking_error) < 0.02
    with pytest.raises(common.BenchError):
        loop_filter.filter_agreement(params.replace(r1=5.9e3), frequency, transimpedance)


def test_filter_record_garbled(tmp_path):
    filter_record(tmp_path / "filter.dat", PLAN_PARTS)
    rows = np.loadtxt(tmp_path / "filter.dat")
    np.savetxt(tmp_path / "short.dat", rows[:, :6])
    with pytest.raises(WaveformError):
        loop_filter.read_filter(tmp_path / "short.dat")
    rows[3, 2] *= 1.1
    np.savetxt(tmp_path / "skew.dat", rows)
    with pytest.raises(WaveformError):
        loop_filter.read_filter(tmp_path / "skew.dat")
    rows[3, 2] = rows[3, 0]
    rows[5, 1] = np.nan
    np.savetxt(tmp_path / "nan.dat", rows)
    with pytest.raises(WaveformError):
        loop_filter.read_filter(tmp_path / "nan.dat")


# MODEL PARAMETERS

def test_bandwidth_window_from_the_limits():
    assert loop_limits() == (pytest.approx(0.8e6), pytest.approx(1.6e6))


# SPREAD

def triangle(depth, cycles=spread.SPREAD_CYCLES, half=2000):
    position = np.arange(cycles) % (2 * half)
    return 25 - depth * np.minimum(position, 2 * half - position) / half


@pytest.mark.parametrize("depth, peak", [(0.125, 0.5), (0.25, 1.0)])
def test_spread_peak_of_a_triangle(depth, peak):
    params = loop.LoopParameters(icp=75e-6, kvco=150e6, ratio=24.9375, **dict(zip(loop_filter.PLAN_FILTER, PLAN_PARTS)))
    assert spread.spread_peak_pct(triangle(depth), params) == pytest.approx(peak, abs=0.005)


def test_spread_peak_refuses_a_short_profile():
    params = loop.LoopParameters(icp=75e-6, kvco=150e6, ratio=24.9375, **dict(zip(loop_filter.PLAN_FILTER, PLAN_PARTS)))
    with pytest.raises(common.BenchError):
        spread.spread_peak_pct(triangle(0.125)[:3000], params)


def spread_log(path, ratios, done=True):
    lines = [f"RATIO {int(r)} {round((r - int(r)) * 2**20)} 0" for r in ratios]
    path.write_text("\n".join(lines + (["DONE"] if done else [])) + "\n")


def test_read_spread_words(tmp_path):
    ratios = triangle(0.125)
    spread_log(tmp_path / "spread.log", ratios)
    assert spread.read_spread(tmp_path / "spread.log") == pytest.approx(ratios, abs=1e-6)


def test_read_spread_refuses_a_cut_run(tmp_path):
    spread_log(tmp_path / "cut.log", triangle(0.125), done=False)
    with pytest.raises(WaveformError):
        spread.read_spread(tmp_path / "cut.log")
    spread_log(tmp_path / "short.log", triangle(0.125)[:100])
    with pytest.raises(WaveformError):
        spread.read_spread(tmp_path / "short.log")
    (tmp_path / "garbled.log").write_text("RATIO 24 x 0\nDONE\n")
    with pytest.raises(WaveformError):
        spread.read_spread(tmp_path / "garbled.log")


# ECHOED FIGURES

def test_echoed_reads_named_values(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: x\ndelay_0 = 1.383000e-10\nnoise here\ndelay_63 = 2.85e-10\n")
    assert common.echoed(tmp_path / "run.log", ["delay_0", "delay_63"]) == {"delay_0": 1.383e-10, "delay_63": 2.85e-10}


@pytest.mark.parametrize("text", ["delay_0 = 1e-10\n", "delay_0 = 1e-10\ndelay_63 = $&delay\n",
                                  "delay_0 = 1e-10\ndelay_63 = nan\n",
                                  "delay_0 = 1e-10\ndelay_63 = 2e-10\ndelay_63 = 3e-10\n"])
def test_echoed_refuses_missing_garbled_or_repeated(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(WaveformError):
        common.echoed(tmp_path / "run.log", ["delay_0", "delay_63"])


# DELAY LINE

def line_delays(delay0, lsb, inl, codes=dline.DLINE_CODES):
    return {code: delay0 + lsb * (code + inl * (1 - ((code - 31.5) / 31.5) ** 2)) for code in codes}


@pytest.mark.parametrize("lsb, inl", [(2.33e-12, 0.1), (1.6e-12, -0.4)])
def test_dline_figures_recover_lsb_and_bow(lsb, inl):
    found = dline.dline_figures(line_delays(138e-12, lsb, inl))
    assert found["delay0"] == pytest.approx(138e-12 + lsb * inl * (1 - 1))
    assert found["lsb"] == pytest.approx(lsb, rel=1e-9)
    assert found["inl_lsb"] == pytest.approx(inl, abs=1e-6)
    assert found["fit_error_lsb"] < 1e-6


def test_dline_figures_refuse_a_falling_or_short_line():
    delays = line_delays(138e-12, 2.3e-12, 0.0)
    delays[33], delays[32] = delays[32], delays[33]
    with pytest.raises(common.BenchError):
        dline.dline_figures(delays)
    with pytest.raises(common.BenchError):
        dline.dline_figures({0: 1e-10, 32: 1.7e-10, 40: 1.9e-10})


# SAMPLER

def sampler_values(offset=-2.9e-12, step=1.5e-12, tau=25e-12, flip=False):
    """Echoes of a sampler whose decision flips at OFFSET, with a bisection as the deck runs it."""
    values = {"reference_noise_v": 1.5e-4, "clk_q": 190e-12, "slew_0": 3e10, "slew_16": 3e10, "slew_31": 3e10}
    for trim in sampler.SAMPLER_TRIMS:
        values[f"buffer_{trim}"] = 115e-12 + trim * step
    leads = [sampler.SAMPLER_LEAD_S]
    one, zero = sampler.SAMPLER_LEAD_S, -sampler.SAMPLER_LEAD_S
    for _ in range(sampler.SAMPLER_STEPS):
        lead = (one + zero) / 2
        leads.append(lead)
        if lead > offset:
            one = lead
        else:
            zero = lead
    for run, lead in enumerate(leads):
        decided = int(lead > offset) ^ int(flip)
        values[f"lead_{run}"] = lead
        values[f"decision_{run}"] = decided
        values[f"resolve_{run}"] = 150e-12 - tau * math.log(abs(lead - offset) / 1e-12)
    return values


@pytest.mark.parametrize("offset, step", [(-2.9e-12, 1.5e-12), (6.0e-12, 1.1e-12)])
def test_sampler_figures_of_a_known_comparator(offset, step):
    found = sampler.sampler_figures(sampler_values(offset, step))
    assert found["offset"] == pytest.approx(offset, abs=0.12e-12)
    assert found["reach_early"] == pytest.approx(16 * step) and found["reach_late"] == pytest.approx(15 * step)
    assert found["trim"] == pytest.approx(step, rel=1e-9)
    assert found["tau"] == pytest.approx(25e-12, rel=1e-6)
    assert found["sigma"] == pytest.approx(1.5e-4 / 3e10)
    assert 0 < found["aperture"] < 1e-15


def test_sampler_figures_refuse_inverted_or_non_monotonic_decisions():
    with pytest.raises(common.BenchError):
        sampler.sampler_figures(sampler_values(flip=True))
    values = sampler_values()
    values["decision_5"] = 1 - values["decision_5"]
    with pytest.raises(common.BenchError):
        sampler.sampler_figures(values)
    values = sampler_values()
    values["buffer_31"] = values["buffer_0"] - 1e-12
    with pytest.raises(common.BenchError):
        sampler.sampler_figures(values)
    values = sampler_values()
    values["buffer_16"] = values["buffer_31"] + 1e-12
    with pytest.raises(common.BenchError):
        sampler.sampler_figures(values)


@pytest.mark.parametrize("offset", [-130e-12, 130e-12])
def test_sampler_figures_refuse_a_flip_outside_the_bracket(offset):
    with pytest.raises(common.BenchError, match="does not flip"):
        sampler.sampler_figures(sampler_values(offset))


def test_sampler_deck_places_the_strobe_from_the_bisection_trim(monkeypatch):
    monkeypatch.setattr(sampler.spice, "header_and_cells", lambda kit_cells=False: "* cells")
    ports = {"hydex_dline": ["vdd", "vss", "in", "out"] + [f"code{b}" for b in range(6)],
             "hydex_sampler": ["vdd", "vss", "clk", "dp", "dn", "q", "qb"] + [f"trim{b}" for b in range(5)]}
    deck = sampler.sampler_deck(1.2, ports)
    runs = deck.split("destroy all")
    placed = [run for run in runs if "let zero_start[0]" in run]
    assert len(placed) == 1 and "alterparam trim4=1" in placed[0] and "alterparam trim0=0" in placed[0]
    assert deck.count("tran 2p") == len(sampler.SAMPLER_TRIMS) + 2
    assert f"while run < {sampler.SAMPLER_STEPS + 1}" in deck


# PHASE DETECTOR

def test_pfd_figures():
    values = {"up_width": 430e-12, "dn_width": 440e-12, "wide_delay": 1.9e-9, "sample_delay": 0.85e-9, "wide_after": 1.2}
    assert pfd.pfd_figures(values, 1.2) == pytest.approx({"reset": 435e-12, "wide": 1.9e-9, "wide_sample": 0.85e-9})
    with pytest.raises(common.BenchError):
        pfd.pfd_figures(dict(values, wide_after=0.0), 1.2)
    with pytest.raises(common.BenchError):
        pfd.pfd_figures(dict(values, wide_delay=-1e-10), 1.2)


# OSCILLATOR START

def growing_tank(rate, final=0.8, frequency=3.1e9, stop=oscillator.START_STOP_S):
    time = np.arange(0, stop, 2e-12)
    swing = oscillator.START_KICK_V * np.exp(rate * time)
    swing = swing * final / np.sqrt(final**2 + swing**2)
    return time, swing * np.sin(2 * math.pi * frequency * time)


@pytest.mark.parametrize("rate", [1.5e9, 3e9])
def test_start_time_of_a_known_growth(rate):
    time, difference = growing_tank(rate)
    start, tau = oscillator.start_time(time, difference, 3.1e9, 27.0)
    assert tau == pytest.approx(1 / rate, rel=0.05)
    capacitance = 1 / ((2 * math.pi * 3.1e9) ** 2 * oscillator.COIL_H)
    thermal = math.sqrt(oscillator.BOLTZMANN * 300.15 / capacitance)
    expected = math.log(0.9 / math.sqrt(1 - 0.81) * 0.8 / thermal) / rate
    assert start == pytest.approx(expected, rel=0.05)


def test_start_time_refuses_a_tank_that_never_settles():
    time, difference = growing_tank(0.15e9)
    with pytest.raises(WaveformError):
        oscillator.start_time(time, difference, 3.1e9, 27.0)


# DIVIDER

@pytest.mark.parametrize("first", [25, 3])
def test_divider_figures_of_a_known_latency(first):
    frequency = 3.117e9
    period = 25 / frequency
    start = 3e-9 + first / frequency + 0.55e-9
    values = {"released": 3e-9, "fb_rise": start, "fb_fall": start + 1.55e-9,
              "fb_next": start + period, "fb_last": start + 2 * period}
    found = divider.divider_figures(values, frequency)
    assert found["latency"] == pytest.approx(0.55e-9 + (first % 25) / frequency)
    assert found["high"] == pytest.approx(1.55e-9)
    assert found["first_edge"] == pytest.approx(first / frequency + 0.55e-9)
    with pytest.raises(common.BenchError):
        divider.divider_figures(dict(values, fb_last=values["fb_last"] - 1 / frequency), frequency)


# PUMP

@pytest.mark.parametrize("low, high", [(79e-6, -1e-6), (-1e-6, 79e-6)])
def test_headroom_refuses_a_pump_dead_at_either_end(low, high):
    assert pump.headroom(80e-6, 71e-6, 76e-6) == common.WINDOW_MARGIN
    with pytest.raises(common.BenchError):
        pump.headroom(80e-6, low, high)


@pytest.mark.parametrize("up, down", [(80e-6, 78e-6), (78e-6, 80e-6)])
def test_pump_mismatch_from_the_charge_sum(tmp_path, up, down):
    leak = 2e-9
    time = np.arange(0, pump.PUMP_START_S + pump.PUMP_CYCLES * common.T_REF, 5e-12)
    phase = (time - pump.PUMP_START_S - pump.PUMP_OFFSET_S) % common.T_REF
    edge, overlap, offset = common.T_REF - pump.PUMP_OFFSET_S, pump.PUMP_RESET_S, pump.PUMP_OFFSET_S
    both = (phase < overlap)
    early = np.where(both, up - down, 0.0) - np.where((phase >= edge), down, 0.0) + leak
    late = np.where(both, up - down, 0.0) + np.where((phase >= edge), up, 0.0) + leak
    np.savetxt(tmp_path / "pump.dat", np.column_stack([time, early, time, late]))
    assert pump.pump_current(tmp_path / "pump.dat") == pytest.approx((up + down) / 2, rel=0.02)
    expected = (up - down) / ((up + down) / 2)
    assert pump.pump_mismatch(tmp_path / "pump.dat", leak) == pytest.approx(expected, abs=0.003)


@pytest.mark.parametrize("code", [4, 7])
def test_pump_runs_keep_the_fine_step_for_the_lock_code(code):
    runs = pump.pump_runs(1.2, 0.61, code)
    assert {each for each, _, _ in runs.values()} == {0, common.ICP_NOMINAL_CODE, 7, code}
    assert [name for name, (_, _, step) in runs.items() if step == pump.PUMP_STEP_S] == [f"pump{code}"]
    assert runs["pump_low"] == (code, common.WINDOW_MARGIN, pump.PUMP_TRIM_STEP_S)
    assert runs["pump_high"] == (code, 1.2 - common.WINDOW_MARGIN, pump.PUMP_TRIM_STEP_S)
    assert pump.PUMP_TRIM_STEP_S > pump.PUMP_STEP_S


def test_pump_deck_sets_code_vcp_and_step_of_each_run(monkeypatch):
    monkeypatch.setattr(pump.spice, "header_and_cells", lambda kit_cells=False: "* models")
    ports = ["vdd", "vss", "i_cp", "up", "upb", "dn", "dnb", "vcp", "hold", "preset", "tap0", "tap1",
             "icp0", "icp1", "icp2"]
    deck = pump.pump_deck(1.2, {"pump5": (5, 0.61, 1e-11), "pump_low": (2, 0.3, 4e-11)}, ports)
    control = deck.split(".control")[1]
    first, second = control.split("destroy all")[:2]
    assert "alter vicp0 dc=1.2" in first and "alter vicp1 dc=0" in first and "alter vicp2 dc=1.2" in first
    assert "alter vvcp_late dc=0.61000" in first and "tran 1e-11 " in first and "wrdata pump5.dat" in first
    assert "alter vicp0 dc=0" in second and "alter vicp1 dc=1.2" in second and "alter vicp2 dc=0" in second
    assert "alter vvcp_early dc=0.30000" in second and "tran 4e-11 " in second and "wrdata pump_low.dat" in second
    with pytest.raises(common.BenchError):
        pump.pump_deck(1.2, {}, ports)


def test_pfd_and_pump_share_the_drivers_and_the_trim_code():
    ports = {"hydex_pfd": ["vdd", "vss", "ref", "fb", "up", "upb", "dn", "dnb", "wide"],
             "hydex_cp": ["vdd", "vss", "i_cp", "up", "upb", "dn", "dnb", "vcp", "hold",
                          "icp0", "icp1", "icp2"]}
    lines = pfd.pfd_and_pump("pulse(0 1.2 1n 30p 30p 4n 8n)", "pwl(0 0 1n 1.2)", 6, ports)
    assert lines[0] == "vref ref_src 0 pulse(0 1.2 1n 30p 30p 4n 8n)" and "vfb fb_src 0 pwl(0 0 1n 1.2)" in lines
    assert lines[-1].endswith(" 0 vdd vdd hydex_cp")
    assert pfd.pfd_and_pump("dc 0", "dc 0", 1, ports)[-1].endswith(" vdd 0 0 hydex_cp")


def test_trim_ratios_between_measured_codes():
    ratios = pump.trim_ratios({0: 60e-6, 3: 78e-6, 7: 102e-6, 4: 84e-6})
    assert ratios[3] == 1 and ratios[0] == pytest.approx(60 / 78) and ratios[7] == pytest.approx(102 / 78)
    assert ratios[1] == pytest.approx(66 / 78) and ratios[5] == pytest.approx(90 / 78)
    with pytest.raises(common.BenchError):
        pump.trim_ratios({0: 60e-6, 3: 78e-6})
    with pytest.raises(common.BenchError):
        pump.trim_ratios({0: 80e-6, 3: 78e-6, 7: 102e-6})


# STATIC PHASE

def edge_record(path, lateness, first, charge_of, stop=None, step=2e-12, fb_load=0.0):
    """ref, pump current and fb at the PFD's pins, each cycle's fb late by LATENESS[k] plus FB_LOAD,
    with CHARGE_OF(k) delivered 100 ps after the ref edge as a 400 ps pulse."""
    stop = first + len(lateness) * common.T_REF if stop is None else stop
    time = np.arange(0, stop + step / 2, step)
    ref, fb, current = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for k, late in enumerate(lateness):
        edge = first + k * common.T_REF
        ref += 1.2 * np.clip((time - edge) / 50e-12, 0, 1) * (time < edge + common.T_REF / 2)
        fb_edge = edge + late + fb_load
        fb += 1.2 * np.clip((time - fb_edge) / 50e-12, 0, 1) * (time < fb_edge + common.T_REF / 2)
        current += np.where((time >= edge + 100e-12) & (time < edge + 500e-12), charge_of(k) / 400e-12, 0.0)
    np.savetxt(path, np.column_stack([time, ref, time, current, time, fb]))


def test_pin_offsets_keep_the_sign_of_a_late_fb():
    time = np.arange(0, 20e-9, 1e-12)
    ref = 1.2 * (((time - 2e-9) % common.T_REF) < 4e-9) * (time >= 2e-9)
    for late in (20e-12, -35e-12):
        fb = 1.2 * (((time - 2e-9 - late) % common.T_REF) < 4e-9) * (time >= 2e-9 + late)
        assert pump.pin_offsets(time, ref, fb, 1.2) == pytest.approx([late] * 3, abs=1.5e-12)
    with pytest.raises(WaveformError):
        pump.pin_offsets(time, ref, 0 * time, 1.2)


def test_static_charge_of_one_cycle(tmp_path):
    edge_record(tmp_path / "lock.dat", [0.0], pump.STATIC_EDGE_S, lambda k: 1.1e-15, stop=pump.STATIC_STOP_S,
                fb_load=-3e-12)
    charge, offset, late = pump.static_charge(tmp_path / "lock.dat", 1.2)
    assert charge == pytest.approx(1.1e-15, rel=0.01) and offset == pytest.approx(-3e-12, abs=0.5e-12)
    assert abs(late) < 1e-20
    edge_record(tmp_path / "short.dat", [0.0], pump.STATIC_EDGE_S, lambda k: 1.1e-15, stop=1.2e-9)
    with pytest.raises(WaveformError):
        pump.static_charge(tmp_path / "short.dat", 1.2)
    # a pulse that lands in the run's last 0.5 ns has not finished
    edge_record(tmp_path / "late.dat", [0.0], pump.STATIC_STOP_S - 0.6e-9, lambda k: 1.1e-15, stop=pump.STATIC_STOP_S)
    with pytest.raises(common.BenchError):
        pump.static_charge(tmp_path / "late.dat", 1.2)
    with pytest.raises(WaveformError):
        pump.static_charge(tmp_path / "missing.dat", 1.2)


@pytest.mark.parametrize("charge, offset, expected", [(1.0e-15, -2e-12, 14.5e-12), (-1.0e-15, -2e-12, -10.5e-12),
                                                       (1.0e-15, 2e-12, 10.5e-12)])
def test_static_phase_is_the_lead_of_fb_at_zero_charge(charge, offset, expected):
    assert pump.static_phase(charge, 80e-6, offset) == pytest.approx(expected)
    with pytest.raises(common.BenchError):
        pump.static_phase(charge, 0.0, offset)


def test_pump_curve_at_the_pins_in_rising_phase(tmp_path):
    # 82 uA a ps from the pins' phase, +1.1 fC at zero, fb's pin 3 ps early on every cycle
    order = [point for point in pump.CURVE_ORDER_S for _ in range(pump.CURVE_HOLD)]
    edge_record(tmp_path / "curve.dat", order, 2e-9, lambda k: 82e-6 * (order[k] - 3e-12) + 1.1e-15, fb_load=-3e-12)
    phases, charges = pump.pump_curve(tmp_path / "curve.dat", 1.2)
    expected = sorted(point - 3e-12 for point in pump.CURVE_ORDER_S)
    assert phases == pytest.approx([point * 1e12 for point in expected], abs=0.5)
    assert charges == pytest.approx([82e-6 * point * 1e15 + 1.1 for point in expected], rel=0.01, abs=0.02)


def test_pump_curve_refuses_a_short_record(tmp_path):
    order = [point for point in pump.CURVE_ORDER_S for _ in range(pump.CURVE_HOLD)]
    edge_record(tmp_path / "curve.dat", order[:-3], 2e-9, lambda k: 82e-6 * order[k])
    with pytest.raises(WaveformError):
        pump.pump_curve(tmp_path / "curve.dat", 1.2)


def test_curve_takes_the_static_run_as_its_zero_point():
    phases, charges = pump.with_zero([-300.0, -100.0, 100.0, 300.0], [-24.0, -7.0, 9.0, 26.0],
                                     {"offset": -2.2e-12, "charge": 1.1e-15})
    assert phases == [-300.0, -100.0, pytest.approx(-2.2), 100.0, 300.0]
    assert charges == [-24.0, -7.0, pytest.approx(1.1), 9.0, 26.0]
    with pytest.raises(common.BenchError):
        pump.with_zero([-300.0, -100.0, 100.0], [-24.0, -7.0, 9.0], {"offset": -2e-12, "charge": -8e-15})


def test_static_deck_runs_each_voltage_from_its_operating_point(monkeypatch):
    monkeypatch.setattr(pump.spice, "header_and_cells", lambda kit_cells=False: "* cells")
    ports = {"hydex_pfd": ["vdd", "vss", "ref", "fb", "up", "upb", "dn", "dnb", "wide"],
             "hydex_cp": ["vdd", "vss", "i_cp", "up", "upb", "dn", "dnb", "vcp", "hold", "icp0", "icp1", "icp2"]}
    deck = pump.static_deck(1.2, {"lock": (0.62, 5e-12), "reach_low": (0.37, 5e-12), "check": (0.62, 1e-11)}, 4,
                            ports)
    runs = deck.split(".control")[1].split("destroy all")
    assert "alter vvcp dc=0.62000" in runs[0] and "wrdata lock.dat" in runs[0]
    assert "alter vvcp dc=0.37000" in runs[1] and "wrdata reach_low.dat" in runs[1]
    assert f"tran 1e-11 {pump.STATIC_STOP_S:.6e} 0 1e-11" in runs[2]
    assert deck.count("tran 5e-12 ") == 2 and " vcp 0 0 0 vdd hydex_cp" in deck
    assert pump.STATIC_STOP_S == pytest.approx(pump.STATIC_EDGE_S + common.T_REF - 0.5e-9)
    with pytest.raises(common.BenchError):
        pump.static_deck(1.2, {}, 4, ports)


# TRIM SPARE

@pytest.mark.parametrize("phases", [[10e-12, 20e-12], [20e-12, 10e-12]])
def test_trim_spare_on_each_side(phases):
    found = {"offset": 1e-12, "reach_early": 25e-12, "reach_late": 24e-12}
    assert sampler.trim_spare(found, phases) == {"early": pytest.approx(25e-12), "late": pytest.approx(5e-12)}
    # fb behind ref at the pins asks the early side
    negative = [-phase for phase in phases]
    assert sampler.trim_spare(found, negative) == {"early": pytest.approx(4e-12), "late": pytest.approx(24e-12)}
    # a reach that straddles the offset asks both sides
    assert sampler.trim_spare(found, [-5e-12, 8e-12]) == {"early": pytest.approx(19e-12), "late": pytest.approx(17e-12)}


def test_trim_spare_refuses_garbled_inputs():
    with pytest.raises(common.BenchError):
        sampler.trim_spare({"offset": 1e-12, "reach_early": 25e-12}, [10e-12])
    with pytest.raises(common.BenchError):
        sampler.trim_spare({"offset": 1e-12, "reach_early": 25e-12, "reach_late": 24e-12}, [math.nan])
    with pytest.raises(common.BenchError):
        sampler.trim_spare({"offset": 1e-12, "reach_early": 25e-12, "reach_late": 24e-12}, [])


# PRESET

def test_preset_fit_recovers_switch_and_ladder():
    parts = dict(zip(loop_filter.PLAN_FILTER, PLAN_PARTS))
    frequency = np.geomspace(loop_filter.AC_START_HZ, loop_filter.AC_STOP_HZ, 181)
    s = 2j * math.pi * frequency
    series, ladder = 280.0, 1450.0
    admittance = (1 / (series + 1 / (s * parts["c1"])) + s * parts["c2"] + 1 / (parts["r3"] + 1 / (s * parts["c3"]))
                  + 1 / ladder)
    found = loop_filter.fit_preset(frequency, 1 / admittance, parts)
    assert found[0] == pytest.approx(series, rel=1e-4) and found[1] == pytest.approx(ladder, rel=1e-4)


# BAND TABLE

def tank(band, vctrl, vdd=1.2):
    """A tank of 1.5 nH with a binary bank and a varactor curve that rises with vctrl."""
    bank = sum(weight * (band >> bit & 1) for bit, weight in enumerate([-20e-15, -41e-15, -79e-15, -162e-15, -318e-15]))
    varactor = -90e-15 * math.tanh(3 * (vctrl - vdd / 2))
    return 1 / (2 * math.pi * math.sqrt(1.5e-9 * (2.3e-12 + bank + varactor)))


def measured_tank(band=16, vdd=1.2, path=(16, 24, 20, 18, 17)):
    volts = [0.3, 0.35, 0.5, 0.6, 0.7, 0.85, 0.9]
    points = {(band, v): tank(band, v) for v in volts}
    points.update({(each, 0.6): tank(each, 0.6) for each in path})
    for each, voltages in bands.extra_points(band, vdd).items():
        points.update({(each, round(v, 5)): tank(each, v) for v in voltages})
    return points


def test_tank_table_fills_every_band():
    volts, table, error = bands.tank_table(measured_tank(), 16, 1.2)
    assert error < 1e3
    assert table.shape == (32, 7)
    for band in (3, 16, 29):
        for column, vctrl in enumerate(volts):
            assert table[band, column] == pytest.approx(tank(band, vctrl), rel=1e-6)


def test_tank_table_refuses_bands_that_do_not_fix_the_bits():
    points = {(16, v): tank(16, v) for v in (0.3, 0.6, 0.9)}
    points[(0, 0.6)] = tank(0, 0.6)
    with pytest.raises(common.BenchError):
        bands.tank_table(points, 16, 1.2)


def test_table_slope_on_a_line():
    volts = np.array([0.3, 0.6, 0.9])
    row = 3.0e9 + 150e6 * volts
    vctrl, slope = bands.table_slope(volts, row, 3.0e9 + 150e6 * 0.7)
    assert vctrl == pytest.approx(0.7) and slope == pytest.approx(150e6)
    with pytest.raises(common.BenchError):
        bands.table_slope(volts, row, 3.2e9)


# PARAMETER FILE

def model_reads():
    """Every parameter name that the real-number models ask for, arrays expanded over their use."""
    text = "\n".join(path.read_text() for path in (spice.ROOT / "model").glob("*.sv"))
    names = set(re.findall(r'\bget\("([a-z0-9_]+)"\)', text))
    arrays = set(re.findall(r'\bget1\("([a-z0-9_]+)"', text))
    return names, arrays


def full_parameters():
    parts = dict(zip(loop_filter.PLAN_FILTER, PLAN_PARTS))
    blocks = {
        "bias_start": 17e-9, "vco_start": 40e-9, "icp": 81.8e-6, "headroom": 0.15, "ladder": 1500.0, "switch": 300.0,
        "dline": {"delay0": 138e-12, "lsb": 2.33e-12, "inl_lsb": 0.1},
        "sampler": {"offset": -2.9e-12, "trim": 1.5e-12, "aperture": 1e-20, "sigma": 5e-15, "clk_q": 190e-12},
        "pfd": {"reset": 435e-12, "wide": 1.9e-9, "wide_sample": 0.85e-9},
        "pump": {"trims": {code: (20 + 2 * code) / 26 for code in range(8)}, "mismatch_pct": 0.8, "leak": 1.7e-9,
                 "curve_code": 5, "curve_ps": [-300.0, 0.0, 300.0], "curve_fc": [-24.0, 0.3, 25.0]},
        "taps": {0: 0.6, 1: 0.85, 2: 0.35},
        "divider": {"latency": 0.6e-9, "high": 1.6e-9},
    }
    volts, table, _ = bands.tank_table(measured_tank(), 16, 1.2)
    return parameters.model_parameters(1.2, blocks, parts, volts, table)


def test_parameters_hold_every_name_the_models_read(tmp_path):
    parameters.write_parameters(tmp_path / "params.txt", full_parameters(), ["tt"])
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert lines[0] == "# tt"
    read = {name: float(value) for name, value in (line.split() for line in lines[1:])}
    names, arrays = model_reads()
    assert names and arrays
    assert sorted(names - set(read)) == []
    for array in arrays - {"vco_v"}:
        assert any(name.startswith(array + "_") for name in read), array
    assert read["cp_q_points"] == 3 and read["cp_q_code"] == 5
    assert [read[f"cp_q_ps_{k}"] for k in range(3)] == [-300.0, 0.0, 300.0]
    assert [read[f"cp_q_fc_{k}"] for k in range(3)] == [-24.0, 0.3, 25.0]
    points = int(read["vco_points"])
    assert all(f"vco_v_{k}" in read for k in range(points))
    assert all(f"vco_ghz_{band}_{k}" in read for band in range(32) for k in range(points))
    assert read["icp_trim_3"] == 1 and read["icp_trim_7"] == pytest.approx(34 / 26)
    assert read["lf_r1_kohm"] == pytest.approx(11.7) and read["lf_c3_pf"] == pytest.approx(0.9)
    assert read["sampler_offset_ps"] == pytest.approx(-2.9) and read["div_latency_ns"] == pytest.approx(0.6)


def test_parameters_refuse_a_bad_value(tmp_path):
    with pytest.raises(common.BenchError):
        parameters.write_parameters(tmp_path / "params.txt", {"icp_ua": float("nan")})
    with pytest.raises(common.BenchError):
        parameters.write_parameters(tmp_path / "params.txt", {"icp ua": 1.0})


# MODEL RUN

def test_read_model_log(tmp_path):
    (tmp_path / "run.log").write_text("EVENT x\nFIGURE lock_us 28.6\nFIGURE relock_us_0 3.6\nMON MON_I0 -12\n"
                                      "MON MON_Q0 2806812\nDONE\n")
    figures, registers = model_run.read_model_log(tmp_path / "run.log")
    assert figures == {"lock_us": 28.6, "relock_us_0": 3.6}
    assert registers == {"MON_I0": -12, "MON_Q0": 2806812}


@pytest.mark.parametrize("text", ["FIGURE lock_us 28.6\n", "FIGURE lock_us 28.6\nTB ERROR: no lock\nDONE\n",
                                  "MODEL ERROR: parameter vdd missing\nDONE\n",
                                  "MON MON_I0 1\nMON MON_I0 2\nDONE\n"])
def test_read_model_log_refuses_a_broken_run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises((common.BenchError, WaveformError)):
        model_run.read_model_log(tmp_path / "run.log")


# BAND POSITION

def step_table(offset=0.0):
    """32 bands 20 MHz apart at the tap, each rising 150 MHz/V, band 16 OFFSET steps below the target."""
    volts = np.array([0.3, 0.6, 0.9])
    mid = common.F_TARGET + 20e6 * (np.arange(32) - 16 - offset)
    return volts, mid[:, None] + 150e6 * (volts - 0.6)[None, :]


@pytest.mark.parametrize("position", [-0.5, -0.25, 0.0, 0.25, 0.5])
def test_position_scale_puts_the_target_a_fraction_of_a_step_above_the_band(position):
    volts, table = step_table(offset=0.3)
    scale = parameters.position_scale(volts, table, 16, 0.6, position)
    shifted = table[:, 1] * scale
    above = shifted[17] - shifted[16] if position >= 0 else shifted[16] - shifted[15]
    assert (common.F_TARGET - shifted[16]) / above == pytest.approx(position, abs=1e-9)


def test_position_scale_steps_towards_the_target_on_an_uneven_table():
    volts, table = step_table()
    table[17] += 10e6
    assert common.F_TARGET / parameters.position_scale(volts, table, 16, 0.6, 0.5) == pytest.approx(common.F_TARGET + 15e6)
    assert common.F_TARGET / parameters.position_scale(volts, table, 16, 0.6, -0.5) == pytest.approx(common.F_TARGET - 10e6)
    assert common.F_TARGET / parameters.position_scale(volts, table, 31, 0.6, 0.5) == pytest.approx(
        table[31, 1] + 10e6)


@pytest.mark.parametrize("band, tap, position", [(32, 0.6, 0.0), (16, 1.0, 0.0), (16, 0.6, 1.5)])
def test_position_scale_refuses_a_band_tap_or_position_out_of_reach(band, tap, position):
    volts, table = step_table()
    with pytest.raises(common.BenchError):
        parameters.position_scale(volts, table, band, tap, position)


def test_position_scale_refuses_a_garbled_table():
    volts, table = step_table()
    table[5, 1] = math.nan
    with pytest.raises(common.BenchError):
        parameters.position_scale(volts, table, 16, 0.6, 0.0)
    volts, table = step_table()
    with pytest.raises(common.BenchError):
        parameters.position_scale(volts, table[::-1], 16, 0.6, 0.0)


def test_scaled_parameters_move_the_tuning_curves_alone():
    values = {"vco_points": 2, "vco_v_0": 0.3, "vco_ghz_16_0": 3.1, "vco_ghz_16_1": 3.2, "icp_ua": 80.0}
    scaled = parameters.scaled_parameters(values, 1.01)
    assert scaled["vco_ghz_16_0"] == pytest.approx(3.131) and scaled["vco_ghz_16_1"] == pytest.approx(3.232)
    assert {name: scaled[name] for name in ("vco_points", "vco_v_0", "icp_ua")} == \
        {"vco_points": 2, "vco_v_0": 0.3, "icp_ua": 80.0}


def test_position_figures_refuse_a_run_without_lock():
    found = {"lock_us": 33.5, "band": 16, "vctrl_lock_v": 0.65, "relock_us_0": 3.6, "relock_us_1": 3.7}
    assert model_run.position_figures(found, phases=2) == {"lock_us": 33.5, "relock_us": 3.7, "band": 16, "vctrl_v": 0.65}
    with pytest.raises(common.BenchError):
        model_run.position_figures({name: value for name, value in found.items() if name != "lock_us"}, phases=2)
    with pytest.raises(common.BenchError):
        model_run.position_figures(found, phases=3)


@pytest.mark.parametrize("order", [(-0.5, 0.0, 0.5), (0.5, 0.0, -0.5)])
def test_sweep_worst_in_either_order(order):
    times = {-0.5: 33.6, 0.0: 29.3, 0.5: 31.0}
    sweep = {position: {"lock_us": times[position], "relock_us": 4.0 - times[position] / 100} for position in order}
    assert model_run.sweep_worst(sweep, "lock_us") == (-0.5, 33.6)
    assert model_run.sweep_worst(sweep, "relock_us") == (0.0, pytest.approx(3.707))
    with pytest.raises(common.BenchError):
        model_run.sweep_worst({}, "lock_us")


@pytest.mark.parametrize("times", [[3.6, 4.1, 3.7], [4.1, 3.6, 3.7]])
def test_relock_worst_in_either_order(times):
    figures = {f"relock_us_{k}": value for k, value in enumerate(times)}
    figures.update({f"relock_shift_ns_{k}": float(k) for k in range(len(times))})
    assert model_run.relock_worst(figures, phases=3) == (4.1, float(times.index(4.1)))
    del figures["relock_us_2"]
    with pytest.raises(common.BenchError):
        model_run.relock_worst(figures, phases=3)


def test_monitor_error_of_a_capture_from_the_loop():
    from model import fit, monitor
    params = loop.LoopParameters(icp=75e-6, kvco=150e6, ratio=25, **dict(zip(loop_filter.PLAN_FILTER, PLAN_PARTS)))
    numerator, denominator = np.polydiv(loop.closed_loop_polynomials(params)[1], [1.0])[0], \
        loop.closed_loop_polynomials(params)[2]
    capture = monitor.capture(monitor.ErrorTransfer(tuple(numerator), tuple(denominator)))
    registers = {name: value for name, value in zip(fit.REGISTERS, [v for pair in zip(capture.i, capture.q) for v in pair])}
    error, result, expected = model_run.monitor_error(registers, params)
    assert error < 1.0
    far, _, _ = model_run.monitor_error(registers, params.replace(kvco=75e6))
    assert far > error + 0.5
    del registers["MON_Q2"]
    with pytest.raises(fit.MonitorFitError):
        model_run.monitor_error(registers, params)
