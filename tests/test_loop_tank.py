import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from hydex import edges, spice, tank  # noqa: E402
from hydex.edges import WaveformError  # noqa: E402

LOCK_HZ = loop.F_VCO
KVCO = 150e6


def oscillator(offset_hz=0.0):
    """Fitted curve through LOCK_HZ + OFFSET_HZ at 0.65 V, KVCO steep."""
    levels = (0.3, 0.5, 0.65, 0.8, 0.9)
    frequencies = tuple(LOCK_HZ + offset_hz + KVCO * (level - 0.65) for level in levels)
    return loop.fit_oscillator(levels, frequencies, 0.0)


def held_wave(frequency_of, vctrl=0.65, stop=loop.T_PRE, step=2e-12):
    """Whole-deck columns of a tank whose frequency follows FREQUENCY_OF(time), the control held."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = 2 * np.pi * np.cumsum(frequency_of(time)) * step
    return {"time": time, "tp": 0.45 + 0.3 * np.sin(phase), "tn": 0.45 - 0.3 * np.sin(phase),
            "vctrl": np.full_like(time, vctrl)}


# WHOLE DECK AGAINST THE FIT

def test_a_deck_on_the_fit_has_no_offset_and_starts_where_it_is():
    figures = loop.pre_figures(held_wave(lambda time: np.full_like(time, LOCK_HZ)), oscillator())
    assert figures["offset"] == pytest.approx(0.0, abs=20e3)
    assert figures["vctrl_start"] == pytest.approx(0.65, abs=0.2e-3)


@pytest.mark.parametrize("slow_hz", [0.4e6, -0.7e6])
def test_a_slower_deck_gives_a_negative_offset_and_a_higher_start(slow_hz):
    figures = loop.pre_figures(held_wave(lambda time: np.full_like(time, LOCK_HZ - slow_hz)), oscillator())
    assert figures["offset"] == pytest.approx(-slow_hz, abs=20e3)
    assert figures["vctrl_start"] == pytest.approx(0.65 + slow_hz / KVCO, abs=0.2e-3)


def test_the_offset_is_taken_at_the_deck_own_control_voltage():
    figures = loop.pre_figures(held_wave(lambda time: np.full_like(time, LOCK_HZ + 1.5e6), vctrl=0.66),
                               oscillator())
    assert figures["vctrl"] == pytest.approx(0.66)
    assert figures["offset"] == pytest.approx(0.0, abs=20e3)


def test_a_control_voltage_that_creeps_back_under_a_deck_on_the_fit_is_settled():
    creep = lambda time: 0.65 + 0.004 * np.exp(-time / 8e-9)  # noqa: E731
    wave = held_wave(lambda time: LOCK_HZ + KVCO * (creep(time) - 0.65))
    wave["vctrl"] = creep(wave["time"])
    figures = loop.pre_figures(wave, oscillator())
    assert figures["offset"] == pytest.approx(0.0, abs=30e3)
    assert figures["vctrl_start"] == pytest.approx(0.65, abs=0.3e-3)


def test_a_window_is_read_at_its_own_mean_control_voltage_not_its_start():
    # vctrl falls 3.7 mV over 200 ns from 0.654 V, the deck 0.3 MHz above the fit all along
    fall = lambda time: 0.654 - 3.7e-3 * time / 200e-9  # noqa: E731
    wave = held_wave(lambda time: LOCK_HZ + 0.3e6 + KVCO * (fall(time) - 0.65), stop=200e-9, step=4e-12)
    wave["vctrl"] = fall(wave["time"])
    wave["c1top"] = np.full_like(wave["time"], 0.65)
    readings = loop.window_readings(wave, oscillator(), np.array([0.0, 50e-9, 200e-9]))
    for reading, (begin, end) in zip(readings, [(0.0, 50e-9), (50e-9, 200e-9)]):
        middle = fall(0.5 * (begin + end))
        assert reading["vctrl"] == pytest.approx(middle, abs=5e-6)
        assert reading["c1top"] == pytest.approx(0.65)
        assert reading["fit"] == pytest.approx(LOCK_HZ + KVCO * (middle - 0.65), abs=2e3)
        assert reading["offset"] == pytest.approx(0.3e6, abs=20e3)
    # Against the held start the later window would read 0.28 MHz further from the fit
    assert readings[1]["frequency"] - readings[0]["frequency"] == \
        pytest.approx(KVCO * (fall(125e-9) - fall(25e-9)), rel=0.02)


def test_a_window_without_its_control_voltage_fails():
    wave = held_wave(lambda time: np.full_like(time, LOCK_HZ))
    del wave["vctrl"]
    with pytest.raises(KeyError):
        loop.window_readings(wave, oscillator(), np.array([4e-9, 16e-9]))


def locked_wave(offset_hz, cycles=70, vctrl=0.651, c1top=0.6505, step=8e-12):
    """A whole run's last CYCLES reference periods: ref_d edges, a tank OFFSET_HZ from the fit at
    the mean VCTRL, vctrl rippled about its mean."""
    stop = (cycles + 0.5) * loop.T_REF
    frequency = LOCK_HZ + KVCO * (vctrl - 0.65) + offset_hz
    wave = held_wave(lambda time: np.full_like(time, frequency), stop=stop, step=step)
    time = wave["time"]
    wave["vctrl"] = vctrl + 0.008 * np.sin(2 * np.pi * 2 * frequency * time)
    wave["c1top"] = np.full_like(time, c1top)
    wave["ref_d"] = np.where((time % loop.T_REF) < loop.T_REF / 2, 1.2, 0.0)
    return wave


@pytest.mark.parametrize("offset_hz", [0.0, 0.35e6, -0.6e6])
def test_end_figures_read_the_last_64_cycles(offset_hz):
    wave = locked_wave(offset_hz)
    ref_edges = edges.crossings(wave["time"], wave["ref_d"], 0.6)
    end = loop.end_figures(wave, oscillator(), ref_edges)
    assert end["begin"] == pytest.approx(ref_edges[-65]) and end["end"] == pytest.approx(ref_edges[-1])
    assert end["vctrl"] == pytest.approx(0.651, abs=2e-6)
    assert end["c1top"] == pytest.approx(0.6505)
    assert end["fit"] == pytest.approx(LOCK_HZ + KVCO * 0.001, abs=1e3)
    assert end["offset"] == pytest.approx(offset_hz, abs=5e3)


def test_end_figures_need_65_reference_edges():
    wave = locked_wave(0.0, cycles=40)
    ref_edges = edges.crossings(wave["time"], wave["ref_d"], 0.6)
    with pytest.raises(spice.SimulationError):
        loop.end_figures(wave, oscillator(), ref_edges)


def test_a_deck_still_settling_is_refused():
    with pytest.raises(spice.SimulationError):
        loop.pre_figures(held_wave(lambda time: LOCK_HZ + 20e6 * np.exp(-time / 8e-9)), oscillator())


def test_a_dead_tank_is_refused():
    wave = held_wave(lambda time: np.full_like(time, LOCK_HZ))
    wave["tp"] = wave["tn"] = np.full_like(wave["time"], 0.45)
    with pytest.raises(WaveformError):
        loop.pre_figures(wave, oscillator())


# LOADED TANK DECK

@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_tank_deck_starts_every_point_at_the_levels_and_alters_band_and_control(signoff_files):
    start = tank.Start(0.452, 0.933, charge=1.1e-12, held=(("xvco.g0p", 0.6499),))
    deck = loop.tank_deck("t", [(16, 0.6), (17, 0.7)], 1.2, start, 16e-9, "point_")
    assert ".ic v(tp)=0.45200 v(tn)=0.45200" in deck
    assert ".ic v(xvco.tail)=0.93300" in deck and ".ic v(xvco.g0p)=0.64990" in deck
    assert "ikick tn tp pulse(" in deck
    assert deck.count("tran ") == 2 and "wrdata point_1.data" in deck
    assert "alter vband0 dc=1.2" in deck and "alter vvctrl dc=0.70000" in deck
    assert "hydex_div23_cml" in deck and "hydex_div " not in deck


def test_whole_deck_start_moves_the_held_nodes_into_the_top(signoff_files):
    start = tank.Start(0.452, 0.933, charge=1.1e-12, held=(("xvco.g0p", 0.6499), ("xvco.vb0", 0.652)))
    deck = loop.transistor_loop(16, 0.656, start, 1e-9, 1.0, 16e-9, "pre.data")
    assert ".ic v(xpll.tp)=0.45200 v(xpll.tn)=0.45200" in deck
    assert ".ic v(xpll.xvco.tail)=0.93300" in deck and ".ic v(xpll.xvco.g0p)=0.64990" in deck
    assert "ikick xpll.tn xpll.tp pulse(" in deck


# CONTROL VOLTAGE OF A POINT

def test_point_reads_its_mean_control_voltage(tmp_path):
    step = 5e-12
    time = np.arange(0.0, 16e-9 + step / 2, step)
    phase = 2 * np.pi * 3.1e9 * time
    vctrl = 0.655 + 0.002 * np.sin(4 * np.pi * 3.1e9 * time)
    columns = [0.45 + 0.3 * np.sin(phase), 0.45 - 0.3 * np.sin(phase), np.full_like(time, 0.93), vctrl]
    path = tmp_path / "point.dat"
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]))
    result = tank.measure(path, loop.POINT, loop.TANK_WAVES)
    assert result["vctrl"] == pytest.approx(0.655, abs=1e-4)
    assert result["frequency"] == pytest.approx(3.1e9, rel=1e-5)
    assert "vctrl" not in tank.measure(path, loop.POINT, ["tp", "tn", "tail", "other"])


# SETTLING RUN ATTEMPTS

def failing(messages):
    """Stand-in for the deck runner that fails with each of MESSAGES in turn, then runs for 10 s."""
    calls = []

    def run(folder, name, deck):
        calls.append(name)
        if len(calls) <= len(messages):
            raise spice.SimulationError(messages[len(calls) - 1], cpu_s=7.0)
        return 10.0
    return run, calls


def test_a_collapsed_step_is_run_again_on_the_next_grid_and_both_are_counted(capsys):
    run, calls = failing(["ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 1e-06' on settle1.sp"])
    assert loop.run_through("folder", "settle", ["deck a", "deck b"], run) == (17.0, 2)
    assert calls == ["settle1", "settle2"]
    # signoff voids a bench whose output quotes an ngspice error
    assert not spice.FATAL.search(capsys.readouterr().err)


def test_a_run_that_goes_through_is_not_repeated():
    run, calls = failing([])
    assert loop.run_through("folder", "settle", ["deck a", "deck b"], run) == (10.0, 1)
    assert calls == ["settle1"]


@pytest.mark.parametrize("messages", [["ngspice exited 1 on settle1.sp"],
                                      ["ngspice reported 'Timestep too small'"] * 2])
def test_any_other_failure_or_the_last_attempt_is_raised(messages):
    run, _ = failing(messages)
    with pytest.raises(spice.SimulationError):
        loop.run_through("folder", "settle", ["deck a", "deck b"], run)


# SHORT RUNS

GAINS = {"c1": 93e-12, "c2": 1.2e-12, "c3": 0.9e-12, "vctrl_load": 0.8e-12}


def filter_wave(c1top, vcp, vctrl):
    """Each filter node at its first value up to 5 ns and at its second after."""
    time = np.arange(0.0, 10e-9, 10e-12)
    after = time >= 5e-9
    return {"time": time, **{name: np.where(after, second, first)
                             for name, (first, second) in (("c1top", c1top), ("vcp", vcp), ("vctrl", vctrl))}}


def change(wave):
    return loop.filter_charge(wave, 10e-9, GAINS) - loop.filter_charge(wave, 4.9e-9, GAINS)


def test_filter_charge_weighs_each_node_by_its_capacitance():
    total = sum(GAINS.values())
    assert change(filter_wave([0.5, 0.501], [0.5, 0.5], [0.5, 0.5])) == pytest.approx(1e-3 * 93e-12 / total)
    # A pulse still on C2 at the end counts at C2's share, not as a change of vctrl
    assert change(filter_wave([0.5, 0.5], [0.5, 0.56], [0.5, 0.53])) == \
        pytest.approx((1.2e-12 * 0.06 + 1.7e-12 * 0.03) / total)


def test_filter_charge_follows_the_charge_in_both_directions():
    up = change(filter_wave([0.5, 0.5008], [0.5, 0.52], [0.5, 0.51]))
    down = change(filter_wave([0.5008, 0.5], [0.52, 0.5], [0.51, 0.5]))
    assert up > 0 and down == pytest.approx(-up)


def test_filter_charge_needs_samples_in_its_window():
    with pytest.raises(loop.edges.WaveformError):
        loop.filter_charge(filter_wave([0.5, 0.5], [0.5, 0.5], [0.5, 0.5]), 40e-9, GAINS)


def test_short_runs_align_on_their_own_judged_periods():
    lag = np.cumsum(np.array(loop.mash.divider_ratios(loop.RATIO_INT, loop.RATIO_FRAC, 32)) - loop.RATIO)
    assert loop.sequence_offset(10) == pytest.approx(lag[:10].mean() / loop.F_VCO)
    assert loop.sequence_offset() == pytest.approx(lag.mean() / loop.F_VCO)
    assert abs(loop.sequence_offset(10) - loop.sequence_offset()) > 1e-12


def pre_wave(first_fb, first_ref, excess=0.0, stop=30e-9, step=1e-12):
    """fb and ref_d of a pre-run: ref_d rising once a reference period, fb on the divider's ratios with
    its first period EXCESS longer."""
    time = np.arange(0.0, stop, step)
    ratios = loop.mash.divider_ratios(loop.RATIO_INT, loop.RATIO_FRAC, 4)
    fb_edges = first_fb + np.concatenate([[0.0], excess + np.cumsum(ratios) / loop.F_VCO])
    ref_edges = first_ref + loop.T_REF * np.arange(4)
    wave = {"time": time}
    for name, rises in (("fb", fb_edges), ("ref_d", ref_edges)):
        level = np.zeros_like(time)
        for rise in rises:
            level[(time >= rise) & (time < rise + 3e-9)] = 1.2
        wave[name] = level
    return wave


@pytest.mark.parametrize("excess", [0.0, 48e-12, -6e-12])
def test_short_reference_puts_each_segment_its_own_phase_error_on_its_own_periods(excess):
    path_delay = 0.37e-9
    rises, first_fb = loop.short_reference(pre_wave(3.8e-9, 1e-9 + path_delay, excess), 1.2)
    assert first_fb == pytest.approx(3.8e-9, abs=2e-12)
    lag = np.cumsum(np.array(loop.mash.divider_ratios(loop.RATIO_INT, loop.RATIO_FRAC, loop.SHORT_CYCLES))
                    - loop.RATIO) / loop.F_VCO
    # After its first period the divider runs on its own ratios
    fb = first_fb + excess + np.arange(1, loop.SHORT_CYCLES + 1) * loop.T_REF + lag
    ref_d = np.array(rises) + path_delay
    judged = ref_d[np.searchsorted(ref_d, fb - loop.T_REF / 2)]
    begin = 0
    for _, sign, end in loop.SHORT_SEGMENTS:
        assert (fb - judged)[begin:end].mean() == pytest.approx(sign * loop.SHORT_PHASE_ERROR, abs=2e-12)
        begin = end
    assert rises[0] > 0.5e-9 and np.all(np.diff(rises) > 0.9 * loop.T_REF)


def test_short_reference_without_edges_fails():
    wave = pre_wave(3.8e-9, 1.4e-9)
    wave["fb"] = np.zeros_like(wave["time"])
    with pytest.raises(spice.SimulationError):
        loop.short_reference(wave, 1.2)
