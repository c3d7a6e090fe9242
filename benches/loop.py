#!/usr/bin/env python3
"""Closed loop at one corner: settling run and a transistor run, or the whole transistor deck."""

import concurrent.futures
import dataclasses
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from hydex import edges, lockmeas, mash, spice  # noqa: E402

ROOT = spice.ROOT
F_REF = 125e6
T_REF = 1 / F_REF
RATIO_INT = 24
RATIO_FRAC = 983040  # 0.9375 of 2**20
RATIO = RATIO_INT + RATIO_FRAC / 2**20
F_VCO = RATIO * F_REF
STEPS_PER_CYCLE = 50

# PRESET CODES
# Band chosen by the vco bench's search rule at each corner, and a control voltage near
# 3.117 GHz in that band. The settling run refines the voltage for the transistor run.
PRESET = {
    "tt_1v20_27C": {"band": 16, "vctrl": 0.63},
}
ICP_CODE = 3
DLINE_CODE = 32

PHASE_ERROR = 0.2e-9  # fb late on ref_d at the first active cycle
SHORT_PHASE_ERROR = 0.1e-9
T_DIV_RELEASE = 8e-9
T_SETTLE = 2.0e-6
T_PRE = 12e-9  # the transistor divider raises fb about 1 ns after its release
T_PRE_SETTLE = 24e-9  # the counting divider first counts a whole period of 16
SHORT_CYCLES = 10
FIT_STEPS = 4
T_FIT_STEP = 10e-9
# The settling run has no analog node at the oscillator's rate, so its steps follow the pump's edges
SETTLE_STEP = 100e-12

# Vctrl input load of the oscillator's varactors, standing in for the VCO in the settling run
VCO_VCTRL_LOAD = "100f"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def rail(bit):
    return "vdd" if bit else "0"


def simulate(folder, name, text):
    return spice.run(text, folder, name=name)


# DECK PIECES

def head(title, levels=True):
    lines = [title, spice.header_and_cells(kit_cells=True)]
    if levels:
        lines += [f'.include "{ROOT}/spice/hydex_div.sp"', f'.include "{ROOT}/spice/hydex_pll.sp"']
    return lines + [
        "",
        "* SUPPLY",
        "vsupply vdd 0 {vdd}",
    ]


def reference(ref_delay):
    return [
        "* REFERENCE THROUGH A PAD DRIVER",
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
        "rref refsrc refdrv 100",
        "xrefinv1 refmid refdrv vdd 0 sg13g2_inv_2",
        "xrefinv2 refin refmid vdd 0 sg13g2_inv_4",
    ]


def step_input(name, t_fall, initial="{vdd}", final="0"):
    """Control line from a stepped source behind a kit buffer."""
    return [
        f"v{name} {name}src 0 pwl(0 {initial} {t_fall:.4e} {initial} {t_fall + 50e-12:.4e} {final})",
        f"x{name} {name} {name}src vdd 0 sg13g2_buf_1",
    ]


def modulator():
    """MASH at 24.9375, dither off, cleared by reset, clocked by fb through d_cosim."""
    vvp = ROOT / "build/cosim/hydex_mash_cosim.vvp"
    int_bits = " ".join(rail(bit) for bit in reversed(bits(RATIO_INT, 5)))
    frac_bits = " ".join(rail(bit) for bit in reversed(bits(RATIO_FRAC, 20)))
    digital = " ".join(["d_fb", "d_rst_n", "d_clear", "d_bypass", "d_dither_en"]
                       + [f"d_int{index}" for index in range(4, -1, -1)]
                       + [f"d_frac{index}" for index in range(19, -1, -1)])
    lines = [
        "* MODULATOR THROUGH D_COSIM",
        ".model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
        f"aadc [fb mash_rst_n 0 0 0 {int_bits} {frac_bits}] [{digital}] adc_in",
        f'.model mash_icarus d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"amash [{digital}] [d_p4 d_p3 d_p2 d_p1 d_p0] mash_icarus",
        ".model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        "adac [d_p4 d_p3 d_p2 d_p1 d_p0] [pd4 pd3 pd2 pd1 pd0] dac_out",
    ]
    # Each bit passes a kit delay cell and a buffer, as the logic's output path will.
    for index in range(5):
        lines += [f"xdlyp{index} pdly{index} pd{index} vdd 0 sg13g2_dlygate4sd3_1",
                  f"xbufp{index} p{index} pdly{index} vdd 0 sg13g2_buf_2"]
    return lines + ["xcw_p4 p4 0 cparasitic c=5f"]


def transistor_loop(band, vctrl, ref_delay, t_hold_release, t_stop, data_path):
    """Every analog block as transistors, in hydex_pll."""
    lines = head("HYDEX closed loop on transistors")
    lines += reference(ref_delay)
    lines += ["", "* CONTROLS"]
    lines += step_input("div_rst", T_DIV_RELEASE)
    lines += step_input("hold", t_hold_release)
    lines += step_input("mash_rst_n", 1e-9, initial="0", final="{vdd}")
    lines += [""] + modulator()
    lines += [
        "",
        "* ANALOG TOP",
        "xpll vdd 0 refin outp outn vdd "
        + " ".join(rail(bit) for bit in bits(band, 5)) + " "
        + " ".join(rail(bit) for bit in bits(ICP_CODE, 3))
        + " hold 0 0 0 "
        + " ".join(rail(bit) for bit in bits(DLINE_CODE, 6))
        + " p0 p1 p2 p3 div_rst ref_d fb wide sample sampleb vctrl hydex_pll",
        "",
        "* SERIALIZER INPUT",
        "xloadp outp 0 cap_cmim w=7.99u l=7.99u",
        "xloadn outn 0 cap_cmim w=7.99u l=7.99u",
        "",
        "* PRESET CONTROL VOLTAGE AND A KICK ON THE TANK",
        f".ic v(xpll.vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xpll.xlf.c1top)={vctrl:.4f}",
        ".ic v(xpll.tp)={vdd/2+0.1} v(xpll.tn)={vdd/2-0.1}",
        "",
        ".control",
        "option method=trap",
        "option klu",
        f"tran {1 / F_VCO / STEPS_PER_CYCLE:.4e} {t_stop:.4e} 0 {1 / F_VCO / STEPS_PER_CYCLE:.4e}",
        f"wrdata {data_path} v(ref_d) v(fb) v(xpll.tp) v(xpll.tn) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def fit_deck(band, vctrl_points, data_path):
    """Oscillator with its coil, buffer and divider, control voltage stepped through VCTRL_POINTS."""
    pwl = []
    for index, level in enumerate(vctrl_points):
        start = index * T_FIT_STEP
        pwl.append(f"{start + (50e-12 if index else 0):.4e} {level:.4f} {start + T_FIT_STEP:.4e} {level:.4f}")
    lines = head("HYDEX oscillator and divider fit for the settling run")
    lines += [
        "xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias",
        "xcp_load vdd i_cp vdd vdd sg13_lv_pmos w=14u l=1u",
        "xvco vdd 0 tp tn vctrl " + " ".join(rail(bit) for bit in bits(band, 5)) + " i_vco vdd hydex_vco",
        "xcoil tp tn 0 hydex_coil",
        "xobuf vdd 0 tp tn outp outn i_buf hydex_obuf",
        "xloadp outp 0 cap_cmim w=7.99u l=7.99u",
        "xloadn outn 0 cap_cmim w=7.99u l=7.99u",
        "xdiv vdd 0 tp tn fb p0 p1 p2 p3 div_rst i_cml1 i_cml2 hydex_div",
        "* ratio 25 held, p = 9",
        "xp0 p0 vdd vdd 0 sg13g2_buf_1",
        "xp1 p1 0 vdd 0 sg13g2_buf_1",
        "xp2 p2 0 vdd 0 sg13g2_buf_1",
        "xp3 p3 vdd vdd 0 sg13g2_buf_1",
        "xfbload1 fbq1 fbqb1 fb vdd vdd vdd 0 sg13g2_dfrbp_1",
        "xfbload2 fbq2 fbqb2 fb vdd vdd vdd 0 sg13g2_dfrbp_1",
        "vctrlsrc vctrlsrc 0 pwl(" + " ".join(pwl) + ")",
        "rvctrl vctrlsrc vctrl 1k",
        "xcvctrl vctrl 0 cap_cmim w=20u l=20u",
    ]
    lines += step_input("div_rst", 4e-9)
    lines += [
        ".ic v(tp)={vdd/2+0.1} v(tn)={vdd/2-0.1}",
        ".control",
        "option method=trap",
        "option klu",
        f"tran {1 / F_VCO / STEPS_PER_CYCLE:.4e} {len(vctrl_points) * T_FIT_STEP:.4e} 0 "
        f"{1 / F_VCO / STEPS_PER_CYCLE:.4e}",
        f"wrdata {data_path} v(tp) v(tn) v(fb) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_deck(vctrl_points, frequencies, fb_latency, vctrl, ref_delay, t_hold_release, t_stop, data_path):
    """Transistor bias, delay line, sampler, PFD, pump and filter around a fitted oscillator and divider."""
    vvp = ROOT / "build/cosim/hydex_divmodel_cosim.vvp"
    cntl = " ".join(f"{level:.4f}" for level in vctrl_points)
    freq = " ".join(f"{value:.6e}" for value in frequencies)
    lines = head("HYDEX settling run: transistor PFD, pump and filter with a fitted oscillator and divider",
                 levels=False)
    lines += reference(ref_delay)
    lines += ["", "* CONTROLS"]
    lines += step_input("div_rst", T_DIV_RELEASE)
    lines += step_input("hold", t_hold_release)
    lines += [
        "",
        "* TRANSISTOR BLOCKS",
        "xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias",
        "xdline vdd 0 refin ref_d " + " ".join(rail(bit) for bit in bits(DLINE_CODE, 6)) + " hydex_dline",
        "xsampler vdd 0 ref_d fb sampler_ref sample sampleb hydex_sampler",
        "xpfd vdd 0 ref_d fb up upb dn dnb wide hydex_pfd",
        "xcp vdd 0 i_cp up upb dn dnb vcp hold 0 0 0 "
        + " ".join(rail(bit) for bit in bits(ICP_CODE, 3)) + " hydex_cp",
        "xlf vcp vctrl 0 hydex_lf",
        f"xcw_vctrl_vco vctrl 0 cparasitic c={VCO_VCTRL_LOAD}",
        "",
        "* FITTED OSCILLATOR AND COUNTING DIVIDER",
        f".model vco_fit d_osc(cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5 init_phase=0"
        " rise_delay=1p fall_delay=1p)",
        "avco vctrl d_vco vco_fit",
        ".model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "adivrst [div_rst_n] [d_div_rst_n] adc_in",
        "xdivrstn div_rst_n div_rst vdd 0 sg13g2_inv_1",
        f'.model div_fit d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={fb_latency:.4e}',
        "adiv [d_vco d_div_rst_n] [d_fb] div_fit",
        ".model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p",
        "adac [d_fb] [fbd] dac_out",
        "xfbbuf fb fbd vdd 0 sg13g2_buf_4",
        "xcw_fb fb 0 cparasitic c=8f",
        "",
        f".ic v(vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xlf.c1top)={vctrl:.4f}",
        "",
        ".control",
        "option method=trap",
        "option klu",
        f"tran {SETTLE_STEP:.4e} {t_stop:.4e} 0 {SETTLE_STEP:.4e}",
        f"wrdata {data_path} v(ref_d) v(fb) v(vctrl)",
        f"eprvcd d_vco > {data_path.with_suffix('.vcd')}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# MEASUREMENTS

def sequence_offset():
    """Mean lag of fb edges behind the first one from the divider's ratios alone, in seconds.

    A phase error is set against the mean over one modulator pattern after the first period, which
    divides by the integer part alone, rather than against the first edge.
    """
    pattern = np.array(mash.divider_ratios(RATIO_INT, RATIO_FRAC, 32)) - RATIO
    lag = np.cumsum(pattern) / F_VCO
    return float(lag.mean())


def first_alignment(wave, vdd, phase_error):
    """Reference delay that puts fb's edges PHASE_ERROR after ref_d on the pattern's mean, and fb's first edge."""
    fb_edges = edges.crossings(wave["time"], wave["fb"], vdd / 2)
    ref_edges = edges.crossings(wave["time"], wave["ref_d"], vdd / 2)
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise spice.SimulationError("pre-run: the divider or the reference path never switched")
    first_fb = fb_edges[0]
    nearest_ref = ref_edges[0] + T_REF * round((first_fb - ref_edges[0]) / T_REF)
    ref_delay = 1e-9 + (first_fb + sequence_offset() - phase_error) - nearest_ref
    while ref_delay < 0.5e-9:
        ref_delay += T_REF
    return ref_delay, first_fb


def fit_oscillator(wave, vctrl_points, vdd):
    """Frequency over the last half of each control step, and fb's latency after a VCO edge."""
    time = wave["time"]
    vco_edges = edges.crossings(time, wave["tp"] - wave["tn"], 0.0)
    frequencies = []
    for index in range(len(vctrl_points)):
        start, end = (index + 0.5) * T_FIT_STEP, (index + 1) * T_FIT_STEP
        inside = vco_edges[(vco_edges > start) & (vco_edges < end)]
        if inside.size < 10:
            raise spice.SimulationError(f"fit run: {inside.size} oscillator edges in step {index}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    fb_edges = edges.crossings(time, wave["fb"], vdd / 2)
    latency = []
    for fb in fb_edges:
        before = vco_edges[vco_edges < fb]
        if before.size:
            latency.append(fb - before[-1])
    if not latency:
        raise spice.SimulationError("fit run: fb never switched")
    return np.array(frequencies), float(np.median(latency))


def count_check(wave, vdd):
    """Largest difference of oscillator cycles between fb edges from the modulator's ratios."""
    time = wave["time"]
    fb_edges = edges.crossings(time, wave["fb"], vdd / 2)
    vco_edges = edges.crossings(time, wave["tp"] - wave["tn"], 0.0)
    counts = np.diff(np.searchsorted(vco_edges, fb_edges))[1:]
    if counts.size < SHORT_CYCLES - 2:
        raise spice.SimulationError(f"transistor run: only {counts.size} whole fb cycles")
    expected = [RATIO_INT + value for value in mash.sequence(RATIO_FRAC, 64)]
    best = min(
        max(abs(count - expected[(shift + index) % 32]) for index, count in enumerate(counts))
        for shift in range(32)
    )
    return int(best), counts


def write_trace(time, vctrl, ref_edges, fb_edges, path):
    """Per reference cycle: time, control voltage and fb-to-ref offset, for the lock plot."""
    rows = ["time_s,vctrl_v,offset_ps"]
    for ref in ref_edges:
        near = fb_edges[np.abs(fb_edges - ref) < T_REF / 2]
        offset = (near[0] - ref) * 1e12 if near.size == 1 else float("nan")
        rows.append(f"{ref:.6e},{np.interp(ref, time, vctrl):.5f},{offset:.2f}")
    path.write_text("\n".join(rows) + "\n")


def lock_from(wave, vdd, vcd=None):
    """Lock figures, with the oscillator's edges from the tank or from the fitted oscillator's VCD."""
    time = wave["time"]
    ref_edges = edges.crossings(time, wave["ref_d"], vdd / 2)
    fb_edges = edges.crossings(time, wave["fb"], vdd / 2)
    if vcd is None:
        vco_edges = edges.crossings(time, wave["tp"] - wave["tn"], 0.0)
    else:
        vco_edges = edges.vcd_rising_edges(vcd, "d_vco")
    return lockmeas.lock_figures(ref_edges, fb_edges, vco_edges, RATIO), ref_edges, fb_edges


def print_lock(figures, run):
    print(f"count_error = {figures.count_error:.6g}")
    print(f"phase_error_ps = {figures.phase_error_ps:.6g}")
    print(f"phase_drift_ps = {figures.phase_drift_ps:.6g}")
    print(f"lock_run = {run}")


# FORMS

def whole(folder, preset, vdd, summary):
    """2 us of the whole transistor deck from a 0.2 ns phase error."""
    columns = ["ref_d", "fb", "tp", "tn", "vctrl"]
    pre_data = folder / "pre.data"
    pre_cpu = simulate(folder, "pre", transistor_loop(preset["band"], preset["vctrl"], 1e-9, 1.0, T_PRE, pre_data))
    print(f"slice_ns = {T_PRE * 1e9:.0f}")
    print(f"slice_cpu_s = {pre_cpu:.0f}")
    ref_delay, first_fb = first_alignment(edges.read_wrdata(pre_data, columns), vdd, PHASE_ERROR)
    data = folder / "loop.data"
    cpu = simulate(folder, "loop", transistor_loop(preset["band"], preset["vctrl"], ref_delay, first_fb + 0.5e-9,
                                                   T_SETTLE, data))
    wave = edges.read_wrdata(data, columns)
    figures, ref_edges, fb_edges = lock_from(wave, vdd)
    print_lock(figures, 2)
    print(f"cpu_s = {cpu:.0f}")
    write_trace(wave["time"], wave["vctrl"], ref_edges, fb_edges, folder / "loop_trace.csv")
    summary.update(form="whole", figures=dataclasses.asdict(figures), cpu_s=cpu, pre_cpu_s=pre_cpu)


def two_runs(folder, preset, vdd, summary):
    """Settling run on a fitted oscillator and divider, then ten reference cycles on transistors."""
    # FIT
    centre = preset["vctrl"]
    vctrl_points = [centre + 0.3 * (index / (FIT_STEPS - 1) - 0.5) for index in range(FIT_STEPS)]
    fit_data = folder / "fit.data"
    fit_cpu = simulate(folder, "fit", fit_deck(preset["band"], vctrl_points, fit_data))
    frequencies, latency = fit_oscillator(edges.read_wrdata(fit_data, ["tp", "tn", "fb", "vctrl"]),
                                          vctrl_points, vdd)
    kvco = np.polyfit(vctrl_points, frequencies, 1)[0]
    for level, value in zip(vctrl_points, frequencies):
        print(f"fit_f_ghz_at_{level * 1000:.0f}mv = {value / 1e9:.5f}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"fit_fb_latency_ps = {latency * 1e12:.1f}")
    if not frequencies[0] < F_VCO < frequencies[-1]:
        raise spice.SimulationError(
            f"band {preset['band']} runs {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz"
            f" over the fit, which misses {F_VCO / 1e9:.4f} GHz")
    vctrl_lock = float(np.interp(F_VCO, frequencies, vctrl_points))

    # The settling run and the transistor run are independent once the fit is known, so they run
    # side by side, each as one single-threaded ngspice.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, folder, vctrl_points, frequencies, latency, vctrl_lock, vdd)
        transistor = pool.submit(transistor_run, folder, preset["band"], vctrl_lock, vdd)
        figures, vctrl_settled, settle_cpu = settling.result()
        miscounts, counts, correction, pre_cpu, short_cpu = transistor.result()

    print_lock(figures, 1)
    print(f"slice_ns = {T_PRE * 1e9:.0f}")
    print(f"slice_cpu_s = {pre_cpu:.0f}")
    # fb starts late, so the pump must raise the control voltage to speed the oscillator up
    print(f"short_miscounts = {miscounts}")
    print(f"short_correction_mv = {correction * 1e3:.3f}")
    print(f"short_correction_right = {int(correction * np.sign(kvco) > 0)}")
    print(f"settled_vctrl_offset_mv = {(vctrl_settled - vctrl_lock) * 1e3:.2f}")
    print(f"cpu_s = {fit_cpu + settle_cpu + pre_cpu + short_cpu:.0f}")
    summary.update(form="two runs", figures=dataclasses.asdict(figures), vctrl_lock=vctrl_lock,
                   vctrl_settled=vctrl_settled, fit_f=list(frequencies), fit_vctrl=vctrl_points,
                   fb_latency=latency, short_counts=[int(value) for value in counts],
                   short_correction_v=correction,
                   cpu_s={"fit": fit_cpu, "settle": settle_cpu, "pre": pre_cpu, "short": short_cpu})


def settling_run(folder, vctrl_points, frequencies, latency, vctrl_lock, vdd):
    """2 us from a 0.2 ns phase error on the fitted oscillator and divider."""
    columns = ["ref_d", "fb", "vctrl"]
    pre_data = folder / "settle_pre.data"
    pre_cpu = simulate(folder, "settle_pre", settling_deck(vctrl_points, frequencies, latency, vctrl_lock, 1e-9, 1.0,
                                                           T_PRE_SETTLE, pre_data))
    ref_delay, first_fb = first_alignment(edges.read_wrdata(pre_data, columns), vdd, PHASE_ERROR)
    data = folder / "settle.data"
    cpu = simulate(folder, "settle", settling_deck(vctrl_points, frequencies, latency, vctrl_lock, ref_delay,
                                                   first_fb + 0.5e-9, T_SETTLE, data))
    wave = edges.read_wrdata(data, columns)
    figures, ref_edges, fb_edges = lock_from(wave, vdd, data.with_suffix(".vcd"))
    write_trace(wave["time"], wave["vctrl"], ref_edges, fb_edges, folder / "loop_trace.csv")
    return figures, float(wave["vctrl"][-1]), pre_cpu + cpu


def transistor_run(folder, band, vctrl_lock, vdd):
    """Ten reference cycles of the whole transistor deck, started at the fit's lock voltage with fb late."""
    columns = ["ref_d", "fb", "tp", "tn", "vctrl"]
    pre_data = folder / "pre.data"
    pre_cpu = simulate(folder, "pre", transistor_loop(band, vctrl_lock, 1e-9, 1.0, T_PRE, pre_data))
    ref_delay, first_fb = first_alignment(edges.read_wrdata(pre_data, columns), vdd, SHORT_PHASE_ERROR)
    data = folder / "short.data"
    t_stop = first_fb + (SHORT_CYCLES + 0.5) * T_REF
    short_cpu = simulate(folder, "short", transistor_loop(band, vctrl_lock, ref_delay, first_fb + 0.5e-9,
                                                          t_stop, data))
    wave = edges.read_wrdata(data, columns)
    miscounts, counts = count_check(wave, vdd)
    release = np.searchsorted(wave["time"], first_fb + 0.5e-9)
    correction = float(wave["vctrl"][-1] - wave["vctrl"][release])
    return miscounts, counts, correction, pre_cpu, short_cpu


def main():
    corner, vdd = spice.corner()
    if corner not in PRESET:
        raise spice.SimulationError(f"no preset band and control voltage for corner {corner}")
    preset = PRESET[corner]
    folder = spice.work_dir()
    summary = {"corner": corner, "band": preset["band"], "vctrl_preset": preset["vctrl"]}
    if os.environ.get("HYDEX_LOOP_FORM", "two runs") == "whole":
        whole(folder, preset, vdd, summary)
    else:
        two_runs(folder, preset, vdd, summary)
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, lockmeas.LockMeasurementError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
