#!/usr/bin/env python3
import concurrent.futures
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import threading
import tomllib

import numpy as np
from scipy import interpolate, optimize, signal

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hydex import bandsearch, pumpcurve, spice  # noqa: E402
from hydex.bandsearch import BandSearchError  # noqa: E402
from hydex.edges import WaveformError, crossings, read_wrdata  # noqa: E402
from model import fit as monitor_fit  # noqa: E402
from model import loop  # noqa: E402

# LOOP PLAN
F_REF = 125e6
T_REF = 1 / F_REF
RATIO = bandsearch.TARGET_RATIO  # spread centre
F_TARGET = RATIO * F_REF
ICP_NOMINAL_CODE = 3
GAIN_PRODUCT = 504  # 26.25 units of 75/26.25 uA times 19.2 counts, which are 150 MHz/V over the taps
GAIN_REACH = (15, 26)  # count differences that the trim can bring within 5% of the product
WINDOW_MARGIN = 0.3  # control window 0.3 V to vdd - 0.3 V
TAP_SHARE = 5 / 24  # preset ladder taps at vdd/2 +- 5/24 vdd

# Lock point reach on each side of the chosen band's frequency at vdd/2: half the spread, the
# search's choice error, and the drift over temperature.
REACH_HZ = 7.8e6 + 14e6 + 9e6

# OSCILLATOR POINTS
STEP_S = 5.2e-12  # 50 steps a cycle up to 3.85 GHz
STOP_S = 8e-9
SETTLE_S = 4e-9
SLOPE_DELTA_V = 0.05

# PUMP
# fb early and late by 0.2 ns. The replica amplifier re-balances the currents against the charge
# that a held offset leaves on the dummy, which raises Icp by about offset / 2 Tref (1.3%).
PUMP_OFFSET_S = 0.2e-9
PUMP_RESET_S = 0.3e-9
PUMP_START_S = 1e-9
PUMP_CYCLES = 5
PUMP_FIRST_CYCLE = 2
PUMP_STEP_S = 10e-12
# Icp comes from the difference of the early and late charges and held within 0.1% of its 10 ps
# value at a 40 ps step, while the mismatch, from their sum, moved from 0.36 to 0.64%. So only the
# lock code, whose mismatch the model reads, runs at 10 ps.
PUMP_TRIM_STEP_S = 40e-12
# The modulator moves fb by up to about four VCO periods (1.3 ns) in lock. A 20 ps step left every
# point within 0.11 fC of its 10 ps value at tt_1v20_27C, but moved monitor_error_db from 1.38 to
# 1.41 dB, so the curve keeps 10 ps.
CURVE_POINTS_S = (-1.3e-9, -0.3e-9, -0.1e-9, 0.0, 0.1e-9, 0.3e-9, 1.3e-9)
CURVE_HOLD = 2
CURVE_STEP_S = 10e-12

# FILTER
AC_START_HZ, AC_STOP_HZ = 10e3, 300e6
AC_POINTS_PER_DECADE = 40
FIT_STOP_HZ = 20e6  # ten times the highest bandwidth allowed, where the loop gain is decided
FILTER_BANDWIDTH_AGREEMENT = 0.02
FILTER_PEAKING_AGREEMENT_DB = 0.1

# SPREAD
SPREAD_CYCLES = 6000  # one and a half triangles of the spread logic, as benches/spread_tb.sv prints them
NOMINAL_RATIO = 25

PLAN_FILTER = {"r1": 11.7e3, "c1": 93e-12, "c2": 1.2e-12, "r3": 5.9e3, "c3": 0.9e-12}


class BenchError(RuntimeError):
    pass


def icp_units(code):
    """Pump units at a trim code: 20 base units and binary bits of 2, 4 and 8."""
    return 20 + 2 * code


def rail(bit):
    return "{vdd}" if bit else "0"


# SUBCIRCUIT PORTS
# Instances of our own cells are wired by port name, so a changed port list fails loudly.

def subcircuit_ports(netlist, name):
    text = re.sub(r"\n\+", " ", netlist.read_text())
    match = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)$", text, re.M | re.I)
    if match is None:
        raise BenchError(f"{netlist} holds no subcircuit {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def instance(label, cell, ports, nets):
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports {', '.join(unknown)} that this bench does not wire")
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {cell}"


def controls(names, levels, vdd):
    """Static control lines, each from its own source behind about 1 kohm of rppd."""
    lines = []
    for name in names:
        level = vdd if levels.get(name, 0) else 0.0
        lines += [f"v{name} {name}_src 0 dc {level}", f"xr{name} {name}_src {name} 0 rppd w=1u l=3u b=0"]
    return lines


# OSCILLATOR

def oscillator_deck(vdd, band, points):
    """Every control voltage in POINTS as its own transient of BAND, in one session."""
    lines = [
        "hydex_vco tuning points for the loop model",
        spice.header_and_cells(),
        "vsup vdd 0 {vdd}",
        "vaux vdd aux 0",
    ]
    lines += controls(["en"] + [f"band{bit}" for bit in range(5)],
                      dict({"en": 1}, **{f"band{bit}": band >> bit & 1 for bit in range(5)}), vdd)
    lines += [
        "* control voltage behind about 1 kohm and the filter's third-pole capacitor",
        f"vvc vc_src 0 dc {vdd / 2}",
        "xrvc vc_src vctrl 0 rppd w=1u l=3u b=0",
        "xcvc vctrl 0 cap_cmim w=24.4u l=24.4u",
        "xbias vdd 0 en aux i_vco i_cml1 aux i_buf hydex_bias",
        "xcoil tp tn 0 hydex_coil",
        "xvco vdd 0 tp tn vctrl band0 band1 band2 band3 band4 i_vco en hydex_vco",
        "xobuf vdd 0 tp tn bufp bufn i_buf hydex_obuf",
        "xclp bufp 0 cap_cmim w=8.1u l=8.1u",
        "xcln bufn 0 cap_cmim w=8.1u l=8.1u",
        "xdiv1 vdd 0 tp tn div1p div1n 0 vdd div1mp div1mn 0 0 i_cml1 hydex_div23_cml",
        "xcdiv1p div1p 0 cparasitic c=26f",
        "xcdiv1n div1n 0 cparasitic c=26f",
        f".ic v(tp)={vdd / 2 + 0.1:.4f} v(tn)={vdd / 2 - 0.1:.4f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(tp) v(tn)",
    ]
    for index, vctrl in enumerate(points):
        lines += [f"alter vvc dc={vctrl:.5f}", f"tran {STEP_S} {STOP_S} 0 {STEP_S}",
                  f"wrdata point{index}.dat v(tp) v(tn)", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def oscillator_frequency(path):
    wave = read_wrdata(path, ["tp", "tn"])
    edges = crossings(wave["time"], wave["tp"] - wave["tn"], 0.0)
    edges = edges[edges >= SETTLE_S]
    if edges.size < 9:
        raise WaveformError(f"{path}: only {edges.size} oscillator cycles after start-up")
    return (edges.size - 1) / (edges[-1] - edges[0])


class Oscillator:
    """Frequencies of the transistor VCO, simulated point by point as they are asked for."""

    def __init__(self, vdd, folder):
        self.vdd = vdd
        self.folder = folder
        self.cpu = 0.0
        self.runs = 0
        self.table = {}

    def frequencies(self, band, points):
        wanted = [round(vctrl, 5) for vctrl in points]
        missing = sorted({vctrl for vctrl in wanted if (band, vctrl) not in self.table})
        if missing:
            folder = self.folder / f"vco{self.runs}"
            self.runs += 1
            self.cpu += simulate(oscillator_deck(self.vdd, band, missing), folder, name="vco")
            for index, vctrl in enumerate(missing):
                self.table[(band, vctrl)] = oscillator_frequency(folder / f"point{index}.dat")
        return np.array([self.table[(band, vctrl)] for vctrl in wanted])

    def at_mid(self, band):
        return float(self.frequencies(band, [self.vdd / 2])[0])


def searched_band(at_mid):
    """Band the logic's search keeps when every count reads its nearest integer.

    This walks the same decisions as hydex.bandsearch but asks only for the bands it visits.
    """
    bit_target = bandsearch.target_count(bandsearch.BIT_CYCLES)
    code = 0
    for bit in reversed(range(bandsearch.BITS)):
        trial = code | 1 << bit
        reading, = bandsearch.nearest(bandsearch.count(at_mid(trial), bandsearch.BIT_CYCLES))
        if reading < bit_target:
            code = trial

    final_target = bandsearch.target_count(bandsearch.FINAL_CYCLES)
    own, = bandsearch.nearest(bandsearch.count(at_mid(code), bandsearch.FINAL_CYCLES))
    if own == final_target:
        return code
    neighbour = code + 1 if own < final_target else code - 1
    if not 0 <= neighbour < bandsearch.BANDS:
        raise bandsearch.TargetOutOfRange(f"the search runs off the table at band {code}")
    other, = bandsearch.nearest(bandsearch.count(at_mid(neighbour), bandsearch.FINAL_CYCLES))
    return neighbour if abs(other - final_target) < abs(own - final_target) else code


def tuning(oscillator, band, vdd):
    """Lock point, the reach of the lock point, local slopes there, and the gain step's mean slope."""
    low, high = WINDOW_MARGIN, vdd - WINDOW_MARGIN
    tap_low, tap_high = vdd / 2 - TAP_SHARE * vdd, vdd / 2 + TAP_SHARE * vdd
    grid = sorted({low, tap_low, vdd / 2 - 0.1, vdd / 2, vdd / 2 + 0.1, tap_high, high})
    curve = oscillator.frequencies(band, grid)
    if np.any(np.diff(curve) <= 0):
        raise BenchError(f"band {band} does not rise over the window: {curve / 1e9}")
    inverse = interpolate.PchipInterpolator(curve, grid)

    def vctrl_at(frequency):
        return float(np.clip(inverse(np.clip(frequency, curve[0], curve[-1])), low, high))

    if not curve[0] <= F_TARGET <= curve[-1]:
        raise BenchError(f"band {band} runs {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz over the window,"
                         f" which misses {F_TARGET / 1e9:.4f} GHz")
    f_mid = oscillator.at_mid(band)
    places = {"lock": vctrl_at(F_TARGET), "reach_low": vctrl_at(f_mid - REACH_HZ),
              "reach_high": vctrl_at(f_mid + REACH_HZ)}
    around = [vctrl + sign * SLOPE_DELTA_V for vctrl in places.values() for sign in (-1, 1)]
    pairs = oscillator.frequencies(band, around).reshape(-1, 2)
    slopes = {name: (above - below) / (2 * SLOPE_DELTA_V) for name, (below, above) in zip(places, pairs)}
    taps = oscillator.frequencies(band, [tap_low, tap_high])

    # Steps of the window's grid that overlap the reach show a steeper or flatter part between
    # the three places.
    segments = [(grid[k], grid[k + 1], (curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k]))
                for k in range(len(grid) - 1)
                if grid[k + 1] > places["reach_low"] and grid[k] < places["reach_high"]]
    return {
        "f_mid": f_mid,
        "places": places,
        "slopes": slopes,
        "segments": segments,
        "mean_slope": (taps[1] - taps[0]) / (tap_high - tap_low),
        "taps": list(taps),
        "grid": grid,
        "curve": list(curve),
    }


def gain_step_code(f_tap_low, f_tap_high):
    """Trim code of the logic's gain step, and whether the count difference is within its reach.

    The step counts 512 cycles at ratio 16 at each tap and takes the code whose (20 + 2 code)
    units times the count difference is nearest GAIN_PRODUCT, ties to the lower code. Counts
    read their nearest integer.
    """
    counts = [bandsearch.nearest(bandsearch.count(frequency, bandsearch.FINAL_CYCLES))[0]
              for frequency in (f_tap_low, f_tap_high)]
    difference = counts[1] - counts[0]
    if not GAIN_REACH[0] <= difference <= GAIN_REACH[1]:
        return ICP_NOMINAL_CODE, False
    return min(range(8), key=lambda code: (abs(icp_units(code) * difference - GAIN_PRODUCT), code)), True


# PUMP

def pulse(name, start, width, vdd, inverted=False):
    """Control pulse every reference cycle from a source behind 100 ohm and two kit inverters."""
    low, high = (vdd, 0) if inverted else (0, vdd)
    return [f"v{name} {name}_src 0 pulse({low} {high} {start:.6e} 30p 30p {width:.6e} {T_REF:.6e})",
            f"r{name} {name}_src {name}_a 100",
            f"x{name}1 {name}_b {name}_a vdd 0 sg13g2_inv_1",
            f"x{name}2 {name} {name}_b vdd 0 sg13g2_inv_2"]


def pump_deck(vdd, runs, ports):
    """Pump driven with the PFD's pulses, fb early and late, vcp held by a source.

    RUNS maps each record's name to its trim code, vcp and time step, one transient each. The
    PFD's reset sets a common pulse of PUMP_RESET_S on UP and DN, and the earlier input's pulse
    starts PUMP_OFFSET_S sooner.
    """
    if not runs:
        raise BenchError("the pump deck needs at least one run")
    first_vcp = next(iter(runs.values()))[1]
    lines = [
        "hydex_cp gain for the loop model",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
    ]
    lines += controls([f"icp{bit}" for bit in range(3)] + ["hold", "preset", "tap0", "tap1"], {}, vdd)
    edge = PUMP_START_S + PUMP_OFFSET_S
    for case in ("early", "late"):
        up_start = edge if case == "early" else edge - PUMP_OFFSET_S
        dn_start = edge - PUMP_OFFSET_S if case == "early" else edge
        up_width = edge + PUMP_RESET_S - up_start
        dn_width = edge + PUMP_RESET_S - dn_start
        nets = {"vdd": "vdd", "vss": "0", "i_cp": f"i_cp_{case}", "up": f"up_{case}", "upb": f"upb_{case}",
                "dn": f"dn_{case}", "dnb": f"dnb_{case}", "vcp": f"vcp_{case}", "hold": "hold",
                "preset": "preset", "tap0": "tap0", "tap1": "tap1", "icp0": "icp0", "icp1": "icp1",
                "icp2": "icp2"}
        lines += ["", f"* FB {case.upper()}"]
        lines += pulse(f"up_{case}", up_start, up_width, vdd)
        lines += pulse(f"upb_{case}", up_start, up_width, vdd, inverted=True)
        lines += pulse(f"dn_{case}", dn_start, dn_width, vdd)
        lines += pulse(f"dnb_{case}", dn_start, dn_width, vdd, inverted=True)
        lines += [
            f"xbias_{case} vdd 0 vdd i_cp_{case} aux aux aux aux hydex_bias",
            instance(f"xcp_{case}", "hydex_cp", ports, nets),
            f"vvcp_{case} vcp_{case} 0 dc {first_vcp:.5f}",
        ]
    lines += ["vaux vdd aux 0", ".options method=trap", ".control", "set num_threads=1"]
    for name, (code, vcp, step) in runs.items():
        lines += [f"alter vicp{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += [f"alter vvcp_{case} dc={vcp:.5f}" for case in ("early", "late")]
        lines += [f"tran {step:g} {PUMP_START_S + PUMP_CYCLES * T_REF:.6e} 0 {step:g}",
                  f"wrdata {name}.dat i(vvcp_early) i(vvcp_late)", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def pump_charges(path):
    """Charge into vcp a reference cycle with fb early and with fb late, over whole cycles."""
    wave = read_wrdata(path, ["early", "late"])
    time = wave["time"]
    first = PUMP_START_S + (PUMP_FIRST_CYCLE - 0.5) * T_REF
    last = first + (PUMP_CYCLES - PUMP_FIRST_CYCLE) * T_REF
    if time[-1] < last:
        raise WaveformError(f"{path} stops at {time[-1]:.3e} s, before {last:.3e} s")
    inside = (time >= first) & (time <= last)
    cycles = PUMP_CYCLES - PUMP_FIRST_CYCLE
    return {name: np.trapezoid(wave[name][inside], time[inside]) / cycles for name in ("early", "late")}


def pump_current(path):
    """Icp from the charge that fb early and late move in whole reference cycles.

    Early fb lengthens DN and late fb lengthens UP by the same offset, so the difference of the
    two charges is 2 Icp times the offset, with the reset overlap and any mismatch taken out.
    """
    charge = pump_charges(path)
    return (charge["late"] - charge["early"]) / (2 * PUMP_OFFSET_S)


def pump_mismatch(path, leak):
    """(Iup - Idn) over their mean, from the sum of the early and late charges.

    Each case has both switches on for the reset overlap and one of them for the offset as well,
    so the sum is (Iup - Idn)(2 overlap + offset) plus two cycles of leakage.
    """
    charge = pump_charges(path)
    icp = (charge["late"] - charge["early"]) / (2 * PUMP_OFFSET_S)
    difference = (charge["early"] + charge["late"] - 2 * leak * T_REF) / (2 * PUMP_RESET_S + PUMP_OFFSET_S)
    return difference / icp


def pfd_and_pump(ref_wave, fb_wave, code, ports):
    """ref and fb from sources behind 100 ohm and two kit inverters into the PFD, which drives the
    pump on its own bias at trim CODE. The deck holds vcp."""
    return [
        f"vref ref_src 0 {ref_wave}",
        "rref ref_src ref_a 100",
        "xref1 ref_b ref_a vdd 0 sg13g2_inv_1",
        "xref2 ref ref_b vdd 0 sg13g2_inv_2",
        f"vfb fb_src 0 {fb_wave}",
        "rfb fb_src fb_a 100",
        "xfb1 fb_b fb_a vdd 0 sg13g2_inv_1",
        "xfb2 fb fb_b vdd 0 sg13g2_inv_2",
        instance("xpfd", "hydex_pfd", ports["hydex_pfd"],
                 {"vdd": "vdd", "vss": "0", "ref": "ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                  "dnb": "dnb", "wide": "wide"}),
        "xcw_wide wide 0 cparasitic c=5f",
        "xbias vdd 0 vdd i_cp aux aux aux aux hydex_bias",
        "vaux vdd aux 0",
        instance("xcp", "hydex_cp", ports["hydex_cp"],
                 dict({"vdd": "vdd", "vss": "0", "i_cp": "i_cp", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                       "vcp": "vcp", "hold": "0", "preset": "0", "tap0": "0", "tap1": "0"},
                      **{f"icp{bit}": "vdd" if code >> bit & 1 else "0" for bit in range(3)})),
    ]


def pump_curve_deck(vdd, vcp, code, ports):
    """PFD and pump at the lock voltage with fb stepped through the curve's phases against ref."""
    ref_pwl, fb_pwl, stop = pumpcurve.edge_sources(CURVE_POINTS_S, CURVE_HOLD, 2e-9, T_REF, level=f"{vdd}")
    lines = [
        "hydex_pfd and hydex_cp charge against phase for the pump model",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
        *pfd_and_pump(f"pwl({ref_pwl})", f"pwl({fb_pwl})", code, ports),
        "* A bare source on the pump's output stopped the solver at ss_1v14_105C, so vcp is held",
        "* through about 100 ohm with 0.3 pF on the node, which settles in 30 ps.",
        "xrvcp vcp vcp_hold 0 rppd w=2u l=0.8u b=0",
        "xcvcp vcp 0 cap_cmim w=14u l=14u",
        f"vvcp vcp_hold 0 dc {vcp:.5f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(ref) i(vvcp)",
        f"tran {CURVE_STEP_S} {stop:.6e} 0 {CURVE_STEP_S}",
        "wrdata curve.dat v(ref) i(vvcp)",
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def pump_curve(path, vdd):
    """Charge in fC of a reference cycle at each phase in ps, ref ahead positive."""
    wave = read_wrdata(path, ["ref", "icp"])
    try:
        charges = pumpcurve.cycle_charges(wave["time"], wave["ref"], wave["icp"], vdd, CURVE_POINTS_S, CURVE_HOLD,
                                          T_REF)
    except WaveformError as failure:
        raise WaveformError(f"{path}: {failure}") from None
    if np.any(np.diff(charges) <= 0):
        raise BenchError(f"{path}: the pump's charge does not rise with the phase: {charges}")
    return [point * 1e12 for point in CURVE_POINTS_S], [float(charge) * 1e15 for charge in charges]


def trim_ratios(currents):
    """Current of each trim code over code 3, straight between the measured codes."""
    codes = sorted(currents)
    if ICP_NOMINAL_CODE not in currents or codes[0] != 0 or codes[-1] != 7:
        raise BenchError(f"the trim needs codes 0, {ICP_NOMINAL_CODE} and 7 measured, not {codes}")
    values = np.array([currents[code] for code in codes])
    if np.any(values <= 0) or np.any(np.diff(values) <= 0):
        raise BenchError(f"the pump current does not rise with the trim code: {dict(zip(codes, values))}")
    line = np.interp(np.arange(8), codes, values)
    return {code: float(line[code] / currents[ICP_NOMINAL_CODE]) for code in range(8)}


# FILTER

def filter_deck(vdd, vlock, band, code, lf_ports, cp_ports, preset=False):
    """AC impedance at vcp with the pump on vcp and the oscillator on vctrl.

    With PRESET the ladder holds vcp instead of the DC path, and the deck first echoes the
    ladder's voltage at each tap.
    """
    lf_nets = {"vdd": "vdd", "vss": "0", "vcp": "vcp", "vctrl": "vctrl", "preset": "preset"}
    cp_nets = {"vdd": "vdd", "vss": "0", "i_cp": "i_cp", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd",
               "vcp": "vcp", "hold": "0", "preset": "preset", "tap0": "tap0", "tap1": "tap1",
               "icp0": rail(code & 1), "icp1": rail(code >> 1 & 1), "icp2": rail(code >> 2 & 1)}
    name = "preset" if preset else "filter"
    lines = [
        "hydex_cp and hydex_lf in preset, for the loop model" if preset else "hydex_lf as the loop sees it, for the loop model",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
        f"vpreset preset 0 {vdd if preset else 0}",
        "vtap0 tap0 0 dc 0",
        "vtap1 tap1 0 dc 0",
        "xbias vdd 0 vdd i_cp i_vco aux aux aux hydex_bias",
        "vaux vdd aux 0",
        instance("xcp", "hydex_cp", cp_ports, cp_nets),
        instance("xlf", "hydex_lf", lf_ports, lf_nets),
        "xvco vdd 0 tp tn vctrl " + " ".join(rail(band >> bit & 1) for bit in range(5)) + " i_vco vdd hydex_vco",
        "xcoil tp tn 0 hydex_coil",
    ]
    if not preset:
        lines += ["* A DC path to the lock voltage that is open at every measured frequency",
                  f"vlock lock 0 dc {vlock:.5f}",
                  "lbias lock vcp 1e6"]
    lines += ["iin 0 vcp dc 0 ac 1", ".control", "set num_threads=1"]
    if preset:
        for index, (tap0, tap1) in PRESET_TAPS.items():
            lines += [f"alter vtap0 dc={vdd * tap0}", f"alter vtap1 dc={vdd * tap1}", "op", "let tap = v(vcp)",
                      f'echo "tap_{index} = $&tap"', "destroy all"]
        lines += ["alter vtap0 dc=0", "alter vtap1 dc=0"]
    lines += [
        f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
        "let zr = real(v(vcp))",
        "let zi = imag(v(vcp))",
        "let tr = real(v(vctrl))",
        "let ti = imag(v(vctrl))",
        f"wrdata {name}.dat zr zi tr ti",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def network(values, s):
    """Impedance at vcp and transfer to vctrl of C1 with R1, C2, and R3 into C3."""
    r1, c1, c2, r3, c3 = values
    tail = r3 + 1 / (s * c3)
    impedance = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / tail)
    return impedance, 1 / (1 + s * r3 * c3)


def read_filter(path):
    """Frequency, impedance at vcp and transimpedance to vctrl of one ampere into vcp."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 8 or data.shape[0] < 50 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} is not an AC sweep of four vectors")
    if np.any(data[:, 0::2] != data[:, :1]):
        raise WaveformError(f"{path} has frequency columns that disagree")
    return data[:, 0], data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]


def fit_filter(frequency, impedance, transimpedance):
    """R1, C1, C2, R3 and C3 that best give the measured impedance and transfer, and the worst log error.

    The oscillator's varactors load vctrl through their channel, so the five-element network is not
    exact above a few MHz. It is fitted up to FIT_STOP_HZ and judged by the loop it gives
    (filter_agreement).
    """
    inside = frequency <= FIT_STOP_HZ
    frequency, impedance, transimpedance = frequency[inside], impedance[inside], transimpedance[inside]
    s = 2j * math.pi * frequency
    transfer = transimpedance / impedance
    names = list(PLAN_FILTER)

    def residuals(logs):
        model_z, model_t = network(np.exp(logs), s)
        parts = np.concatenate([np.log(model_z / impedance), np.log(model_t / transfer)])
        return np.concatenate([parts.real, parts.imag])

    start = np.log([PLAN_FILTER[name] for name in names])
    found = optimize.least_squares(residuals, start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not found.success:
        raise BenchError(f"the filter fit did not converge: {found.message}")
    return dict(zip(names, np.exp(found.x))), float(np.max(np.abs(residuals(found.x))))


def filter_agreement(params, frequency, transimpedance):
    """Bandwidth and peaking of the fitted loop less those of the loop on the measured filter."""
    s = 2j * math.pi * frequency
    gain = loop.pfd_gain(params) * transimpedance * loop.vco_gain(params) / (s * params.ratio)
    bandwidth, peaking = loop.sampled_figures(frequency, gain)
    bandwidth_error = loop.bandwidth_hz(params) / bandwidth - 1
    peaking_error = loop.peaking_db(params) - peaking
    if abs(bandwidth_error) > FILTER_BANDWIDTH_AGREEMENT or abs(peaking_error) > FILTER_PEAKING_AGREEMENT_DB:
        raise BenchError(f"the fitted filter gives {bandwidth_error:+.1%} of bandwidth and {peaking_error:+.2f} dB"
                         " of peaking against the measured sweep")
    return bandwidth_error, peaking_error


# MODEL

def loop_limits():
    """Bandwidth window of the specification, in Hz, so that the worse end can be told."""
    rows = tomllib.loads((spice.ROOT / "signoff/hydex.limits.toml").read_text())["spec"]
    named = {row["name"]: row for row in rows}
    return named["bandwidth_low"]["min"] * 1e6, named["bandwidth_high"]["max"] * 1e6


# SPREAD

def spread_ratios(folder):
    """Ratio word of hydex_spread for every fb cycle, from Icarus on the RTL."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not on PATH")
    sources = [spice.ROOT / "benches/spread_tb.sv", spice.ROOT / "rtl/hydex_spread.sv"]
    compiled = subprocess.run([tools["iverilog"], "-g2012", "-o", "spread.vvp"] + [str(path) for path in sources],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the spread logic: {compiled.stderr.strip()}")
    ran = subprocess.run([tools["vvp"], "-n", "spread.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "spread.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on the spread logic, see {folder / 'spread.log'}")
    return read_spread(folder / "spread.log")


def read_spread(path):
    ratios = []
    done = False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["RATIO"]:
            if len(words) != 4 or not all(word.isdigit() for word in words[1:]):
                raise WaveformError(f"{path}: unreadable line '{line}'")
            ratios.append(int(words[1]) + int(words[2]) / 2**20)
        elif words == ["DONE"]:
            done = True
    if not done or len(ratios) != SPREAD_CYCLES:
        state = "ended" if done else "cut short"
        raise WaveformError(f"{path}: {len(ratios)} ratio words of {SPREAD_CYCLES}, run {state}")
    return np.array(ratios)


def spread_peak_pct(ratios, params):
    """Deepest output frequency below the nominal ratio's, in percent, with the ratio word through H.

    The loop is sampled once a reference cycle. The modulator's own noise is left out, so this is
    the peak of the profile that the output follows.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < SPREAD_CYCLES or not np.all(np.isfinite(ratios)):
        raise BenchError(f"the spread profile needs {SPREAD_CYCLES} finite ratio words")
    numerator, _, characteristic = loop.closed_loop_polynomials(params)
    b, a = signal.bilinear(numerator, characteristic, fs=F_REF / loop.TIME_SCALE)
    output = signal.lfilter(b, a, ratios - NOMINAL_RATIO)
    return float(-output.min() / NOMINAL_RATIO * 100)


# CPU OF EACH DECK
DECK_CPU = {}


def spice_slots(jobs):
    """Semaphore that lets at most JOBS ngspice runs go at once, whatever the thread pools hold."""
    if not jobs.isdigit() or int(jobs) < 1:
        raise BenchError(f"HYDEX_SPICE_JOBS is '{jobs}', not a whole number of at least 1")
    return threading.BoundedSemaphore(int(jobs))


SPICE_SLOTS = spice_slots("2")


def simulate(deck, folder, name):
    with SPICE_SLOTS:
        cpu = spice.run(deck, folder, name=name)
    DECK_CPU[str(pathlib.Path(folder).name)] = cpu
    return cpu


# ECHOED FIGURES

ECHOED = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.M)


def echoed(path, names):
    """Values that a deck echoed as 'name = number', every one of NAMES present once and finite."""
    text = pathlib.Path(path).read_text(errors="replace")
    found = {}
    for name, value in ECHOED.findall(text):
        if name in found:
            raise WaveformError(f"{path} echoes {name} twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise WaveformError(f"{path} echoes no {name}")
        try:
            values[name] = float(found[name])
        except ValueError:
            raise WaveformError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(values[name]):
            raise WaveformError(f"{path}: {name} is {values[name]}")
    return values


def bits(name, count, value):
    return {f"{name}{bit}": value >> bit & 1 for bit in range(count)}


def alter_lines(levels, vdd):
    return [f"alter v{name} dc={vdd if level else 0}" for name, level in levels.items()]


# PFD INPUT LOADS
# hydex_pfd's ref pin drives a flip-flop's clock and the wide register's delay chain, its fb pin a
# flip-flop's clock. Those kit cells stand for the PFD on a clock net, because the whole PFD's
# latches leave every operating point to gmin stepping.

def pfd_pin_loads(net, pin):
    lines = [f"xpfd_{pin}_ff {pin}_q {pin}_qn {net} vdd vdd vdd 0 sg13g2_dfrbp_1"]
    if pin == "ref":
        lines.append(f"xpfd_{pin}_late {pin}_late {net} vdd 0 sg13g2_dlygate4sd3_1")
    return lines


# DELAY LINE
# Codes around the rest code and across the range, enough for the end-point LSB and the bow.
DLINE_CODES = (0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63)
DLINE_TOP = 63
DLINE_EDGE_S = 0.3e-9
DLINE_STOP_S = 1.2e-9


def dline_deck(vdd, codes, ports):
    """Delay line from the pad buffer into the PFD's ref input and the sampler's strobe."""
    lines = [
        "hydex_dline delay over its code for the loop model",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
        f"vref refsrc 0 pulse({vdd} 0 {DLINE_EDGE_S:.4e} 100p 100p 3.9n 8n)",
        "rref refsrc refpad 200",
        "xpad ref refpad vdd 0 sg13g2_inv_4",
        "xfbdrv fb vdd vdd 0 sg13g2_inv_1",
    ]
    lines += controls([f"code{bit}" for bit in range(6)] + [f"trim{bit}" for bit in range(5)], {"trim4": 1}, vdd)
    lines += [
        instance("xdut", "hydex_dline", ports["hydex_dline"],
                 dict({"vdd": "vdd", "vss": "0", "in": "ref", "out": "ref_d"}, **{f"code{b}": f"code{b}" for b in range(6)})),
        *pfd_pin_loads("ref_d", "ref"),
        instance("xsampler", "hydex_sampler", ports["hydex_sampler"],
                 dict({"vdd": "vdd", "vss": "0", "clk": "ref_d", "dp": "fb", "dn": "sampler_ref", "q": "q",
                       "qb": "qb"}, **{f"trim{b}": f"trim{b}" for b in range(5)})),
        "xcw_refd ref_d 0 cparasitic c=8f",
        "* the sampler's latch starts decided, or every operating point creeps through gmin stepping",
        ".ic v(q)=0",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
    ]
    for code in codes:
        lines += alter_lines(bits("code", 6, code), vdd)
        lines += [f"tran 2p {DLINE_STOP_S:.4e}",
                  f"meas tran delay trig v(ref) val={vdd / 2} rise=1 targ v(ref_d) val={vdd / 2} rise=1",
                  f'echo "delay_{code} = $&delay"', "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def dline_figures(delays):
    """Delay at code 0, end-point LSB and the parabolic bow at mid code, from the delays of some codes.

    The model delays code c by delay0 + lsb (c + inl (1 - x^2)) with x = (c - 31.5) / 31.5, so
    the bow is fitted by least squares to the measured codes' departures from the end-point line.
    """
    if 0 not in delays or DLINE_TOP not in delays or len(delays) < 4:
        raise BenchError(f"the delay line needs codes 0, {DLINE_TOP} and two more, not {sorted(delays)}")
    codes = np.array(sorted(delays))
    values = np.array([delays[code] for code in codes])
    if np.any(np.diff(values) <= 0):
        raise BenchError(f"the delay does not rise with the code: {dict(zip(codes.tolist(), values.tolist()))}")
    lsb = (delays[DLINE_TOP] - delays[0]) / DLINE_TOP
    departure = (values - values[0]) / lsb - codes
    x = (codes - DLINE_TOP / 2) / (DLINE_TOP / 2)
    bow = 1 - x**2
    inl = float(np.dot(departure, bow) / np.dot(bow, bow))
    steps = {int(code): (delays[code + 1] - delays[code]) / lsb - 1 for code in codes if code + 1 in delays}
    return {"delay0": float(delays[0]), "lsb": float(lsb), "inl_lsb": inl,
            "dnl_lsb": max((abs(value) for value in steps.values()), default=math.nan),
            "fit_error_lsb": float(np.max(np.abs(departure - inl * bow)))}


# SAMPLER
SAMPLER_TRIMS = (0, 16, 31)
SAMPLER_LEAD_S = 100e-12      # bisection bracket on each side of the strobe
SAMPLER_STEPS = 9             # 0.4 ps bracket at the end
SAMPLER_STOP_S = 1.6e-9
SAMPLER_TRIM_STOP_S = 1.0e-9  # the trim runs time fb alone, which starts at 0.1 ns
SAMPLER_Q_AT_S = 1.55e-9
NOISE_BAND_HZ = (1e3, 1e11)
BOLTZMANN = 1.380649e-23


def sampler_deck(vdd, ports):
    """Sampler strobed by ref_d from the delay line at code 32, fb from a kit inverter.

    The trim runs time fb through the sampler's own edge buffer to the comparator's input. The
    bisection then finds the fb lead at which the decision flips at trim 16, and every run echoes its
    lead, decision, resolution and clock-to-q. The reference node's noise comes from .noise with
    the comparator precharged.
    """
    half = vdd / 2
    lines = [
        "hydex_sampler offset, trim, regeneration and noise for the loop model",
        spice.header_and_cells(kit_cells=True),
        ".param fb_start=0.45n",
        ".param trim0=0 trim1=0 trim2=0 trim3=0 trim4=1",
        "* the AC value only names the supply as the noise analysis's input",
        "vsup vdd 0 dc {vdd} ac 1",
        f"vref refsrc 0 pulse({vdd} 0 0.2n 100p 100p 3.9n 8n)",
        "rref refsrc refpad 200",
        "xpad ref refpad vdd 0 sg13g2_inv_4",
    ]
    lines += controls([f"code{bit}" for bit in range(6)], {"code5": 1}, vdd)
    for bit in range(5):
        lines += [f"vtrim{bit} trim{bit}_src 0 dc {{trim{bit}*vdd}}", f"xrtrim{bit} trim{bit}_src trim{bit} 0 rppd w=1u l=3u b=0"]
    lines += [
        instance("xdline", "hydex_dline", ports["hydex_dline"],
                 dict({"vdd": "vdd", "vss": "0", "in": "ref", "out": "clk"}, **{f"code{b}": f"code{b}" for b in range(6)})),
        *pfd_pin_loads("clk", "ref"),
        *pfd_pin_loads("fb", "fb"),
        "* fb from the divider's last cell as a kit inverter behind 200 ohm",
        "vfb fbsrc 0 pulse({vdd} 0 {fb_start} 100p 100p 4n 16n)",
        "rfb fbsrc fbdrv 200",
        "xfbdrv fb fbdrv vdd 0 sg13g2_inv_2",
        "xcw_fb fb 0 cparasitic c=8f",
        instance("xdut", "hydex_sampler", ports["hydex_sampler"],
                 dict({"vdd": "vdd", "vss": "0", "clk": "clk", "dp": "fb", "dn": "sampler_ref", "q": "q", "qb": "qb"},
                      **{f"trim{b}": f"trim{b}" for b in range(5)})),
        "* the monitor's decision register on q and its complement",
        "xlogic_q lq lqn clk q vdd vdd 0 sg13g2_dfrbp_1",
        "xlogic_qb lqb lqbn clk qb vdd vdd 0 sg13g2_dfrbp_1",
        ".ic v(q)=0",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"noise v(sampler_ref) vsup dec 10 {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
        "setplot noise2",
        "let reference_noise = onoise_total",
        'echo "reference_noise_v = $&reference_noise"',
        "destroy all",
    ]

    # TRIM
    for trim in SAMPLER_TRIMS:
        lines += [f"alterparam trim{bit}={trim >> bit & 1}" for bit in range(5)]
        lines += ["alterparam fb_start=0.1n", "reset", f"tran 2p {SAMPLER_TRIM_STOP_S}",
                  f"meas tran tdp when v(fb)={half} rise=1",
                  f"meas tran tin when v(xdut.fb_i)={half} rise=1",
                  f"meas tran tin_low when v(xdut.fb_i)={half - 0.1 * vdd} rise=1",
                  f"meas tran tin_high when v(xdut.fb_i)={half + 0.1 * vdd} rise=1",
                  f"let slew = {0.2 * vdd} / (tin_high - tin_low)",
                  "let buffer = tin - tdp",
                  f'echo "buffer_{trim} = $&buffer"',
                  f'echo "slew_{trim} = $&slew"',
                  "destroy all"]
    lines += [f"alterparam trim{bit}={16 >> bit & 1}" for bit in range(5)]

    # STROBE POSITION
    # Vectors that outlive a run sit in the const plot and are set by index, as a plain let
    # would make a new one in the run's own plot.
    lines += ["setplot const", "let zero_start = 0", "let start_one = 0", "let start_zero = 0", "let start = 0",
              "let run = 0",
              "alterparam fb_start=0.45n", "reset", f"tran 2p {SAMPLER_STOP_S}",
              f"meas tran tclk when v(clk)={half} rise=1",
              f"meas tran tfb when v(fb)={half} rise=1",
              "let zero_start[0] = 0.45e-9 + tclk - tfb",
              "destroy all"]

    # BISECTION
    # lead = tclk - tfb, so an earlier fb start is a larger lead. Runs 0 and 1 are the bracket's ends.
    run_lines = [
        "alterparam fb_start = $&start",
        "reset",
        f"tran 2p {SAMPLER_STOP_S}",
        f"meas tran tclk when v(clk)={half} rise=1",
        f"meas tran tfb when v(fb)={half} rise=1",
        "let split = abs(v(xdut.sense_p) - v(xdut.sense_n))",
        "let window = tclk - 20e-12",
        f"meas tran tsplit when split={half} rise=1 from=$&window",
        f"meas tran qend find v(q) at={SAMPLER_Q_AT_S}",
        f"let decided = qend gt {half}",
        "let lead = tclk - tfb",
        "let resolve = tsplit - tclk",
        'echo "lead_$&run = $&lead"',
        'echo "decision_$&run = $&decided"',
        'echo "resolve_$&run = $&resolve"',
    ]
    lines += [f"let start[0] = zero_start - {SAMPLER_LEAD_S}"] + run_lines + [
        f"meas tran tq when v(q)={half} rise=1",
        "let clkq = tq - tclk",
        'echo "clk_q = $&clkq"',
        "destroy all",
        "let run[0] = 1",
        f"let start[0] = zero_start + {SAMPLER_LEAD_S}",
    ] + run_lines + [
        "destroy all",
        f"let start_one[0] = zero_start - {SAMPLER_LEAD_S}",
        f"let start_zero[0] = zero_start + {SAMPLER_LEAD_S}",
        "let run[0] = 2",
        f"while run < {SAMPLER_STEPS + 2}",
        "  let start[0] = (start_one + start_zero)/2",
    ] + ["  " + line for line in run_lines] + [
        "  if decided",
        "    let start_one[0] = start",
        "  else",
        "    let start_zero[0] = start",
        "  end",
        "  destroy all",
        "  let run[0] = run + 1",
        "end",
    ]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def sampler_figures(values):
    """Offset, trim step, clock-to-q, regeneration, aperture and decision noise from the sampler deck."""
    step = (values["buffer_31"] - values["buffer_0"]) / 31
    if not step > 0:
        raise BenchError(f"trim 31 does not delay fb against trim 0 ({step * 1e12:.3f} ps a step)")
    runs = SAMPLER_STEPS + 2
    leads = np.array([values[f"lead_{run}"] for run in range(runs)])
    decisions = np.array([values[f"decision_{run}"] for run in range(runs)])
    resolves = np.array([values[f"resolve_{run}"] for run in range(runs)])
    if not np.all(np.isin(decisions, (0, 1))):
        raise BenchError(f"sampler decisions {decisions} are not 0 or 1")
    if decisions[0] != 1 or decisions[1] != 0:
        raise BenchError(f"the sampler does not flip within {SAMPLER_LEAD_S * 1e12:.0f} ps of the strobe")
    ones, zeros = leads[decisions == 1], leads[decisions == 0]
    if ones.min() <= zeros.max():
        raise BenchError("the sampler's decisions are not monotonic in fb's lead")
    offset = (ones.min() + zeros.max()) / 2

    # Regeneration: the resolution time grows as tau ln(1 / distance) near the balance point. The
    # last runs sit within a few brackets of it, where the offset's own error dominates their
    # distance, so they are left out.
    bracket = ones.min() - zeros.max()
    distance = np.abs(leads - offset)
    use = (np.arange(runs) >= 2) & (distance > 4 * bracket)
    if np.count_nonzero(use) < 3:
        raise BenchError("too few bisection runs away from the balance point to time the regeneration")
    slope, intercept = np.polyfit(np.log(distance[use]), resolves[use], 1)
    tau = -slope
    if not tau > 0:
        raise BenchError(f"the resolution time does not grow towards the balance point (tau {tau:.3g} s)")
    available = T_REF - values["clk_q"]
    aperture = 2 * math.exp((intercept - available) / tau)
    slew = values["slew_16"]
    if not slew > 0:
        raise BenchError(f"the comparator input does not rise at trim 16 (slew {slew:.3g} V/s)")
    return {
        "offset": float(offset),
        "trim": float(step),
        "trim_range": float(values["buffer_31"] - values["buffer_0"]),
        "clk_q": values["clk_q"],
        "tau": float(tau),
        "aperture": float(aperture),
        "sigma": values["reference_noise_v"] / slew,
        "bracket": float(bracket),
    }


def sampler_names():
    names = ["reference_noise_v", "clk_q"] + [f"{kind}_{trim}" for trim in SAMPLER_TRIMS for kind in ("buffer", "slew")]
    return names + [f"{kind}_{run}" for run in range(SAMPLER_STEPS + 2) for kind in ("lead", "decision", "resolve")]


# PHASE DETECTOR
PFD_WIDE_OFFSET_S = 3e-9      # fb late in the second cycle, past the wide threshold
PFD_STEP_S = 20e-12           # every figure within 0.5% of its value at 10 ps


def pfd_deck(vdd, ports):
    """PFD driven by kit inverters, loaded by the pump. Cycle 1 has coincident edges, cycle 2 a late fb."""
    half = vdd / 2
    first = 0.5e-9
    late = first + T_REF + PFD_WIDE_OFFSET_S
    fb_points = [(0, 0), (first, 0), (first + 30e-12, 1), (first + 3e-9, 1), (first + 3e-9 + 30e-12, 0),
                 (late, 0), (late + 30e-12, 1), (late + 3e-9, 1), (late + 3e-9 + 30e-12, 0)]
    fb_pwl = " ".join(f"{time:.4e} {level * vdd:g}" for time, level in fb_points)
    lines = [
        "hydex_pfd reset, wide threshold and wide register timing for the loop model",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
        *pfd_and_pump(f"pulse(0 {vdd} {first:.4e} 30p 30p 4n {T_REF:.4e})", f"pwl({fb_pwl})", ICP_NOMINAL_CODE,
                      ports),
        f"vvcp vcp 0 dc {half}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran {PFD_STEP_S:g} {late + 1.5e-9:.4e}",
        f"meas tran up_rise when v(up)={half} rise=1",
        f"meas tran up_fall when v(up)={half} fall=1",
        f"meas tran dn_rise when v(dn)={half} rise=1",
        f"meas tran dn_fall when v(dn)={half} fall=1",
        f"meas tran any_rise when v(xpfd.any)={half} rise=1 from={first + T_REF - 1e-9:.4e}",
        f"meas tran det_rise when v(xpfd.det)={half} rise=1 from={first + T_REF - 1e-9:.4e}",
        f"meas tran ref_rise when v(ref)={half} rise=1 from={first + T_REF - 1e-9:.4e}",
        f"meas tran late_rise when v(xpfd.ref_late)={half} rise=1 from={first + T_REF - 1e-9:.4e}",
        "* the wide register takes seen at the next reference, so seen itself is checked",
        f"meas tran wide_after find v(xpfd.seen) at={late + 1.4e-9:.4e}",
        "let up_width = up_fall - up_rise",
        "let dn_width = dn_fall - dn_rise",
        "let wide_delay = det_rise - any_rise",
        "let sample_delay = late_rise - ref_rise",
        'echo "up_width = $&up_width"',
        'echo "dn_width = $&dn_width"',
        'echo "wide_delay = $&wide_delay"',
        'echo "sample_delay = $&sample_delay"',
        'echo "wide_after = $&wide_after"',
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def pfd_figures(values, vdd):
    if values["wide_after"] < vdd / 2:
        raise BenchError(f"a {PFD_WIDE_OFFSET_S * 1e9:.1f} ns pulse did not set the wide flag's seen latch")
    for name in ("up_width", "dn_width", "wide_delay", "sample_delay"):
        if not values[name] > 0:
            raise BenchError(f"PFD {name} is {values[name]:.3g} s")
    return {"reset": (values["up_width"] + values["dn_width"]) / 2, "wide": values["wide_delay"],
            "wide_sample": values["sample_delay"]}


# BIAS START
BIAS_EN_S = 0.2e-6
BIAS_STOP_S = 1.2e-6


def bias_deck(vdd, ports):
    """Bias enabled through an inverter, each output into a diode-connected PMOS like its mirror."""
    lines = [
        "hydex_bias start-up for the loop model",
        spice.header_and_cells(),
        "vsup vdd 0 {vdd}",
        f"ven_in enin 0 pulse(0 {vdd} {BIAS_EN_S:.4e} 1n 1n 10u 20u)",
        "rven enin enin_r 1k",
        "xinvp en_b enin_r vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xinvn en_b enin_r 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        "xinv2p en en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u",
        "xinv2n en en_b 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u",
        instance("xdut", "hydex_bias", ports["hydex_bias"],
                 {"vdd": "vdd", "vss": "0", "en": "en", "i_cp": "cp", "i_vco": "vco", "i_cml1": "cml1",
                  "i_cml2": "cml2", "i_buf": "buf"}),
        "vmcp vdd acp 0",
        "xlcp cp cp acp vdd sg13_lv_pmos w=14u l=1u ng=7 ad=2.38p as=2.38p pd=28.7u ps=28.7u",
        "vmvco vdd avco 0",
        "xlvco vco vco avco vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.2p as=3.2p pd=10.4u ps=10.4u",
        "vmcml1 vdd acml1 0",
        "xlcml1 cml1 cml1 acml1 vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u",
        "vmcml2 vdd acml2 0",
        "xlcml2 cml2 cml2 acml2 vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u",
        "vmbuf vdd abuf 0",
        "xlbuf buf buf abuf vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 0.5n {BIAS_STOP_S:.4e}",
        f"meas tran final avg i(vmvco) from={BIAS_STOP_S - 0.1e-6:.4e} to={BIAS_STOP_S:.4e}",
        f"meas tran en_rise when v(en)={vdd / 2} rise=1",
        "let target = 0.9*final",
        "meas tran ready when i(vmvco)=$&target rise=1",
        "let start = ready - en_rise",
        'echo "bias_start = $&start"',
        'echo "bias_final = $&final"',
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


# OSCILLATOR START
# The tank starts from a 1 mV kick. Its growth rate carries the start back to the thermal level,
# because a noiseless run would otherwise start only from the kick.
START_KICK_V = 1e-3
START_STOP_S = 30e-9  # the swing grows with a 2.8 ns time constant at ss_1v14_105C
COIL_H = 1.5e-9


def vco_start_deck(vdd, band):
    deck = oscillator_deck(vdd, band, [vdd / 2])
    deck = deck.replace(f".ic v(tp)={vdd / 2 + 0.1:.4f} v(tn)={vdd / 2 - 0.1:.4f}",
                        f".ic v(tp)={vdd / 2 + START_KICK_V / 2:.5f} v(tn)={vdd / 2 - START_KICK_V / 2:.5f}")
    deck = deck.replace(f"tran {STEP_S} {STOP_S} 0 {STEP_S}", f"tran {STEP_S} {START_STOP_S} 0 {STEP_S}")
    deck = deck.replace("wrdata point0.dat", "wrdata start.dat")
    kicked = f".ic v(tp)={vdd / 2 + START_KICK_V / 2:.5f}"
    if "start.dat" not in deck or f"tran {STEP_S} {START_STOP_S} " not in deck or kicked not in deck:
        raise BenchError("the oscillator deck no longer has the lines that the start deck changes")
    return deck.replace("hydex_vco tuning points for the loop model", "hydex_vco start from a small kick")


def envelope(time, difference):
    """Peak of |difference| in each half cycle, at the time of the peak."""
    magnitude = np.abs(difference)
    inner = (magnitude[1:-1] >= magnitude[:-2]) & (magnitude[1:-1] > magnitude[2:])
    index = np.nonzero(inner)[0] + 1
    return time[index], magnitude[index]


def start_time(time, difference, frequency, temperature_c):
    """Start time from thermal noise to 90% of the final swing, and the growth time constant."""
    times, peaks = envelope(time, difference)
    if peaks.size < 20:
        raise WaveformError("the tank did not oscillate in the start run")
    final = float(np.median(peaks[times > times[-1] - 3e-9]))
    reached = np.nonzero(peaks >= 0.9 * final)[0]
    if reached.size == 0 or times[reached[0]] > times[-1] - 3e-9:
        raise WaveformError("the tank did not settle in the start run")
    growing = (peaks > 2 * peaks[0]) & (peaks < 0.3 * final) & (times < times[reached[0]])
    if np.count_nonzero(growing) < 4:
        raise WaveformError("too few cycles of exponential growth in the start run")
    rate, log_start = np.polyfit(times[growing], np.log(peaks[growing]), 1)
    if not rate > 0:
        raise WaveformError("the tank swing does not grow in the start run")
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * COIL_H)
    thermal = math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)
    return float(times[reached[0]] + math.log(math.exp(log_start) / thermal) / rate), float(1 / rate)


# DIVIDER
DIVIDER_RATIO = NOMINAL_RATIO
DIVIDER_RESET_S = 3e-9


def divider_deck(vdd, frequency, ports):
    """hydex_div on tank-level sines behind 100 ohm, released from reset, at a fixed ratio."""
    step = 1 / frequency / 50
    # the first edge comes about 1 ns after the release, then two whole periods
    stop = DIVIDER_RESET_S + 2 * DIVIDER_RATIO / frequency + 2.5e-9
    lines = [
        "hydex_div latency and fb high time for the loop model",
        spice.header_and_cells(kit_cells=True),
        f'.include "{spice.ROOT / "spice" / "hydex_div.sp"}"',
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias",
        "* tank levels, 0.38 V peak a side on 0.46 V",
        f"vtp tp_src 0 sin(0.46 0.38 {frequency:.6e})",
        f"vtn tn_src 0 sin(0.46 -0.38 {frequency:.6e})",
        "rtp tp_src inp 100",
        "rtn tn_src inn 100",
        "xcw_inp inp 0 cparasitic c=12f",
        "xcw_inn inn 0 cparasitic c=12f",
        f"vrst rst_src 0 pwl(0 {vdd} {DIVIDER_RESET_S - 0.1e-9:.4e} {vdd} {DIVIDER_RESET_S:.4e} 0)",
        "rrst rst_src rst_r 200",
        "xrstbuf rst rst_r vdd 0 sg13g2_buf_1",
    ]
    lines += controls([f"p{bit}" for bit in range(4)], bits("p", 4, DIVIDER_RATIO - 16), vdd)
    lines += [
        "xdiv vdd 0 inp inn fb p0 p1 p2 p3 rst i_cml1 i_cml2 hydex_div",
        "* fb into the PFD, the sampler, the modulator's kit buffer and its wire",
        "xrefdrv ref vdd vdd 0 sg13g2_inv_1",
        *pfd_pin_loads("fb", "fb"),
        instance("xsampler", "hydex_sampler", ports["hydex_sampler"],
                 dict({"vdd": "vdd", "vss": "0", "clk": "ref", "dp": "fb", "dn": "sampler_ref", "q": "q", "qb": "qb"},
                      **{f"trim{b}": ("vdd" if b == 4 else "0") for b in range(5)})),
        "xmash mash_clk fb vdd 0 sg13g2_buf_1",
        "xcw_fb fb 0 cparasitic c=8f",
        ".ic v(q)=0",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"meas tran released when v(rst)={vdd / 2} fall=1",
        f"meas tran fb_rise when v(fb)={vdd / 2} rise=1 from=$&released",
        f"meas tran fb_fall when v(fb)={vdd / 2} fall=1 from=$&fb_rise",
        f"meas tran fb_next when v(fb)={vdd / 2} rise=2 from=$&released",
        f"meas tran fb_last when v(fb)={vdd / 2} rise=3 from=$&released",
        'echo "released = $&released"',
        'echo "fb_rise = $&fb_rise"',
        'echo "fb_fall = $&fb_fall"',
        'echo "fb_next = $&fb_next"',
        'echo "fb_last = $&fb_last"',
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def divider_figures(values, frequency):
    """Latency of the steady fb train behind the restart's count, and the fb high time.

    The model's fb rises a latency after each whole count of the ratio since the release of the
    restart. The transistor divider's steady train is taken from its second and third edges and
    brought back to the release modulo one period. Its first edge after the release is reported
    apart, because it can come early while the cells leave their reset state.
    """
    period = DIVIDER_RATIO / frequency
    counted = (values["fb_last"] - values["fb_next"]) * frequency
    if abs(counted - DIVIDER_RATIO) > 0.05:
        raise BenchError(f"the divider counted {counted:.3f} input cycles, not {DIVIDER_RATIO}")
    latency = (values["fb_next"] - values["released"]) % period
    high = values["fb_fall"] - values["fb_rise"]
    if not 0 < high < period:
        raise BenchError(f"fb high time {high * 1e9:.3f} ns is impossible")
    return {"latency": float(latency), "high": float(high), "first_edge": float(values["fb_rise"] - values["released"])}


# PUMP LEAKAGE AND HEADROOM
# Leakage from static settings with vcp held: neither current, then hold. A current held on for
# good leaves the replica amplifier off its pulsed balance (at typical the static currents read
# 150% of mismatch, and the net current with both on jumped by 0.5 mA across vdd/2), so the
# headroom comes from pulsed runs with vcp at the ends of the control window instead.
def pump_static_deck(vdd, vcp, code, ports):
    names = [f"icp{bit}" for bit in range(3)] + ["up", "upb", "dn", "dnb", "hold", "preset", "tap0", "tap1"]
    nets = {name: name for name in names}
    nets.update({"vdd": "vdd", "vss": "0", "i_cp": "i_cp", "vcp": "vcp"})
    lines = [
        "hydex_cp leakage for the loop model",
        spice.header_and_cells(),
        "vsup vdd 0 {vdd}",
        "xbias vdd 0 vdd i_cp aux aux aux aux hydex_bias",
        "vaux vdd aux 0",
        instance("xcp", "hydex_cp", ports["hydex_cp"], nets),
        f"vvcp vcp 0 dc {vcp:.5f}",
    ]
    lines += controls(names, {"upb": 1, "dnb": 1}, vdd)
    lines += [".control", "set num_threads=1"]
    lines += alter_lines(dict(bits("icp", 3, code), up=0, upb=1, dn=0, dnb=1), vdd)
    lines += ["op", "let current = i(vvcp)", 'echo "leak = $&current"', "destroy all"]
    lines += alter_lines(dict(up=1, upb=0, dn=1, dnb=0, hold=1), vdd)
    lines += ["op", "let current = i(vvcp)", 'echo "leak_hold = $&current"', "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def headroom(at_lock, at_low, at_high):
    """Headroom for the model: the control window's margin, as long as the pulsed current still flows
    at both of the window's ends. The model's UP and DN then stop only outside the window, and the
    droop inside it is printed, not modelled."""
    for name, value in (("vctrl_min", at_low), ("vctrl_max", at_high)):
        if not value > 0:
            raise BenchError(f"the pump gives no current at {name} ({value / at_lock:.0%} of its lock current)")
    return WINDOW_MARGIN


def pump_static_names():
    return ["leak", "leak_hold"]


# PRESET
PRESET_TAPS = {0: (0, 0), 1: (1, 0), 2: (0, 1)}   # cp_tap_v_K: tap 00, 01 and 10 as (tap0, tap1)


def fit_preset(frequency, impedance, parts):
    """Resistance in series with C1 and the ladder's resistance to its tap, the other parts held."""
    inside = frequency <= FIT_STOP_HZ
    s = 2j * math.pi * frequency[inside]
    measured = impedance[inside]

    def model(logs):
        series, ladder = np.exp(logs)
        admittance = (1 / (series + 1 / (s * parts["c1"])) + s * parts["c2"]
                      + 1 / (parts["r3"] + 1 / (s * parts["c3"])) + 1 / ladder)
        return 1 / admittance

    def residuals(logs):
        error = np.log(model(logs) / measured)
        return np.concatenate([error.real, error.imag])

    found = optimize.least_squares(residuals, np.log([300.0, 1500.0]), xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise BenchError(f"the preset fit did not converge: {found.message}")
    series, ladder = np.exp(found.x)
    return float(series), float(ladder), float(np.max(np.abs(residuals(found.x))))


# BAND TABLE
# 1 / f^2 of an LC tank is its capacitance over a constant: a fixed part, one weight for each
# bank bit, and the varactors' part, which depends on vctrl alone. The chosen band gives the
# varactor curve, bands along the search and at the ends give the bit weights.

def extra_points(band, vdd):
    """Bands and control voltages measured beyond the search and the chosen band's curve."""
    ends = [WINDOW_MARGIN, vdd - WINDOW_MARGIN]
    points = {each: [vdd / 2] for each in (0, bandsearch.BANDS - 1)}
    for each in (band - 1, band + 1):
        if 0 <= each < bandsearch.BANDS:
            points[each] = points.get(each, []) + ends
    points.pop(band, None)
    return points


def tank_table(points, band, vdd):
    """Frequency of every band at the chosen band's control voltages, and the fit's worst error in Hz.

    POINTS maps (band, vctrl) to measured frequency. The chosen band's own row is the measurement.
    """
    volts = sorted({vctrl for (each, vctrl) in points if each == band})
    mid = round(vdd / 2, 5)
    if mid not in volts or len(volts) < 2 or len(volts) > 32:
        raise BenchError(f"the chosen band needs 2 to 32 control voltages including vdd/2, not {volts}")
    others = [vctrl for vctrl in volts if vctrl != mid]
    rows, targets, keys = [], [], []
    for (each, vctrl), frequency in sorted(points.items()):
        if vctrl not in volts:
            continue
        row = [1.0] + [float(each >> bit & 1) for bit in range(5)] + [float(vctrl == other) for other in others]
        rows.append(row)
        targets.append(1e18 / frequency**2)
        keys.append((each, vctrl))
    rows, targets = np.array(rows), np.array(targets)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise BenchError("the measured bands do not fix every bank bit's weight")
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    fitted = 1e9 / np.sqrt(rows @ solution)
    error = max(abs(fitted[k] - points[key]) for k, key in enumerate(keys))

    table = np.zeros((bandsearch.BANDS, len(volts)))
    for each in range(bandsearch.BANDS):
        for column, vctrl in enumerate(volts):
            row = [1.0] + [float(each >> bit & 1) for bit in range(5)] + [float(vctrl == other) for other in others]
            table[each, column] = 1e9 / math.sqrt(float(np.dot(row, solution)))
    table[band] = [points[(band, vctrl)] for vctrl in volts]
    if np.any(np.diff(table, axis=1) <= 0):
        raise BenchError("a band of the fitted table does not rise with vctrl")
    return np.array(volts), table, float(error)


def table_slope(volts, row, frequency):
    """Control voltage where ROW reaches FREQUENCY and the curve's slope there, on a monotone spline."""
    spline = interpolate.PchipInterpolator(volts, row)
    if not row[0] <= frequency <= row[-1]:
        raise BenchError(f"the locked band runs {row[0] / 1e9:.4f} to {row[-1] / 1e9:.4f} GHz, "
                         f"which misses {frequency / 1e9:.4f} GHz")
    vctrl = optimize.brentq(lambda v: float(spline(v)) - frequency, volts[0], volts[-1], xtol=1e-9)
    return float(vctrl), float(spline.derivative()(vctrl))


# REAL-NUMBER MODEL PARAMETERS
# Names as the models read them through hydex_param_pkg.

def model_parameters(vdd, blocks, parts, volts, table):
    values = {
        "vdd": vdd,
        "bias_start_ns": blocks["bias_start"] * 1e9,
        "dline_delay0_ps": blocks["dline"]["delay0"] * 1e12,
        "dline_lsb_ps": blocks["dline"]["lsb"] * 1e12,
        "dline_inl_lsb": blocks["dline"]["inl_lsb"],
        "sampler_offset_ps": blocks["sampler"]["offset"] * 1e12,
        "sampler_trim_ps": blocks["sampler"]["trim"] * 1e12,
        "sampler_aperture_ps": blocks["sampler"]["aperture"] * 1e12,
        "sampler_sigma_ps": blocks["sampler"]["sigma"] * 1e12,
        "sampler_clk_q_ps": blocks["sampler"]["clk_q"] * 1e12,
        "sampler_seed": 1,
        "pfd_reset_ps": blocks["pfd"]["reset"] * 1e12,
        "pfd_wide_ns": blocks["pfd"]["wide"] * 1e9,
        "pfd_wide_sample_ns": blocks["pfd"]["wide_sample"] * 1e9,
        "icp_ua": blocks["icp"] * 1e6,
    }
    values.update({f"icp_trim_{code}": ratio for code, ratio in blocks["pump"]["trims"].items()})
    values.update({
        "cp_mismatch_pct": blocks["pump"]["mismatch_pct"],
        "cp_leak_na": blocks["pump"]["leak"] * 1e9,
    })
    values.update({f"cp_tap_v_{index}": blocks["taps"][index] for index in sorted(PRESET_TAPS)})
    values.update({f"cp_q_ps_{k}": float(phase) for k, phase in enumerate(blocks["pump"]["curve_ps"])})
    values.update({f"cp_q_fc_{k}": float(charge) for k, charge in enumerate(blocks["pump"]["curve_fc"])})
    values.update({
        "cp_preset_kohm": blocks["ladder"] / 1e3,
        "cp_headroom_v": blocks["headroom"],
        "cp_q_points": len(blocks["pump"]["curve_ps"]),
        "cp_q_code": blocks["pump"]["curve_code"],
        "lf_r1_kohm": parts["r1"] / 1e3,
        "lf_c1_pf": parts["c1"] * 1e12,
        "lf_c2_pf": parts["c2"] * 1e12,
        "lf_r3_kohm": parts["r3"] / 1e3,
        "lf_c3_pf": parts["c3"] * 1e12,
        "lf_rsw_kohm": blocks["switch"] / 1e3,
        "vco_start_ns": blocks["vco_start"] * 1e9,
        "vco_points": len(volts),
    })
    values.update({f"vco_v_{k}": float(vctrl) for k, vctrl in enumerate(volts)})
    values.update({f"vco_ghz_{band}_{k}": float(table[band, k]) / 1e9
                   for band in range(table.shape[0]) for k in range(len(volts))})
    values.update({"div_latency_ns": blocks["divider"]["latency"] * 1e9, "div_high_ns": blocks["divider"]["high"] * 1e9})
    return values


def write_parameters(path, values, notes=()):
    lines = [f"# {note}" for note in notes]
    for name, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not math.isfinite(value):
            raise BenchError(f"model parameter {name} = {value} can't be written")
        lines.append(f"{name} {value:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUN
# The real-number models close around the RTL in Icarus, as the logic testbench compiles them.
RELOCK_PHASES = 8
FIGURE = re.compile(r"^FIGURE ([a-z][a-z0-9_]*) (\S+)$", re.M)
MONITOR_LINE = re.compile(r"^MON (MON_[IQ][0-2]) (-?\d+)$", re.M)
TB_ERROR = re.compile(r"^(TB ERROR|MODEL ERROR).*$", re.M)


def compile_model(folder):
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not on PATH")
    sources = [spice.ROOT / "model/hydex_param_pkg.sv"]
    sources += sorted(path for path in (spice.ROOT / "model").glob("*.sv") if path.name != "hydex_param_pkg.sv")
    sources += sorted((spice.ROOT / "rtl").glob("*.sv"))
    sources += [spice.ROOT / "benches/model/hydex_model_tb.sv"]
    command = [tools["iverilog"], "-g2012", "-I", str(spice.ROOT / "benches"), "-s", "hydex_model_tb", "-o", "model.vvp"]
    compiled = subprocess.run(command + [str(path) for path in sources], cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the model and RTL, see {folder / 'compile.log'}")
    return tools["vvp"]


def run_model(vvp, folder, params, case, extra=(), name=None):
    log = folder / f"{name or case}.log"
    with open(log, "w") as out:
        ran = subprocess.run([vvp, "-n", "model.vvp", f"+params={params}", f"+case={case}", *extra], cwd=folder,
                             stdout=out, stderr=subprocess.STDOUT)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited {ran.returncode} on the {name or case} run, see {log}")
    return read_model_log(log)


def read_model_log(path):
    """Figures and monitor registers of a model run. An error line or a missing DONE fails the run."""
    text = pathlib.Path(path).read_text(errors="replace")
    error = TB_ERROR.search(text)
    if error:
        raise BenchError(f"{path}: {error.group(0)}")
    if not re.search(r"^DONE$", text, re.M):
        raise BenchError(f"{path}: the run ended before DONE")
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise WaveformError(f"{path}: {name} {value} is not a number") from None
    registers = {}
    for name, value in MONITOR_LINE.findall(text):
        if name in registers:
            raise WaveformError(f"{path} prints {name} twice")
        registers[name] = int(value)
    return figures, registers


def relock_worst(figures, phases=RELOCK_PHASES):
    times = []
    for k in range(phases):
        if f"relock_us_{k}" not in figures:
            raise BenchError(f"the relock run gave no time for return phase {k}")
        times.append(figures[f"relock_us_{k}"])
    worst = int(np.argmax(times))
    return times[worst], figures.get(f"relock_shift_ns_{worst}", math.nan)


# BAND POSITION
# Every band of the table is scaled by one factor, so that the search's target sits a fraction of a
# step above the chosen band at the preset tap. Half a step either way ties the nearer-band counts,
# and zero puts the band's 128-cycle count at 199.5, half a count from the bit threshold. Each
# position runs the relock case, whose start-up gives the lock time.
BAND_POSITIONS = (-0.5, -0.25, 0.0, 0.25, 0.5)
POSITION_PHASES = 2


def position_scale(volts, table, band, tap_v, position):
    """Factor on every frequency of TABLE that puts F_TARGET POSITION steps above BAND at TAP_V.

    A step is the distance at TAP_V to the next band on the target's side, or to the other
    neighbour at the end of the table.
    """
    volts, table = np.asarray(volts, dtype=float), np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != volts.size or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BenchError(f"the band table is not one positive row of {volts.size} frequencies a band")
    if not 0 <= band < table.shape[0] or table.shape[0] < 2:
        raise BenchError(f"band {band} is not in a table of {table.shape[0]} bands")
    if not volts[0] <= tap_v <= volts[-1]:
        raise BenchError(f"the preset tap at {tap_v:.3f} V lies outside the table's control voltages")
    if not -1 < position < 1:
        raise BenchError(f"a band position of {position} steps is not within one step")
    at_tap = np.array([np.interp(tap_v, volts, row) for row in table])
    if np.any(np.diff(at_tap) <= 0):
        raise BenchError("the bands of the table do not rise at the preset tap")
    upward = (position >= 0 and band + 1 < at_tap.size) or band == 0
    neighbour = band + 1 if upward else band - 1
    step = abs(at_tap[neighbour] - at_tap[band])
    return float(F_TARGET / (at_tap[band] + position * step))


def scaled_parameters(values, scale):
    """Model parameters with every band's tuning curve multiplied by SCALE."""
    return {name: value * scale if name.startswith("vco_ghz_") else value for name, value in values.items()}


def position_figures(found, phases=POSITION_PHASES):
    """Lock time, worst relock time, band and lock voltage of one band position's run."""
    missing = [name for name in ("lock_us", "band", "vctrl_lock_v") if name not in found]
    if missing:
        raise BenchError(f"the run gave no {', '.join(missing)}")
    relock, _ = relock_worst(found, phases)
    return {"lock_us": found["lock_us"], "relock_us": relock, "band": found["band"], "vctrl_v": found["vctrl_lock_v"]}


def sweep_worst(sweep, name):
    """Position with the largest NAME over SWEEP, a dict of position to figures, and that value."""
    if not sweep:
        raise BenchError("the band position sweep has no run")
    position = max(sweep, key=lambda each: sweep[each][name])
    return position, sweep[position][name]


def monitor_error(registers, params_at_monitor):
    """Largest difference in dB between the monitor's fitted |H| at its three tones and the model's."""
    capture = monitor_fit.Capture.from_registers(registers)
    result = monitor_fit.fit(capture)
    expected = 20 * np.log10(np.abs(loop.jitter_transfer(params_at_monitor, np.array(result.tones_hz))))
    differences = np.array(result.jitter_db) - expected
    return float(np.max(np.abs(differences))), result, expected


# MAIN

CELLS = ("hydex_bias", "hydex_dline", "hydex_pfd", "hydex_cp", "hydex_lf", "hydex_sampler")


def measure_blocks(vdd, ports, folder):
    """Delay line, sampler, PFD, bias start and divider, which need nothing from the oscillator."""
    found, cpu = {}, 0.0

    cpu += simulate(dline_deck(vdd, DLINE_CODES, ports), folder / "dline", name="dline")
    delays = echoed(folder / "dline/dline.log", [f"delay_{code}" for code in DLINE_CODES])
    found["dline"] = dline_figures({code: delays[f"delay_{code}"] for code in DLINE_CODES})

    cpu += simulate(sampler_deck(vdd, ports), folder / "sampler", name="sampler")
    found["sampler"] = sampler_figures(echoed(folder / "sampler/sampler.log", sampler_names()))

    cpu += simulate(pfd_deck(vdd, ports), folder / "pfd", name="pfd")
    found["pfd"] = pfd_figures(echoed(folder / "pfd/pfd.log", ["up_width", "dn_width", "wide_delay", "sample_delay",
                                                              "wide_after"]), vdd)

    cpu += simulate(bias_deck(vdd, ports), folder / "bias", name="bias")
    found["bias_start"] = echoed(folder / "bias/bias.log", ["bias_start"])["bias_start"]

    cpu += simulate(divider_deck(vdd, F_TARGET, ports), folder / "divider", name="divider")
    found["divider"] = divider_figures(echoed(folder / "divider/divider.log",
                                              ["released", "fb_rise", "fb_fall", "fb_next", "fb_last"]), F_TARGET)
    return found, cpu


def pump_runs(vdd, vlock, code):
    """Records of the pump deck: the trim's end codes, its nominal code and the lock code at the lock
    voltage, then the lock code at both ends of the control window."""
    runs = {f"pump{each}": (each, vlock, PUMP_STEP_S if each == code else PUMP_TRIM_STEP_S)
            for each in sorted({0, ICP_NOMINAL_CODE, 7, code})}
    runs["pump_low"] = (code, WINDOW_MARGIN, PUMP_TRIM_STEP_S)
    runs["pump_high"] = (code, vdd - WINDOW_MARGIN, PUMP_TRIM_STEP_S)
    return runs


def measure_pump(vdd, vlock, code, ports, folder):
    runs = pump_runs(vdd, vlock, code)
    codes = sorted({each for each, _, _ in runs.values()})
    cpu = simulate(pump_deck(vdd, runs, ports["hydex_cp"]), folder / "pump", name="pump")
    icp = {each: pump_current(folder / "pump" / f"pump{each}.dat") for each in codes}
    cpu += simulate(pump_static_deck(vdd, vlock, code, ports), folder / "pump_static", name="pump_static")
    leaks = echoed(folder / "pump_static/pump_static.log", pump_static_names())
    static = {"trims": trim_ratios(icp), "leak_idle": leaks["leak"], "leak_hold": leaks["leak_hold"],
              "leak": max(leaks.values(), key=abs)}
    static["mismatch_pct"] = 100 * pump_mismatch(folder / "pump" / f"pump{code}.dat", leaks["leak"])
    ends = {name: pump_current(folder / "pump" / f"pump_{name}.dat") for name in ("low", "high")}
    static["icp_low"], static["icp_high"] = ends["low"], ends["high"]
    cpu += simulate(pump_curve_deck(vdd, vlock, code, ports), folder / "pump_curve", name="pump_curve")
    static["curve_code"] = code
    static["curve_ps"], static["curve_fc"] = pump_curve(folder / "pump_curve" / "curve.dat", vdd)
    static["headroom"] = headroom(icp[code], ends["low"], ends["high"])
    return icp, static, cpu


def measure_filter(vdd, vlock, band, code, ports, folder):
    cpu = simulate(filter_deck(vdd, vlock, band, code, ports["hydex_lf"], ports["hydex_cp"]), folder / "filter",
                    name="filter")
    frequency, impedance, transimpedance = read_filter(folder / "filter" / "filter.dat")
    parts, fit_error = fit_filter(frequency, impedance, transimpedance)

    cpu += simulate(filter_deck(vdd, vlock, band, code, ports["hydex_lf"], ports["hydex_cp"], preset=True),
                     folder / "preset", name="preset")
    taps = echoed(folder / "preset/preset.log", [f"tap_{index}" for index in PRESET_TAPS])
    preset_frequency, preset_impedance, _ = read_filter(folder / "preset" / "preset.dat")
    series, ladder, preset_error = fit_preset(preset_frequency, preset_impedance, parts)
    if not series < parts["r1"]:
        raise BenchError(f"preset leaves {series:.0f} ohm in series with C1, not less than R1 ({parts['r1']:.0f} ohm)")
    switch = 1 / (1 / series - 1 / parts["r1"])
    return {"frequency": frequency, "transimpedance": transimpedance, "parts": parts, "fit_error": fit_error,
            "taps": {index: taps[f"tap_{index}"] for index in PRESET_TAPS}, "ladder": ladder, "switch": switch,
            "preset_fit_error": preset_error}, cpu


def main():
    global SPICE_SLOTS
    SPICE_SLOTS = spice_slots(os.environ.get("HYDEX_SPICE_JOBS", "2"))
    corner, vdd = spice.corner()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = spice.work_dir()
    _, netlist = spice.signoff_paths()
    ports = {cell: subcircuit_ports(netlist, cell) for cell in CELLS}

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        independent = pool.submit(measure_blocks, vdd, ports, folder)

        # OSCILLATOR, BAND CHOICE AND GAIN STEP
        oscillator = Oscillator(vdd, folder)
        band = searched_band(oscillator.at_mid)
        shape = tuning(oscillator, band, vdd)
        code, in_reach = gain_step_code(*shape["taps"])
        vlock = shape["places"]["lock"]
        for each, points in extra_points(band, vdd).items():
            oscillator.frequencies(each, points)

        # The pool's two workers bound the ngspice runs from here on, so this thread only waits.
        pump = pool.submit(measure_pump, vdd, vlock, code, ports, folder)
        loop_filter = pool.submit(measure_filter, vdd, vlock, band, code, ports, folder)
        starting = pool.submit(simulate, vco_start_deck(vdd, band), folder / "vco_start", name="vco_start")
        start_cpu = starting.result()
        start = read_wrdata(folder / "vco_start/start.dat", ["tp", "tn"])
        vco_start, growth = start_time(start["time"], start["tp"] - start["tn"], oscillator.at_mid(band), temperature)

        blocks, blocks_cpu = independent.result()
        icp, static, pump_cpu = pump.result()
        filtered, filter_cpu = loop_filter.result()
    parts = filtered["parts"]
    frequency, transimpedance = filtered["frequency"], filtered["transimpedance"]

    # LOOP AT THE LOCK POINT AND OVER ITS REACH
    def parameters(kvco, current=icp[code], ratio=RATIO):
        return loop.LoopParameters(icp=current, kvco=kvco, ratio=ratio, **parts)

    kvco = dict(shape["slopes"])
    kvco.update({f"step_{start:.3f}_{stop:.3f}": slope for start, stop, slope in shape["segments"]})
    places = {name: {"kvco": value, "bandwidth": loop.bandwidth_hz(parameters(value)),
                     "peaking": loop.peaking_db(parameters(value))} for name, value in kvco.items()}
    at_lock = loop.summary(parameters(kvco["lock"]))
    bandwidth_error, peaking_error = filter_agreement(parameters(kvco["lock"]), frequency, transimpedance)
    bandwidth = loop.worse_in_window([place["bandwidth"] for place in places.values()], *loop_limits())
    peaking = max(place["peaking"] for place in places.values())
    spread = spread_peak_pct(spread_ratios(folder / "spread"), parameters(kvco["lock"]))

    # PARAMETER FILE
    volts, table, table_error = tank_table(oscillator.table, band, vdd)
    blocks.update({"icp": icp[ICP_NOMINAL_CODE], "pump": static, "taps": filtered["taps"], "ladder": filtered["ladder"],
                   "switch": filtered["switch"], "headroom": static["headroom"],
                   "vco_start": vco_start})
    values = model_parameters(vdd, blocks, parts, volts, table)
    params_path = folder / "model_params.txt"
    notes = [f"{corner}, every value from this corner's transistor decks in the model bench",
             f"band {band} measured at every control voltage, the other bands from the tank fit",
             f"pump charge curve at trim code {code} and {vlock:.3f} V, scaled by the trim ratio"]
    write_parameters(params_path, values, notes)

    # BAND POSITION TABLES
    position_paths = {}
    for k, position in enumerate(BAND_POSITIONS):
        scale = position_scale(volts, table, band, values["cp_tap_v_0"], position)
        position_paths[position] = folder / f"model_params_position{k}.txt"
        write_parameters(position_paths[position], scaled_parameters(values, scale),
                         notes + [f"every band scaled by {scale:.6f}, so that {F_TARGET / 1e9:.7f} GHz sits "
                                  f"{position:+.2f} of a step above band {band} at the preset tap"])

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
        "spread_peak_pct": spread,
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
        "vco_points_measured": len(oscillator.table),
        "div_latency_ns": values["div_latency_ns"],
        "div_high_ns": values["div_high_ns"],
        "div_first_edge_ns": blocks["divider"]["first_edge"] * 1e9,
    }

    # MODEL WITH THE RTL
    # Every figure produced is printed, and a run that fails still ends the bench non-zero.
    failures = []
    work = folder / "model_run"
    work.mkdir(parents=True, exist_ok=True)
    vvp = compile_model(work)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs_failed = []
        runs = {"monitor": pool.submit(run_model, vvp, work, params_path.resolve(), "monitor"),
                "relock": pool.submit(run_model, vvp, work, params_path.resolve(), "relock",
                                      [f"+phases={RELOCK_PHASES}"])}
        runs.update({f"position{k}": pool.submit(run_model, vvp, work, position_paths[position].resolve(), "relock",
                                                 [f"+phases={POSITION_PHASES}"], f"position{k}")
                     for k, position in enumerate(BAND_POSITIONS)})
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
            figures["relock_us_measured_table"], figures["relock_worst_shift_ns"] = relock_worst(results["relock"][0])
        except BenchError as failure:
            failures.append(str(failure))

    # Worst over the measured table and the band positions
    sweep = {}
    for k, position in enumerate(BAND_POSITIONS):
        if f"position{k}" not in results:
            continue
        try:
            sweep[position] = position_figures(results[f"position{k}"][0])
        except BenchError as failure:
            failures.append(f"position{k} run: {failure}")
            runs_failed.append(f"position{k}")
            continue
        figures.update({f"band_sweep_{k}_{name}": value
                        for name, value in dict(position=position, **sweep[position]).items()})
    if "lock_us_measured_table" in figures and len(sweep) == len(BAND_POSITIONS):
        figures["band_sweep_worst_lock_position"], worst = sweep_worst(sweep, "lock_us")
        figures["lock_us"] = max(figures["lock_us_measured_table"], worst)
    if "relock_us_measured_table" in figures and len(sweep) == len(BAND_POSITIONS):
        figures["band_sweep_worst_relock_position"], worst = sweep_worst(sweep, "relock_us")
        figures["relock_us"] = max(figures["relock_us_measured_table"], worst)
    if "monitor" in results:
        monitor_figures, registers = results["monitor"]
        locked_band, locked_code = int(monitor_figures["band"]), int(monitor_figures["icp_code"])
        figures.update({"model_band": locked_band, "model_icp_code": locked_code,
                        "monitor_trim": monitor_figures["monitor_trim"], "monitor_rail": monitor_figures["monitor_rail"]})
        monitor_vctrl, monitor_kvco = table_slope(volts, table[locked_band], NOMINAL_RATIO * F_REF)
        at_monitor = parameters(monitor_kvco, current=values["icp_ua"] * 1e-6 * values[f"icp_trim_{locked_code}"],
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
                monitor_db, result, expected = monitor_error(registers, at_monitor)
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
                   icp_a={str(each): value for each, value in icp.items()}, oscillator_runs=oscillator.runs,
                   oscillator_points={f"{b}:{v}": f for (b, v), f in oscillator.table.items()},
                   ngspice_cpu_s=oscillator.cpu + start_cpu + blocks_cpu + pump_cpu + filter_cpu,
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
