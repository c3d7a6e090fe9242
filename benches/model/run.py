#!/usr/bin/env python3
import concurrent.futures
import json
import math
import os
import pathlib
import resource
import sys
import tomllib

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

        # OSCILLATOR, BAND CHOICE AND GAIN STEP
        vco = oscillator.Oscillator(vdd, folder)
        band = bands.searched_band(vco.at_mid)
        if band != vco.pilot_band:
            vco.repilot(band)
        shape = bands.tuning(vco, band, vdd)
        code, in_reach = bands.gain_step_code(*shape["taps"])
        vlock = shape["places"]["lock"]
        vco.band_points(bands.extra_points(band, vdd))

        # The pool's two workers bound the ngspice runs from here on, so this thread only waits.
        pumping = pool.submit(pump.measure, vdd, vlock, code, ports, folder)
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
    def loop_at(kvco, current=icp[code], ratio=RATIO):
        return loop.LoopParameters(icp=current, kvco=kvco, ratio=ratio, **parts)

    kvco = dict(shape["slopes"])
    kvco.update({f"step_{start:.3f}_{stop:.3f}": slope for start, stop, slope in shape["segments"]})
    places = {name: {"kvco": value, "bandwidth": loop.bandwidth_hz(loop_at(value)),
                     "peaking": loop.peaking_db(loop_at(value))} for name, value in kvco.items()}
    at_lock = loop.summary(loop_at(kvco["lock"]))
    bandwidth_error, peaking_error = loop_filter.filter_agreement(loop_at(kvco["lock"]), frequency,
                                                                  transimpedance)
    bandwidth = loop.worse_in_window([place["bandwidth"] for place in places.values()], *loop_limits())
    peaking = max(place["peaking"] for place in places.values())
    spread_peak = spread.spread_peak_pct(spread.spread_ratios(folder / "spread"), loop_at(kvco["lock"]))

    # PARAMETER FILE
    volts, table, table_error = bands.tank_table(vco.table, band, vdd)
    blocks.update({"icp": icp[ICP_NOMINAL_CODE], "pump": static, "taps": filtered["taps"], "ladder": filtered["ladder"],
                   "switch": filtered["switch"], "headroom": static["headroom"],
                   "vco_start": vco_start})
    values = parameters.model_parameters(vdd, blocks, parts, volts, table)
    params_path = folder / "model_params.txt"
    notes = [f"{corner}, every value from this corner's transistor decks in the model bench",
             f"band {band} measured at every control voltage, the other bands from the tank fit",
             f"pump charge curve at trim code {code} and {vlock:.3f} V, scaled by the trim ratio"]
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

    figures.update(vco.figures())

    # MODEL WITH THE RTL
    # Every figure produced is printed, and a run that fails still ends the bench non-zero.
    failures = []
    work = folder / "model_run"
    work.mkdir(parents=True, exist_ok=True)
    vvp = model_run.compile_model(work)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs_failed = []
        runs = {"monitor": pool.submit(model_run.run_model, vvp, work, params_path.resolve(), "monitor"),
                "relock": pool.submit(model_run.run_model, vvp, work, params_path.resolve(), "relock",
                                      [f"+phases={model_run.RELOCK_PHASES}"])}
        runs.update({f"position{k}": pool.submit(model_run.run_model, vvp, work, position_paths[position].resolve(),
                                                 "relock", [f"+phases={model_run.POSITION_PHASES}"], f"position{k}")
                     for k, position in enumerate(parameters.BAND_POSITIONS)})
        results = {}
        for name, future in runs.items():
            try:
                results[name] = future.result()
            except (BenchError, WaveformError) as failure:
                failures.append(f"{name} run: {failure}")
                runs_failed.append(name)
    locks = [results[name][0]["lock_us"] for name in ("relock", "monitor")
             if name in results and "lock_us" in results[name][0]]
    if locks:
        figures["lock_us_measured_table"] = max(locks)
    registers, monitor_vctrl = {}, math.nan
    if "relock" in results:
        try:
            figures["relock_us_measured_table"], figures["relock_worst_shift_ns"] = model_run.relock_worst(
                results["relock"][0])
        except BenchError as failure:
            failures.append(str(failure))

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
        figures.update({f"band_sweep_{k}_{name}": value
                        for name, value in dict(position=position, **sweep[position]).items()})
    if "lock_us_measured_table" in figures and len(sweep) == len(parameters.BAND_POSITIONS):
        figures["band_sweep_worst_lock_position"], worst = model_run.sweep_worst(sweep, "lock_us")
        figures["lock_us"] = max(figures["lock_us_measured_table"], worst)
    if "relock_us_measured_table" in figures and len(sweep) == len(parameters.BAND_POSITIONS):
        figures["band_sweep_worst_relock_position"], worst = model_run.sweep_worst(sweep, "relock_us")
        figures["relock_us"] = max(figures["relock_us_measured_table"], worst)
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
                   ngspice_cpu_s=vco.cpu + start_cpu + blocks_cpu + pump_cpu + filter_cpu,
                   monitor_registers=registers, monitor_vctrl_v=monitor_vctrl, deck_cpu_s=DECK_CPU,
                   band_sweep={str(position): found for position, found in sweep.items()})
    (folder / "model_summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # A monitor run that fails costs only the monitor row its figure, so the other rows keep theirs.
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
