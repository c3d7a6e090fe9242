#!/usr/bin/env python3
import concurrent.futures
import json
import math
import os
import pathlib
import resource
import sys
import tomllib

from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from hydex import spice  # noqa: E402
from hydex.bandsearch import BandSearchError  # noqa: E402
from hydex.edges import WaveformError, read_wrdata  # noqa: E402
from model import fit as monitor_fit  # noqa: E402
from model import loop  # noqa: E402
from benches.model import (bands, bias, common, dline, divider, loop_filter, model_run, oscillator,  # noqa: E402
                           parameters, pfd, pump, sampler, spread)
from benches.model.common import (F_REF, F_TARGET, ICP_NOMINAL_CODE, NOMINAL_RATIO, RATIO, BenchError,  # noqa: E402
                                  DECK_CPU, simulate, subcircuit_ports)


def loop_limits():
    """Bandwidth window of the specification, in Hz, so that the worse end can be told."""
    rows = tomllib.loads((spice.ROOT / "signoff/hydex.limits.toml").read_text())["spec"]
    named = {row["name"]: row for row in rows}
    return named["bandwidth_low"]["min"] * 1e6, named["bandwidth_high"]["max"] * 1e6


# LOOP OVER THE REACH

def reach_points(shape, vlock):
    """Control voltage and Kvco of the lock point, its reach's ends and every grid step between.

    A grid step's slope is taken at its middle, within the reach.
    """
    places = shape["places"]
    low, high = places["reach_low"], places["reach_high"]
    points = {name: (places[name], slope) for name, slope in shape["slopes"].items()}
    for start, stop, slope in shape["segments"]:
        points[f"step_{start:.3f}_{stop:.3f}"] = (min(max((start + stop) / 2, low), high), slope)
    if points["lock"][0] != vlock:
        raise BenchError("the lock point moved between the tuning and the pump")
    return points


def bandwidth_margin_pct(bandwidths, low, high):
    """Least margin in percent of any bandwidth to the window LOW to HIGH, as bandwidth / LOW - 1 or
    HIGH / bandwidth - 1, negative outside it."""
    values = [float(value) for value in bandwidths]
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"bandwidths {values} are not all positive numbers")
    return 100 * min(min(value / low - 1, high / value - 1) for value in values)


def product_for(bandwidth_hz, kvco, parts, ratio=RATIO):
    """Icp R1 Kvco that gives BANDWIDTH_HZ with this filter and Kvco."""
    def error(icp):
        return loop.bandwidth_hz(loop.LoopParameters(icp=icp, kvco=kvco, ratio=ratio, **parts)) - bandwidth_hz
    icp = optimize.brentq(error, 5e-6, 1e-3, xtol=1e-10)
    return icp * parts["r1"] * kvco


# MODEL RUN FIGURES

def spread_figures(results, phases):
    """Lock time, worst relock time and widest PFD pulse of each spread-on run in RESULTS."""
    found = {}
    for name, figures in results.items():
        missing = [each for each in ("lock_us", "wide_pulse_ns", "wide_pulses") if each not in figures]
        if missing:
            raise BenchError(f"the {name} run with the spread on gave no {', '.join(missing)}")
        if figures["wide_pulses"] < 1000:
            raise BenchError(f"the {name} run saw {figures['wide_pulses']:.0f} PFD pulses in lock with the spread on")
        relock, _ = model_run.relock_worst(figures, phases[name])
        found[name] = {"lock_us": figures["lock_us"], "relock_us": relock, "wide_pulse_ns": figures["wide_pulse_ns"]}
    return found


# MAIN

CELLS = ("hydex_bias", "hydex_dline", "hydex_pfd", "hydex_cp", "hydex_preset", "hydex_lf", "hydex_sampler")


def measure_blocks(vdd, ports, folder):
    """Delay line, sampler, PFD, bias start and divider, which need nothing from the oscillator."""
    found, cpu = {}, 0.0
    for name, block in (("dline", dline), ("sampler", sampler), ("pfd", pfd), ("bias_start", bias),
                        ("divider", divider)):
        found[name], spent = block.measure(vdd, ports, folder)
        cpu += spent
    return found, cpu


def main():
    common.SPICE_SLOTS = common.spice_slots(os.environ.get("HYDEX_SPICE_JOBS", "2"))
    corner, vdd = spice.corner()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = spice.work_dir()
    _, netlist = spice.signoff_paths()
    ports = {cell: subcircuit_ports(netlist, cell) for cell in CELLS}

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        independent = pool.submit(measure_blocks, vdd, ports, folder)
        tapping = pool.submit(loop_filter.measure_taps, vdd, ports, folder)

        # OSCILLATOR, BAND CHOICE AND GAIN STEP
        vco = oscillator.Oscillator(vdd, folder)
        band = bands.searched_band(vco.at_mid)
        if band != vco.pilot_band:
            vco.repilot(band)
        taps, taps_cpu = tapping.result()
        shape = bands.tuning(vco, band, vdd, (taps[2], taps[1]))
        difference = bands.gain_counts(*shape["taps"])
        code, in_reach = bands.code_for_difference(difference)
        vlock = shape["places"]["lock"]
        vco.band_points(bands.extra_points(band, vdd))

        # The pool's two workers bound the ngspice runs from here on, so this thread only waits.
        pumping = pool.submit(pump.measure, vdd, dict(shape["places"]), code, ports, folder)
        filtering = pool.submit(loop_filter.measure, vdd, vlock, band, code, ports, folder)
        starting = pool.submit(simulate, oscillator.vco_start_deck(vdd, band), folder / "vco_start",
                               name="vco_start")
        start_cpu = starting.result()
        start = read_wrdata(folder / "vco_start/start.dat", ["tp", "tn"])
        vco_start, growth = oscillator.start_time(start["time"], start["tp"] - start["tn"], vco.at_mid(band),
                                                  temperature)

        blocks, blocks_cpu = independent.result()
        icp, static, pump_cpu = pumping.result()
        filtered, filter_cpu = filtering.result()
    parts = filtered["parts"]
    frequency, transimpedance = filtered["frequency"], filtered["transimpedance"]

    # LOOP AT THE LOCK POINT AND OVER ITS REACH
    # Icp and Kvco are each taken at the point's own control voltage.
    def loop_at(kvco, current=icp[code], ratio=RATIO):
        return loop.LoopParameters(icp=current, kvco=kvco, ratio=ratio, **parts)

    def over_reach(scale=1.0):
        found = {}
        for name, (vctrl, slope) in reach_points(shape, vlock).items():
            current = scale * pump.current_at(static["icp_volts"], static["icp_window"], vctrl)
            found[name] = {"vctrl": vctrl, "kvco": slope, "icp": current,
                           "bandwidth": loop.bandwidth_hz(loop_at(slope, current)),
                           "peaking": loop.peaking_db(loop_at(slope, current))}
        return found

    places = over_reach()
    kvco = {name: place["kvco"] for name, place in places.items()}
    at_lock = loop.summary(loop_at(kvco["lock"]))
    bandwidth_error, peaking_error = loop_filter.filter_agreement(loop_at(kvco["lock"]), frequency,
                                                                  transimpedance)
    window = loop_limits()
    bandwidth = loop.worse_in_window([place["bandwidth"] for place in places.values()], *window)
    margin = bandwidth_margin_pct([place["bandwidth"] for place in places.values()], *window)
    peaking = max(place["peaking"] for place in places.values())
    spread_peak = spread.spread_peak_pct(spread.spread_ratios(folder / "spread"), loop_at(kvco["lock"]))

    # GAIN STEP'S AIM
    span = taps[1] - taps[2]
    aim = bands.aimed_product(icp[ICP_NOMINAL_CODE], parts["r1"], span, shape["mean_slope"], kvco["lock"],
                              product_for(bands.AIM_HZ, kvco["lock"], parts))

    # STATIC PHASE AND THE SAMPLER TRIM
    phases = {name: found["phase"] for name, found in static["static"].items() if name != pump.STATIC_CHECK}
    static_figures = {f"static_phase_{name}_ps": phase * 1e12 for name, phase in phases.items()}
    static_figures["static_pin_offset_ps"] = static["static"]["lock"]["offset"] * 1e12
    static_figures["static_zero_charge_fc"] = static["static"]["lock"]["charge"] * 1e15
    static_figures["static_tail_fc"] = static["static_tail"] * 1e15
    if pump.STATIC_CHECK in static["static"]:
        static_figures["static_step_change_ps"] = 1e12 * (static["static"][pump.STATIC_CHECK]["phase"]
                                                          - static["static"]["lock"]["phase"])
    if not static["static_failures"]:
        spare = sampler.trim_spare(blocks["sampler"], list(phases.values()))
        static_figures.update({"static_phase_worst_ps": max(phases.values(), key=abs) * 1e12,
                               "trim_spare_early_ps": spare["early"] * 1e12, "trim_spare_late_ps": spare["late"] * 1e12,
                               "trim_spare_ps": min(spare.values()) * 1e12})

    # PARAMETER FILE
    volts, table, table_error = bands.tank_table(vco.table, band, vdd)
    blocks.update({"icp": icp[ICP_NOMINAL_CODE], "pump": static, "taps": taps, "ladder": filtered["ladder"],
                   "switch": filtered["switch"], "headroom": static["headroom"],
                   "vco_start": vco_start})
    values = parameters.model_parameters(vdd, blocks, parts, volts, table)
    params_path = folder / "model_params.txt"
    notes = [f"{corner}, every value from this corner's transistor decks in the model bench",
             f"band {band} measured at every control voltage, the other bands from the tank fit",
             f"pump charge curve at trim code {code} and {vlock:.3f} V, scaled by the trim ratio, its zero point "
             f"from the static run"]
    parameters.write_parameters(params_path, values, notes)

    # BAND POSITION TABLES
    position_paths = {}
    for k, position in enumerate(parameters.BAND_POSITIONS):
        scale = parameters.position_scale(volts, table, band, values["cp_tap_v_0"], position)
        position_paths[position] = folder / f"model_params_position{k}.txt"
        parameters.write_parameters(position_paths[position], parameters.scaled_parameters(values, scale),
                                    notes + [f"every band scaled by {scale:.6f}, so that {F_TARGET / 1e9:.7f} GHz "
                                             f"sits {position:+.2f} of a step above band {band} at the preset tap"])

    figures = {
        "band": band,
        "icp_code": code,
        "gain_step_in_reach": int(in_reach),
        "icp_ua": icp[code] * 1e6,
        "icp_nominal_ua": icp[ICP_NOMINAL_CODE] * 1e6,
        "kvco_mhz_per_v": shape["slopes"]["lock"] / 1e6,
        "kvco_reach_low_mhz_per_v": shape["slopes"]["reach_low"] / 1e6,
        "kvco_reach_high_mhz_per_v": shape["slopes"]["reach_high"] / 1e6,
        "kvco_mean_mhz_per_v": shape["mean_slope"] / 1e6,
        "gain_count_difference": difference,
        "gain_product": bands.GAIN_PRODUCT,
        "gain_product_aim": aim,
        "cp_tap_span_v": span,
        "cp_tap_span_ratio": span / (icp[ICP_NOMINAL_CODE] * parts["r1"]),
        "kvco_min_mhz_per_v": min(kvco.values()) / 1e6,
        "kvco_max_mhz_per_v": max(kvco.values()) / 1e6,
        "vctrl_lock_v": vlock,
        "vctrl_reach_low_v": shape["places"]["reach_low"],
        "vctrl_reach_high_v": shape["places"]["reach_high"],
        "r1_kohm": parts["r1"] / 1e3,
        "c1_pf": parts["c1"] * 1e12,
        "c2_pf": parts["c2"] * 1e12,
        "r3_kohm": parts["r3"] / 1e3,
        "c3_pf": parts["c3"] * 1e12,
        "filter_fit_log_error": filtered["fit_error"],
        "filter_bandwidth_error_pct": bandwidth_error * 100,
        "filter_peaking_error_db": peaking_error,
        "ratio": RATIO,
        "bandwidth_mhz": bandwidth / 1e6,
        "bandwidth_reach_low_mhz": places["reach_low"]["bandwidth"] / 1e6,
        "bandwidth_reach_high_mhz": places["reach_high"]["bandwidth"] / 1e6,
        "bandwidth_lock_mhz": places["lock"]["bandwidth"] / 1e6,
        "bandwidth_margin_bench_code_pct": margin,
        "icp_reach_low_ua": places["reach_low"]["icp"] * 1e6,
        "icp_reach_high_ua": places["reach_high"]["icp"] * 1e6,
        "peaking_db": peaking,
        "peaking_reach_low_db": places["reach_low"]["peaking"],
        "peaking_reach_high_db": places["reach_high"]["peaking"],
        "peaking_lock_db": places["lock"]["peaking"],
        "spread_peak_pct": spread_peak,
        "fn_mhz": at_lock["fn_hz"] / 1e6,
        "zeta": at_lock["zeta"],
        "dline_delay0_ps": values["dline_delay0_ps"],
        "dline_lsb_ps": values["dline_lsb_ps"],
        "dline_inl_lsb": values["dline_inl_lsb"],
        "dline_dnl_lsb": blocks["dline"]["dnl_lsb"],
        "sampler_offset_ps": values["sampler_offset_ps"],
        "sampler_trim_ps": values["sampler_trim_ps"],
        "sampler_trim_range_ps": blocks["sampler"]["trim_range"] * 1e12,
        "sampler_reach_early_ps": blocks["sampler"]["reach_early"] * 1e12,
        "sampler_reach_late_ps": blocks["sampler"]["reach_late"] * 1e12,
        "sampler_clk_q_ps": values["sampler_clk_q_ps"],
        "sampler_tau_ps": blocks["sampler"]["tau"] * 1e12,
        "sampler_aperture_ps": values["sampler_aperture_ps"],
        "sampler_sigma_ps": values["sampler_sigma_ps"],
        "pfd_reset_ps": values["pfd_reset_ps"],
        "pfd_wide_ns": values["pfd_wide_ns"],
        "pfd_wide_sample_ns": values["pfd_wide_sample_ns"],
        "cp_mismatch_pct": values["cp_mismatch_pct"],
        "cp_leak_na": values["cp_leak_na"],
        "cp_headroom_v": values["cp_headroom_v"],
        "icp_window_low_pct": 100 * static["icp_low"] / icp[code],
        "icp_window_high_pct": 100 * static["icp_high"] / icp[code],
        "cp_tap_mid_v": values["cp_tap_v_0"],
        "cp_tap_high_v": values["cp_tap_v_1"],
        "cp_tap_low_v": values["cp_tap_v_2"],
        "cp_preset_kohm": values["cp_preset_kohm"],
        "lf_rsw_kohm": values["lf_rsw_kohm"],
        "preset_fit_log_error": filtered["preset_fit_error"],
        "bias_start_ns": values["bias_start_ns"],
        "vco_start_ns": values["vco_start_ns"],
        "vco_growth_ns": growth * 1e9,
        "vco_table_fit_error_mhz": table_error / 1e6,
        "div_latency_ns": values["div_latency_ns"],
        "div_high_ns": values["div_high_ns"],
        "div_first_edge_ns": blocks["divider"]["first_edge"] * 1e9,
    }
    figures.update(static_figures)

    figures.update(vco.figures())

    # MODEL WITH THE RTL
    # Every figure produced is printed, and a run that fails still ends the bench non-zero.
    failures = []
    work = folder / "model_run"
    work.mkdir(parents=True, exist_ok=True)
    vvp = model_run.compile_model(work)
    # Lock and relock run with the spread off and, from enable, on: the table's relock and every band
    # position. The sequencer starts the spread only once lock is set, so the spread-on runs give
    # the lock time as well, and they record the widest PFD pulse in lock.
    runs_phases = {"relock": model_run.RELOCK_PHASES, "relock_spread": model_run.RELOCK_PHASES}
    runs_phases.update({f"position{k}{tag}": model_run.POSITION_PHASES
                        for k in range(len(parameters.BAND_POSITIONS)) for tag in ("", "_spread")})
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs_failed = []
        runs = {"monitor": pool.submit(model_run.run_model, vvp, work, params_path.resolve(), "monitor")}
        for name, phases_run in runs_phases.items():
            position = name.removesuffix("_spread").removeprefix("position")
            path = params_path if name.startswith("relock") else position_paths[parameters.BAND_POSITIONS[int(position)]]
            extra = [f"+phases={phases_run}"] + (["+spread=1"] if name.endswith("_spread") else [])
            runs[name] = pool.submit(model_run.run_model, vvp, work, path.resolve(), "relock", extra, name)
        results = {}
        for name, future in runs.items():
            try:
                results[name] = future.result()
            except (BenchError, WaveformError) as failure:
                failures.append(f"{name} run: {failure}")
                runs_failed.append(name)
    registers, monitor_vctrl = {}, math.nan
    lock_figures = {"off": {}, "on": {}}
    if "monitor" in results and "lock_us" in results["monitor"][0]:
        lock_figures["off"]["monitor"] = {"lock_us": results["monitor"][0]["lock_us"]}
    if "relock" in results:
        try:
            relock, figures["relock_worst_shift_ns"] = model_run.relock_worst(results["relock"][0])
            lock_figures["off"]["relock"] = {"lock_us": results["relock"][0]["lock_us"], "relock_us": relock}
        except (BenchError, KeyError) as failure:
            failures.append(f"relock run: {failure}")

    # Worst over the measured table and the band positions
    sweep = {}
    for k, position in enumerate(parameters.BAND_POSITIONS):
        if f"position{k}" not in results:
            continue
        try:
            sweep[position] = model_run.position_figures(results[f"position{k}"][0])
        except BenchError as failure:
            failures.append(f"position{k} run: {failure}")
            runs_failed.append(f"position{k}")
            continue
        lock_figures["off"][f"position{k}"] = sweep[position]
        figures.update({f"band_sweep_{k}_{name}": value
                        for name, value in dict(position=position, **sweep[position]).items()})
    spread_runs = {name: results[name][0] for name in runs_phases if name.endswith("_spread") and name in results}
    try:
        lock_figures["on"] = spread_figures(spread_runs, runs_phases)
    except BenchError as failure:
        failures.append(str(failure))
    for k in range(len(parameters.BAND_POSITIONS)):
        if f"position{k}_spread" in lock_figures["on"]:
            figures[f"band_sweep_{k}_relock_us_spread"] = lock_figures["on"][f"position{k}_spread"]["relock_us"]
    complete = {"off": 2 + len(parameters.BAND_POSITIONS), "on": 1 + len(parameters.BAND_POSITIONS)}
    if all(len(lock_figures[state]) == complete[state] for state in ("off", "on")):
        for state in ("off", "on"):
            figures[f"lock_us_spread_{state}"] = max(each["lock_us"] for each in lock_figures[state].values())
            figures[f"relock_us_spread_{state}"] = max(each["relock_us"] for each in lock_figures[state].values()
                                                       if "relock_us" in each)
        figures["lock_us_measured_table"] = max(lock_figures["off"][name]["lock_us"] for name in ("relock", "monitor"))
        figures["relock_us_measured_table"] = lock_figures["off"]["relock"]["relock_us"]
        figures["band_sweep_worst_lock_position"], _ = model_run.sweep_worst(sweep, "lock_us")
        figures["band_sweep_worst_relock_position"], _ = model_run.sweep_worst(sweep, "relock_us")
        figures["lock_us"] = max(figures["lock_us_spread_off"], figures["lock_us_spread_on"])
        figures["relock_us"] = max(figures["relock_us_spread_off"], figures["relock_us_spread_on"])
        figures["wide_pulse_ns"] = max(each["wide_pulse_ns"] for each in lock_figures["on"].values())
        figures["wide_margin_ns"] = values["pfd_wide_ns"] - figures["wide_pulse_ns"]
    elif not failures:
        failures.append("the lock runs are incomplete")
    # The logic's own counts can read a count away from the nearest ones that the bench takes, so the
    # margin is also taken at the code that the model's start-up chose, from the trim's ratios.
    if "relock" in results and "icp_code" in results["relock"][0]:
        model_code = int(results["relock"][0]["icp_code"])
        trims = static["trims"]
        figures["bandwidth_margin_model_code_pct"] = bandwidth_margin_pct(
            [place["bandwidth"] for place in over_reach(trims[model_code] / trims[code]).values()], *window)
        figures["bandwidth_margin_pct"] = min(margin, figures["bandwidth_margin_model_code_pct"])
    if "monitor" in results:
        monitor_figures, registers = results["monitor"]
        locked_band, locked_code = int(monitor_figures["band"]), int(monitor_figures["icp_code"])
        figures.update({"model_band": locked_band, "model_icp_code": locked_code,
                        "monitor_trim": monitor_figures["monitor_trim"],
                        "monitor_rail": monitor_figures["monitor_rail"]})
        monitor_vctrl, monitor_kvco = bands.table_slope(volts, table[locked_band], NOMINAL_RATIO * F_REF)
        at_monitor = loop_at(monitor_kvco, current=values["icp_ua"] * 1e-6 * values[f"icp_trim_{locked_code}"],
                             ratio=NOMINAL_RATIO)
        figures["monitor_kvco_mhz_per_v"] = monitor_kvco / 1e6
        # A refused capture is the logic doing its job, so the bench ends normally and the monitor row,
        # which then has no figure, fails on its own.
        if monitor_figures["monitor_rail"]:
            print(f"monitor capture refused: the sampler trim ended on a rail "
                  f"({monitor_figures['monitor_trim']:.0f}), offset {values['sampler_offset_ps']:.1f} ps "
                  f"against a trim range of {blocks['sampler']['trim_range'] * 1e12:.1f} ps", file=sys.stderr)
        else:
            try:
                monitor_db, result, expected = model_run.monitor_error(registers, at_monitor)
            except monitor_fit.MonitorFitError as failure:
                failures.append(f"monitor fit: {failure}")
                runs_failed.append("monitor")
            else:
                figures.update({"monitor_error_db": monitor_db, "monitor_fn_mhz": result.fn_hz / 1e6,
                                "monitor_zeta": result.zeta, "monitor_residual": result.residual})
                for tone, measured, modelled in zip(result.tones_hz, result.jitter_db, expected):
                    figures[f"monitor_h_{tone / 1e3:.0f}khz_db"] = measured
                    figures[f"model_h_{tone / 1e3:.0f}khz_db"] = modelled
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(each.ru_utime + each.ru_stime for each in usage)

    summary = dict(figures, corner=corner, vdd=vdd, tuning=shape, places=places, filter=parts, blocks=blocks,
                   icp_a={str(each): value for each, value in icp.items()}, oscillator_runs=vco.runs,
                   oscillator_points={f"{b}:{v}": f for (b, v), f in vco.table.items()},
                   ngspice_cpu_s=vco.cpu + start_cpu + blocks_cpu + pump_cpu + filter_cpu + taps_cpu,
                   monitor_registers=registers, monitor_vctrl_v=monitor_vctrl, deck_cpu_s=DECK_CPU,
                   band_sweep={str(position): found for position, found in sweep.items()})
    (folder / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # A monitor run that fails costs only the monitor row its figure, so the other rows keep theirs.
    # So does a static run off the lock voltage that failed, which costs the trim's spare its figure.
    for failure in static["static_failures"]:
        print(f"model bench: {failure}; static_phase_worst_ps and trim_spare_ps have no value", file=sys.stderr)
    if failures and runs_failed == ["monitor"] and len(failures) == 1:
        print(f"model bench: {failures[0]}; monitor_error_db has no value", file=sys.stderr)
    elif failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, BandSearchError, BenchError, loop.LoopModelError,
            monitor_fit.MonitorFitError, OSError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
