#!/usr/bin/env python3
"""Jitter estimate at one corner from .noise of the blocks and the oscillator's impulse sensitivity.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
printed here is an estimate from the schematic: .noise at bias points, an impulse sensitivity from
charge kicks in one noiseless transient, and the modulator's sequence folded through the pump's
simulated charge curve, combined through the loop's transfer functions by model/budget.py.
"""

import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from hydex import pumpcurve, spice  # noqa: E402
from hydex.lockpoint import DLINE_CODE, F_REF, F_VCO, ICP_CODE, RATIO, RATIO_FRAC, T_REF  # noqa: E402
from hydex.edges import WaveformError, crossings, read_wrdata  # noqa: E402
from model import budget, loop  # noqa: E402
from model.budget import BudgetError  # noqa: E402

# Oscillator runs for the band and gain
STEP_S = 5.2e-12
STOP_S = 6e-9
SETTLE_S = 3e-9
KVCO_DELTA_V = 0.05
PUSH_A = 5e-6  # 5% of the 100 uA that the bias sinks from the oscillator's tail diode
PUSH_STEP_S = 8e-12
PUSH_STOP_S = 40e-9
PUSH_SETTLE_S = 30e-9

# Impulse sensitivity run
KICKS = 20
KICK_CHARGE = 10e-15  # about 1% of the tank's charge swing, well inside the linear range
KICK_EDGE = 2e-12
SLOT_CYCLES = 9
SKIP_CYCLES = 4  # over an amplitude time constant of the loaded tank
ISF_SETTLE_S = 5e-9
ISF_STEPS_PER_CYCLE = 100
BIAS_POINTS = 16

# Pump charge curve, fb lateness in seconds, each held for CURVE_HOLD reference cycles
CURVE_POINTS = (-1.3e-9, -0.8e-9, -0.3e-9, 0.0, 0.3e-9, 0.8e-9, 1.3e-9)
CURVE_HOLD = 2
CURVE_STEP = 50e-12

MASH_CYCLES = 1 << 19
NOISE_R_SENSE = 1e6  # noiseless controlled sources copy the sensed current into this resistor
VCTRL_HOLD_R = "1e9"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def rail(bit):
    return "vdd" if bit else "0"


def head(title, kit_cells=False, noise_input=False):
    # .noise needs an input source with an AC value, though only the output noise is used
    supply = "vsupply vdd 0 {vdd}" + (" ac 1" if noise_input else "")
    return [title, spice.header_and_cells(kit_cells=kit_cells), supply]


class Runner:
    """One ngspice at a time, CPU seconds summed."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu_s = 0.0

    def __call__(self, name, lines):
        self.cpu_s += spice.run("\n".join(lines) + "\n", self.folder, name=name)
        log = self.folder / f"{name}.log"
        # KLU gives wrong .noise results, so every deck here must have run on the sparse solver
        if "Using KLU" in log.read_text(errors="replace"):
            raise spice.SimulationError(f"{log} ran on KLU")
        return log


# OSCILLATOR DECKS

def oscillator_core(band, tank_forced=False):
    """Oscillator with its bias, buffer and first divider cell as loads, as in the vco bench."""
    lines = [
        "* BIAS, UNUSED SINKS ON THE SUPPLY",
        "xbias vdd 0 vdd aux_cp i_vco i_cml1 aux_cml2 i_buf hydex_bias",
        "vaux_cp vdd aux_cp 0",
        "vaux_cml2 vdd aux_cml2 0",
        "* OSCILLATOR, BUFFER WITH THE SERIALIZER'S INPUT, FIRST DIVIDER CELL",
        "xvco vdd 0 tp tn vctrl " + " ".join(rail(bit) for bit in bits(band, 5)) + " i_vco vdd hydex_vco",
        "xobuf vdd 0 tp tn bufp bufn i_buf hydex_obuf",
        "xclp bufp 0 cap_cmim w=8.1u l=8.1u",
        "xcln bufn 0 cap_cmim w=8.1u l=8.1u",
        "xdiv1 vdd 0 tp tn div1p div1n 0 vdd div1mp div1mn 0 0 i_cml1 hydex_div23_cml",
        "xcdiv1p div1p 0 cparasitic c=26f",
        "xcdiv1n div1n 0 cparasitic c=26f",
    ]
    if tank_forced:
        # The coil's DC path would short the forced nodes, so it sits behind a blocking capacitor
        # that is a short at the carrier.
        lines += ["xcoil tp coil_n 0 hydex_coil", "cblock coil_n tn 100p"]
    else:
        lines += ["xcoil tp tn 0 hydex_coil"]
    return lines


def control_input(vctrl):
    return [
        "* CONTROL VOLTAGE THROUGH THE FILTER'S LAST POLE",
        f"vvc vc_src 0 dc {vctrl:.5f}",
        "xrvc vc_src vctrl 0 rppd w=2u l=45.5u b=0",
        "xcvc vctrl 0 cap_cmim w=24.4u l=24.4u",
    ]


def tuning_deck(band, points, vdd, data_stem, step=STEP_S, stop=STOP_S):
    """One transient for each (vctrl, extra current into i_vco) point."""
    lines = head("HYDEX oscillator frequency for the noise bench") + oscillator_core(band) + control_input(vdd / 2)
    lines += [
        "* PUSHING: current fed into i_vco lowers the diode's share of the bias sink, and so the tail",
        "ipush vdd i_vco dc 0",
        f".ic v(tp)={vdd / 2 + 0.1:.4f} v(tn)={vdd / 2 - 0.1:.4f}", ".options method=trap",
        ".control", "set num_threads=1", "save v(tp) v(tn)",
    ]
    for index, (vctrl, push) in enumerate(points):
        lines += [f"alter vvc dc={vctrl:.5f}", f"alter ipush dc={push:.4e}", f"tran {step} {stop} 0 {step}",
                  f"wrdata {data_stem}{index}.dat v(tp) v(tn)", "destroy all"]
    return lines + ["quit", ".endc", ".end"]


def oscillation_frequency(path, settle=SETTLE_S):
    wave = read_wrdata(path, ["tp", "tn"])
    time = wave["time"]
    differential = wave["tp"] - wave["tn"]
    late = time >= settle
    if np.ptp(differential[late]) < 0.1:
        raise WaveformError(f"{path}: no oscillation")
    edges = crossings(time, differential, 0.0)
    edges = edges[edges >= settle]
    if edges.size < 9:
        raise WaveformError(f"{path}: only {edges.size} cycles after start-up")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequencies(run, band, vctrl_points, vdd, name, push=0.0):
    run(name, tuning_deck(band, [(vctrl, push) for vctrl in vctrl_points], vdd, f"{name}_"))
    return [oscillation_frequency(run.folder / f"{name}_{index}.dat") for index in range(len(vctrl_points))]


def lock_point(run, vdd):
    """Band nearest the lock frequency at vdd/2 by binary search, then the control voltage and Kvco."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if frequencies(run, trial, [vdd / 2], vdd, f"search{trial}")[0] <= F_VCO:
            band = trial
    sweep = [vdd / 2 - KVCO_DELTA_V, vdd / 2, vdd / 2 + KVCO_DELTA_V]
    near = frequencies(run, band, sweep, vdd, f"band{band}")
    if band < 31:
        above = frequencies(run, band + 1, [vdd / 2], vdd, f"band{band + 1}")[0]
        if abs(above - F_VCO) < abs(near[1] - F_VCO):
            band += 1
            near = frequencies(run, band, sweep, vdd, f"band{band}")
    kvco = (near[2] - near[0]) / (2 * KVCO_DELTA_V)
    if not kvco > 0:
        raise spice.SimulationError(f"band {band} has a Kvco of {kvco / 1e6:.1f} MHz/V")
    vctrl = vdd / 2 + (F_VCO - near[1]) / kvco
    if not 0.3 <= vctrl <= vdd - 0.3:
        raise spice.SimulationError(f"band {band} locks at {vctrl:.3f} V, outside the control window")
    return band, vctrl, kvco


def pushing(run, band, vctrl, vdd):
    """Oscillator frequency per ampere of the bias's i_vco sink, at the lock point.

    The varactor gates are AC-coupled through 20 kohm and settle over tens of nanoseconds, and
    the pushing after them is about half of that in the first few, so these runs are long. Only
    the difference matters, so they take a coarser step.
    """
    run("push", tuning_deck(band, [(vctrl, PUSH_A), (vctrl, -PUSH_A)], vdd, "push_", step=PUSH_STEP_S,
                            stop=PUSH_STOP_S))
    less, more = (oscillation_frequency(run.folder / f"push_{index}.dat", settle=PUSH_SETTLE_S) for index in (0, 1))
    return (more - less) / (2 * PUSH_A)


def kick_times():
    """Kick centres, one a slot, stepping through the cycle by 1/KICKS of a period."""
    period = 1 / F_VCO
    return [ISF_SETTLE_S + slot * SLOT_CYCLES * period + (slot + 0.5) / KICKS * period for slot in range(KICKS)]


def isf_deck(band, vctrl, vdd, data_path):
    """Oscillator at the lock point with differential charge kicks from a PWL current source."""
    current = KICK_CHARGE / (2 * KICK_EDGE)
    pwl = ["0 0"]
    for centre in kick_times():
        start = centre - 1.5 * KICK_EDGE
        pwl += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                f"{start + 2 * KICK_EDGE:.6e} {current:.6e}", f"{start + 3 * KICK_EDGE:.6e} 0"]
    step = 1 / F_VCO / ISF_STEPS_PER_CYCLE
    stop = ISF_SETTLE_S + (KICKS * SLOT_CYCLES + 1) / F_VCO
    lines = head("HYDEX oscillator impulse sensitivity") + oscillator_core(band) + control_input(vctrl)
    lines += [
        "* CHARGE KICKS, INTO TP AND OUT OF TN",
        "ikick tn tp pwl(" + " ".join(pwl) + ")",
        f".ic v(tp)={vdd / 2 + 0.1:.4f} v(tn)={vdd / 2 - 0.1:.4f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(tp) v(tn) v(bufp) v(bufn)",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"wrdata {data_path} v(tp) v(tn) v(bufp) v(bufn)",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def sense(name, node, level):
    """Force NODE at LEVEL and copy the current that the circuit pushes into it to out_NAME."""
    return [f"vforce_{name} force_{name} 0 dc {level:.5f}",
            f"vsense_{name} {node} force_{name} 0"]


def tank_noise_deck(band, vctrl, bias_points, vdd, stem):
    """Tank nodes forced at each bias point of the cycle, differential short-circuit noise current."""
    lines = head("HYDEX tank noise at the cycle's bias points", noise_input=True) + oscillator_core(band, tank_forced=True)
    lines += control_input(vctrl)
    lines += sense("tp", "tp", bias_points[0][0]) + sense("tn", "tn", bias_points[0][1])
    # (i_tp - i_tn) / 2 is the differential part that the kicks measure
    lines += ["fdiff_p 0 out vsense_tp 0.5", "fdiff_n out 0 vsense_tn 0.5", f"rsense out 0 {NOISE_R_SENSE:g}",
              ".control", "set num_threads=1", "set filetype=ascii", "op", "print v(i_vco)"]
    for index, (tp, tn) in enumerate(bias_points):
        lines += [f"alter vforce_tp dc={tp:.5f}", f"alter vforce_tn dc={tn:.5f}",
                  "noise v(out) vsupply dec 4 1e5 1e10 1", "setplot noise1",
                  f"write {stem}{index}.raw", "setplot const", "destroy all"]
    return lines + ["quit", ".endc", ".end"]


# PUMP AND BIAS

def pump_noise_deck(vctrl, state, vgp, stem):
    """Pump with its bias, vcp forced at the lock voltage, output current noise in one state.

    With both currents on, the dummy node takes nothing and the replica amplifier has no loop, so
    its gate vgp is held at the value that the amplifier sets with both currents off, as the 8 pF
    on vgp does through the short overlap.
    """
    up = 1 if state == "on" else 0
    lines = head("HYDEX pump output noise", noise_input=True)
    lines += [
        "xbias vdd 0 vdd i_cp aux_vco aux_cml1 aux_cml2 aux_buf hydex_bias",
        "vaux_vco vdd aux_vco 0",
        "vaux_cml1 vdd aux_cml1 0",
        "vaux_cml2 vdd aux_cml2 0",
        "vaux_buf vdd aux_buf 0",
        f"vup up 0 {{{up}*vdd}}",
        f"vupb upb 0 {{{1 - up}*vdd}}",
        f"vdn dn 0 {{{up}*vdd}}",
        f"vdnb dnb 0 {{{1 - up}*vdd}}",
        "xcp vdd 0 i_cp up upb dn dnb vcp 0 0 0 0 " + " ".join(rail(bit) for bit in bits(ICP_CODE, 3)) + " hydex_cp",
    ]
    lines += sense("vcp", "vcp", vctrl)
    lines += ["fcopy 0 out vsense_vcp 1", f"rsense out 0 {NOISE_R_SENSE:g}"]
    if vgp is not None:
        lines.append(f"vhold_vgp xcp.vgp 0 dc {vgp:.5f}")
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              "print v(xcp.vgp) i(vsense_vcp)",
              "noise v(out) vsupply dec 5 1e4 1e9 1", "setplot noise1", f"write {stem}.raw",
              "quit", ".endc", ".end"]
    return lines


def printed(log_path, name):
    """A value that ngspice's print wrote as 'name = number'."""
    for line in log_path.read_text(errors="replace").splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise spice.SimulationError(f"{log_path}: no value printed for {name}")


def drive(name, source, load_node):
    """A clock from an ideal edge through 100 ohm and two kit inverters, as a pad driver would."""
    return [f"r{name} {source} {name}_drv 100",
            f"x{name}_inv1 {name}_mid {name}_drv vdd 0 sg13g2_inv_2",
            f"x{name}_inv2 {load_node} {name}_mid vdd 0 sg13g2_inv_4"]


def charge_curve_deck(vctrl, data_path):
    """PFD and pump with their bias, vcp forced at the lock voltage, fb stepped against ref."""
    ref_pwl, fb_pwl, stop = pumpcurve.edge_sources(CURVE_POINTS, CURVE_HOLD, 2e-9, T_REF)
    lines = head("HYDEX pump charge against phase", kit_cells=True)
    lines += [
        "xbias vdd 0 vdd i_cp aux_vco aux_cml1 aux_cml2 aux_buf hydex_bias",
        "vaux_vco vdd aux_vco 0",
        "vaux_cml1 vdd aux_cml1 0",
        "vaux_cml2 vdd aux_cml2 0",
        "vaux_buf vdd aux_buf 0",
        f"vref ref_src 0 pwl({ref_pwl})",
        f"vfb fb_src 0 pwl({fb_pwl})",
    ]
    lines += drive("ref", "ref_src", "ref") + drive("fb", "fb_src", "fb")
    lines += [
        "xpfd vdd 0 ref fb up upb dn dnb wide hydex_pfd",
        "xcp vdd 0 i_cp up upb dn dnb vcp 0 0 0 0 " + " ".join(rail(bit) for bit in bits(ICP_CODE, 3)) + " hydex_cp",
    ]
    lines += sense("vcp", "vcp", vctrl)
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save v(ref) v(fb) v(up) v(dn) i(vsense_vcp)",
        f"tran {CURVE_STEP:.4e} {stop:.4e} 0 {CURVE_STEP:.4e}",
        f"wrdata {data_path} v(ref) v(fb) v(up) v(dn) i(vsense_vcp)",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def charge_curve(data_path, vdd):
    """Charge into vcp in the last cycle of each point, and the width of both pulses at zero."""
    wave = read_wrdata(data_path, ["ref", "fb", "up", "dn", "icp"])
    time = wave["time"]
    charges = pumpcurve.cycle_charges(time, wave["ref"], wave["icp"], vdd, CURVE_POINTS, CURVE_HOLD, T_REF)
    ref_edges = crossings(time, wave["ref"], vdd / 2)

    # pulse widths in the last warm-up cycle, both at zero lateness
    window = (ref_edges[1] - 1e-9, ref_edges[1] + 4e-9)
    inside = (time >= window[0]) & (time <= window[1])
    widths = []
    for name in ("up", "dn"):
        rises = crossings(time[inside], wave[name][inside], vdd / 2)
        falls = crossings(time[inside], wave[name][inside], vdd / 2, rising=False)
        if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
            raise WaveformError(f"{data_path}: no single {name} pulse at zero phase")
        widths.append(falls[0] - rises[0])
    return np.array(CURVE_POINTS), charges, float(np.mean(widths))


# FILTER

def filter_deck(vctrl, stem):
    """hydex_lf fed by a current into vcp: transimpedance to vctrl, and its open-loop noise there.

    vcp is held at the lock voltage through 1 Gohm, far above the filter's impedance in the band,
    as the pump's own output resistance would hold it.
    """
    lines = head("HYDEX loop filter transimpedance and noise", noise_input=True)
    lines += [
        "xlf vdd 0 vcp vctrl 0 hydex_lf",
        f"vhold vhold 0 dc {vctrl:.5f}",
        f"rhold vhold vcp {VCTRL_HOLD_R}",
        "iinject 0 vcp dc 0 ac 1",
        "* VCO VARACTOR LOAD ON VCTRL",
        "xcvload vctrl 0 cap_cmim w=8u l=8u",
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "op",
        "ac dec 20 1e4 1e9",
        f"wrdata {stem}_z.dat vr(vctrl) vi(vctrl)",
        "alter iinject ac=0",
        "noise v(vctrl) vsupply dec 5 1e4 1e9 1",
        "setplot noise1",
        f"write {stem}_noise.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


# DELAY LINE

def dline_load():
    """ref_d loads: the PFD's flip-flop clock and the sampler's strobe, as two kit flip-flops."""
    return ["xload1 lq1 lqb1 out vdd vdd vdd 0 sg13g2_dfrbp_1",
            "xload2 lq2 lqb2 out vdd vdd vdd 0 sg13g2_dfrbp_1"]


def dline_code():
    return " ".join(rail(bit) for bit in bits(DLINE_CODE, 6))


def dline_edge_deck(data_path):
    lines = head("HYDEX delay line edges for the noise bench", kit_cells=True)
    lines += [f"vref ref_src 0 pulse(0 {{vdd}} 1n 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"]
    lines += drive("ref", "ref_src", "in")
    lines += [f"xdline vdd 0 in out {dline_code()} hydex_dline"] + dline_load()
    lines += [".options method=trap", ".control", "set num_threads=1",
              "save v(xdline.mid) v(out)", "tran 1p 3n 0 1p",
              f"wrdata {data_path} v(xdline.mid) v(out)", "quit", ".endc", ".end"]
    return lines


def dline_noise_deck(vdd, stem):
    """Input forced along a DC sweep, then .noise where mid and where out cross vdd/2."""
    lines = head("HYDEX delay line noise at its crossings", kit_cells=True, noise_input=True)
    lines += ["vin in 0 dc 0", f"xdline vdd 0 in out {dline_code()} hydex_dline"] + dline_load()
    lines += [
        ".control", "set num_threads=1", "set filetype=ascii",
        f"dc vin 0 {vdd} 0.0005",
        f"meas dc in_mid find v(in) when v(xdline.mid)={vdd / 2}",
        f"meas dc in_out find v(in) when v(out)={vdd / 2}",
        "let vin_mid = in_mid",
        "let vin_out = in_out",
        "alter vin dc=$&vin_mid",
        "noise v(xdline.mid) vsupply dec 10 1e6 1e12 1",
        "setplot noise1",
        f"write {stem}_mid.raw",
        "setplot dc1",
        "alter vin dc=$&vin_out",
        "noise v(out) vsupply dec 10 1e6 1e12 1",
        "setplot noise1",
        f"write {stem}_out.raw",
        "quit", ".endc", ".end",
    ]
    return lines


def edge_figures(time, value, level, rising, vdd, after=0.0):
    """Slope at the first crossing of LEVEL after AFTER, and its 10 to 90% transition time."""
    keep = time >= after
    time, value = time[keep], value[keep]
    hits = crossings(time, value, level, rising=rising)
    if hits.size == 0:
        raise WaveformError("no edge in the delay line run")
    centre = hits[0]
    low = crossings(time, value, 0.1 * vdd, rising=rising)
    high = crossings(time, value, 0.9 * vdd, rising=rising)
    first = low[np.argmin(np.abs(low - centre))]
    last = high[np.argmin(np.abs(high - centre))]
    near = (time > centre - 3e-12) & (time < centre + 3e-12)
    slope = abs(np.polyfit(time[near], value[near], 1)[0])
    return slope, abs(last - first)


# BIAS CURRENT OF THE OSCILLATOR

def bias_noise_deck(ivco_level, stem):
    """i_vco sink noise current, its port forced where the oscillator's tail diode holds it."""
    lines = head("HYDEX bias i_vco noise", noise_input=True)
    lines += [
        "xbias vdd 0 vdd aux_cp i_vco aux_cml1 aux_cml2 aux_buf hydex_bias",
        "vaux_cp vdd aux_cp 0",
        "vaux_cml1 vdd aux_cml1 0",
        "vaux_cml2 vdd aux_cml2 0",
        "vaux_buf vdd aux_buf 0",
    ]
    lines += sense("ivco", "i_vco", ivco_level)
    lines += ["fcopy 0 out vsense_ivco 1", f"rsense out 0 {NOISE_R_SENSE:g}",
              ".control", "set num_threads=1", "set filetype=ascii",
              "noise v(out) vsupply dec 5 1e4 1e9 1", "setplot noise1", f"write {stem}.raw",
              "quit", ".endc", ".end"]
    return lines


# OUTPUT BUFFER

def obuf_noise_deck(tank_cm, stem):
    lines = head("HYDEX output buffer noise at its balanced point", noise_input=True)
    lines += [
        "xbias vdd 0 vdd aux_cp aux_vco aux_cml1 aux_cml2 i_buf hydex_bias",
        "vaux_cp vdd aux_cp 0",
        "vaux_vco vdd aux_vco 0",
        "vaux_cml1 vdd aux_cml1 0",
        "vaux_cml2 vdd aux_cml2 0",
        f"vtank tank 0 dc {tank_cm:.5f}",
        "xobuf vdd 0 tank tank bufp bufn i_buf hydex_obuf",
        "xclp bufp 0 cap_cmim w=8.1u l=8.1u",
        "xcln bufn 0 cap_cmim w=8.1u l=8.1u",
        ".control", "set num_threads=1", "set filetype=ascii",
        "noise v(bufp,bufn) vsupply dec 10 1e6 1e11 1",
        "setplot noise1",
        f"write {stem}.raw",
        "quit", ".endc", ".end",
    ]
    return lines


# MEASUREMENT

TANK_GROUPS = ("xvco", "xcoil", "xobuf", "xdiv1")  # xrvc stands in for R3 and is counted with the filter
BIAS_GROUPS = ("xbias",)


def isf_windows(period):
    starts = [ISF_SETTLE_S + slot * SLOT_CYCLES * period for slot in range(KICKS + 1)]
    windows = [(ISF_SETTLE_S - SLOT_CYCLES * period, ISF_SETTLE_S)]
    windows += [(start + SKIP_CYCLES * period, next_start) for start, next_start in zip(starts[:-1], starts[1:])]
    return windows


def oscillator_run(folder, vdd):
    """Impulse sensitivity, bias points of one cycle, tank common mode and buffer slope."""
    wave = read_wrdata(folder / "isf.dat", ["tp", "tn", "bufp", "bufn"])
    time = wave["time"]
    differential = wave["tp"] - wave["tn"]
    rising = crossings(time, differential, 0.0)
    period = 1 / F_VCO
    phase, sensitivity, fitted_period = budget.impulse_sensitivity(
        kick_times(), KICK_CHARGE, rising, period, isf_windows(period))

    # one undisturbed cycle before the first kick
    start = rising[rising < ISF_SETTLE_S - fitted_period][-1]
    bias_phase = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    samples = start + bias_phase / (2 * np.pi) * fitted_period
    bias_points = list(zip(np.interp(samples, time, wave["tp"]), np.interp(samples, time, wave["tn"])))
    cycle = (time >= start) & (time < start + fitted_period)
    tank_cm = float(np.mean(0.5 * (wave["tp"][cycle] + wave["tn"][cycle])))
    swing = float(0.5 * np.ptp(differential[cycle]))

    # buffer output slope at its crossings over the settled window
    settled = (time >= ISF_SETTLE_S - SLOT_CYCLES * fitted_period) & (time < ISF_SETTLE_S)
    output = wave["bufp"][settled] - wave["bufn"][settled]
    out_time = time[settled]
    slopes = []
    for rising_edge in (True, False):
        for edge in crossings(out_time, output, 0.0, rising=rising_edge):
            near = (out_time > edge - 4e-12) & (out_time < edge + 4e-12)
            if np.count_nonzero(near) >= 3:
                slopes.append(abs(np.polyfit(out_time[near], output[near], 1)[0]))
    if len(slopes) < 4:
        raise WaveformError("output buffer: too few crossings in the settled window")
    return {
        "phase": phase, "sensitivity": sensitivity, "period": fitted_period, "bias_phase": bias_phase,
        "bias_points": bias_points, "tank_cm": tank_cm, "swing": swing, "buffer_slope": float(np.mean(slopes)),
    }


def tank_spectra(folder, frequency_grid):
    """Differential short-circuit current noise (A^2/Hz) of the oscillator's own devices at each bias point.

    The bias's devices are left out here, because their noise reaches the tank as tail current,
    which the pushing measurement converts.
    """
    white, low = [], []
    for index in range(BIAS_POINTS):
        frequency, vectors = budget.read_noise_raw(folder / f"tank{index}.raw")
        density = budget.group_density(vectors, TANK_GROUPS, scale=1 / NOISE_R_SENSE)
        white.append(budget.on_grid(frequency, density, [F_VCO], f"bias point {index}")[0])
        low.append(budget.on_grid(frequency, density, frequency_grid, f"bias point {index}"))
    return np.array(white), np.array(low)


def integrated_sigma(frequency, density, low_hz):
    keep = frequency >= low_hz
    if np.count_nonzero(keep) < 2:
        raise BudgetError(f"no noise points above {low_hz:.3g} Hz")
    return budget.rms(frequency[keep], density[keep])


def main():
    corner_name, vdd = spice.corner()
    folder = spice.work_dir()
    run = Runner(folder)
    frequency = budget.grid()

    # LOCK POINT
    band, vctrl, kvco = lock_point(run, vdd)

    # OSCILLATOR
    run("isf", isf_deck(band, vctrl, vdd, folder / "isf.dat"))
    oscillator = oscillator_run(folder, vdd)
    tank_log = run("tank", tank_noise_deck(band, vctrl, oscillator["bias_points"], vdd, "tank"))
    vco_phase = budget.oscillator_phase_noise(frequency, oscillator["phase"], oscillator["sensitivity"],
                                              oscillator["bias_phase"], *tank_spectra(folder, frequency))

    # BIAS OF THE OSCILLATOR
    push = pushing(run, band, vctrl, vdd)
    run("bias", bias_noise_deck(printed(tank_log, "v(i_vco)"), "bias"))
    bias_frequency, bias_vectors = budget.read_noise_raw(folder / "bias.raw")
    ivco_current = budget.on_grid(bias_frequency, budget.group_density(bias_vectors, BIAS_GROUPS,
                                                                       scale=1 / NOISE_R_SENSE), frequency, "i_vco")
    ivco_phase = budget.pushed_phase_noise(frequency, ivco_current, push)

    # PUMP AND BIAS
    off_log = run("pump_off", pump_noise_deck(vctrl, "off", None, "pump_off"))
    vgp = printed(off_log, "v(xcp.vgp)")
    run("pump_on", pump_noise_deck(vctrl, "on", vgp, "pump_on"))
    pump = {}
    for state in ("off", "on"):
        noise_frequency, vectors = budget.read_noise_raw(folder / f"pump_{state}.raw")
        for name, groups in (("pump", ("xcp",)), ("bias", BIAS_GROUPS)):
            density = budget.group_density(vectors, groups, scale=1 / NOISE_R_SENSE)
            pump[name, state] = budget.on_grid(noise_frequency, density, frequency, f"{name} {state}")

    run("curve", charge_curve_deck(vctrl, folder / "curve.dat"))
    lateness_points, charges, reset_width = charge_curve(folder / "curve.dat", vdd)
    central = np.abs(lateness_points) <= 0.5e-9
    icp = float(np.polyfit(lateness_points[central], charges[central], 1)[0])

    # MODULATOR
    outputs = budget.mash_sequence(RATIO_FRAC, MASH_CYCLES, dither=True)
    lateness = budget.divider_phase_error(outputs, 1 / F_VCO)
    equivalent, shift = budget.pump_equivalent_error(lateness, lateness_points, charges, icp)
    sequence_frequency, folded = budget.sequence_density(equivalent, F_REF)
    _, linear = budget.sequence_density(lateness, F_REF)
    duty = (reset_width + float(np.mean(np.abs(lateness + shift)))) / T_REF
    pump_current = {name: duty * pump[name, "on"] + (1 - duty) * pump[name, "off"] for name in ("pump", "bias")}

    # FILTER AND LOOP
    run("filter", filter_deck(vctrl, "filter"))
    z_data = read_wrdata(folder / "filter_z.dat", ["zr", "zi"])
    z_frequency = z_data["time"]
    transimpedance = (np.interp(np.log(frequency), np.log(z_frequency), z_data["zr"])
                      + 1j * np.interp(np.log(frequency), np.log(z_frequency), z_data["zi"]))
    gain = budget.open_loop_from_filter(frequency, transimpedance, icp, kvco, RATIO)
    h_squared, e_squared = budget.transfers(gain)
    filter_frequency, filter_vectors = budget.read_noise_raw(folder / "filter_noise.raw")
    filter_voltage = budget.on_grid(filter_frequency, budget.group_density(filter_vectors, ("xlf",)), frequency,
                                    "filter")
    wide = np.geomspace(1e4, 1e9, 2001)
    wide_gain = budget.open_loop_from_filter(
        wide, np.interp(np.log(wide), np.log(z_frequency), z_data["zr"])
        + 1j * np.interp(np.log(wide), np.log(z_frequency), z_data["zi"]), icp, kvco, RATIO)
    bandwidth, peaking = loop.sampled_figures(wide, wide_gain)

    # DELAY LINE
    run("dline_edge", dline_edge_deck(folder / "dline_edge.dat"))
    edge_wave = read_wrdata(folder / "dline_edge.dat", ["mid", "out"])
    mid_slope, mid_edge = edge_figures(edge_wave["time"], edge_wave["mid"], vdd / 2, False, vdd, after=1e-9)
    out_slope, out_edge = edge_figures(edge_wave["time"], edge_wave["out"], vdd / 2, True, vdd, after=1e-9)
    run("dline_noise", dline_noise_deck(vdd, "dline"))
    mid_frequency, mid_vectors = budget.read_noise_raw(folder / "dline_mid.raw")
    mid_density = (budget.group_density(mid_vectors, ("xdline",))
                   - budget.group_density(mid_vectors, ("xdline.xmn_out", "xdline.xmp_out")))
    out_frequency, out_vectors = budget.read_noise_raw(folder / "dline_out.raw")
    out_density = budget.group_density(out_vectors, ("xdline.xmn_out", "xdline.xmp_out", "xload"))
    # Noise gathers on the switching node only while the edge lasts, so the density is taken
    # above 1 / (2 pi^2 tau), where a white current integrated over tau gives the same variance.
    mid_sigma = integrated_sigma(mid_frequency, mid_density, 1 / (2 * np.pi**2 * mid_edge)) / mid_slope
    out_sigma = integrated_sigma(out_frequency, out_density, 1 / (2 * np.pi**2 * out_edge)) / out_slope
    dline_sigma = float(np.hypot(mid_sigma, out_sigma))

    # OUTPUT BUFFER
    run("obuf", obuf_noise_deck(oscillator["tank_cm"], "obuf"))
    buffer_frequency, buffer_vectors = budget.read_noise_raw(folder / "obuf.raw")
    buffer_density = budget.group_density(buffer_vectors, ("xobuf", "xbias"))
    buffer_sigma = budget.rms(buffer_frequency, buffer_density) / oscillator["buffer_slope"]

    # OUTPUT TIMING NOISE BY SOURCE
    timing = {
        "vco": budget.oscillator_timing(e_squared, vco_phase, F_VCO),
        "bias_ivco": budget.oscillator_timing(e_squared, ivco_phase, F_VCO),
        "pump": budget.pump_timing(h_squared, pump_current["pump"], icp, F_REF),
        "bias_icp": budget.pump_timing(h_squared, pump_current["bias"], icp, F_REF),
        "filter": budget.vctrl_timing(frequency, e_squared, filter_voltage, kvco, F_VCO),
        "dline": budget.input_timing(h_squared, np.full(frequency.shape,
                                                          budget.sampled_white_timing(dline_sigma, F_REF))),
        "obuf": np.full(frequency.shape, budget.sampled_white_timing(buffer_sigma, 2 * F_VCO)),
        "mash": budget.input_timing(h_squared, budget.on_grid(sequence_frequency, folded, frequency, "MASH")),
        "ref": budget.reference_timing(frequency, h_squared),
    }
    jitter = {name: budget.rms(frequency, density) for name, density in timing.items()}
    total = budget.rms(frequency, np.sum(list(timing.values()), axis=0))
    mash_linear = budget.rms(frequency, budget.input_timing(
        h_squared, budget.on_grid(sequence_frequency, linear, frequency, "MASH")))
    free_running = budget.dbc_from_phase(np.interp(1e6, frequency, vco_phase + ivco_phase))

    figures = {
        "jitter_ps": total * 1e12,
        **{f"jitter_{name}_ps": value * 1e12 for name, value in jitter.items()},
        "jitter_mash_linear_ps": mash_linear * 1e12,
        "band": band,
        "vctrl_lock_mv": vctrl * 1e3,
        "kvco_mhz_per_v": kvco / 1e6,
        "icp_ua": icp * 1e6,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "reset_ps": reset_width * 1e12,
        "vco_pn_1mhz_dbc": free_running,
        "pushing_mhz_per_ua": push / 1e12,
        "isf_rms": float(np.sqrt(budget.periodic_mean(oscillator["phase"], oscillator["sensitivity"]**2))
                         * KICK_CHARGE * 1e3),
        "dline_edge_fs": dline_sigma * 1e15,
        "obuf_edge_fs": buffer_sigma * 1e15,
        "cpu_s": run.cpu_s,
    }
    summary = {
        "corner": corner_name, "figures": figures, "frequency_hz": frequency.tolist(),
        "timing_s2_per_hz": {name: density.tolist() for name, density in timing.items()},
        "vco_free_running_dbc": budget.dbc_from_phase(vco_phase + ivco_phase).tolist(),
        "isf_phase": oscillator["phase"].tolist(), "isf_rad_per_c": oscillator["sensitivity"].tolist(),
        "charge_curve": {"lateness_s": lateness_points.tolist(), "charge_c": charges.tolist()},
        "mash_shift_s": shift, "pump_duty": duty, "tank_swing_v": oscillator["swing"],
    }
    (folder / "noise_summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, BudgetError, OSError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
