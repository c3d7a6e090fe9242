#!/usr/bin/env python3
"""Closed loop at one corner: settling run and a transistor run, or the whole transistor deck."""

import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402
from scipy import interpolate, optimize  # noqa: E402

from hydex import bandsearch, edges, lockmeas, mash, spice, tank  # noqa: E402
from hydex.lockpoint import DLINE_CODE, F_VCO, ICP_CODE, RATIO, RATIO_FRAC, RATIO_INT, T_REF  # noqa: E402
from model import loop as loop_model  # noqa: E402

ROOT = spice.ROOT
STEPS_PER_CYCLE = 50

PHASE_ERROR = 0.2e-9  # fb late on ref_d at the first active cycle
SHORT_PHASE_ERROR = 0.1e-9
T_DIV_RELEASE = 8e-9  # settling run: the fitted divider's release
WHOLE_DIV_RELEASE = 2e-9  # the whole deck's tank starts at its running levels, so it runs from the start
T_SETTLE = 2.0e-6
# The pre-run holds the pump and reads the whole deck's frequency over three windows after the
# levels' last small settling, and the first fb edges that align the reference.
T_PRE = 16e-9
PRE_WINDOWS = (4e-9, 16e-9)
PRE_TOLERANCE = 0.25e6
SHORT_CYCLES = 10
SHORT_TOLERANCE = 0.5  # each correction against the pump's charge for its measured phase error
# The varactors ripple vctrl by about 16 mV at twice the oscillator's frequency, so the filter's charge at
# each segment's bound is its mean over the 2 ns before the bound, half a period clear of the pulses.
CHARGE_WINDOW = 2e-9
# Outside CI the pre-run is taken to CREEP_STOP and read in windows of CREEP_WINDOW (HYDEX_LOOP_FORM=creep).
CREEP_STOP = 200e-9
CREEP_WINDOW = 50e-9
# The short run's periods after the release: fb late by SHORT_PHASE_ERROR up to the first end, then early
SHORT_SEGMENTS = (("late", 1, 5), ("early", -1, SHORT_CYCLES))
WHOLE_COLUMNS = ["ref_d", "fb", "tp", "tn", "vctrl", "tail", "c1top", "vcp"]
# The settling run has no analog node at the oscillator's rate, so its steps follow the pump's edges.
# A run whose time step still collapses is run once more on a grid 3% finer, and the bench prints how
# many it took.
SETTLE_STEPS = (100e-12, 97e-12)

# BAND TABLE AND FIT
# The band is chosen by the logic's search from a table at vdd/2. A band's plates settle through
# 20 kohm for tens of nanoseconds, so each band starts from its own operating point. The bands
# near the choice are simulated and the rest follow from the tank's capacitance, which the
# binary plates make linear in the code.
# The varactor gates are biased through 20 kohm, so the curve is taken point by point from
# operating points rather than from a ramp, which the gates would lag.
WINDOW_MARGIN = 0.3  # control window vdd/2 +- (vdd/2 - 0.3), as the vco bench sweeps it
FIRST_BANDS = (0, 8, 16, 24, 31)
FIT_POINTS = 7
LOCK_POINTS_V = (-0.03, 0.0, 0.03)  # about the first fit's lock voltage
TANK_F = 1.7e-12  # differential tank capacitance near 3.1 GHz, sizes the kicks
PILOT_KICK_V = 0.6  # differential, near the running amplitude
PILOT = tank.Timing(stop=6e-9, start=3e-9, tolerance=math.inf)  # only its levels and amplitude are used
GATE_PILOT_S = (0.3e-9, 1.6e-9)  # the varactor gates' offset, before it decays through 20 kohm
PILOT_BAND = 16
COARSE = tank.Timing(stop=5e-9, start=1.5e-9, tolerance=3e6, noise=0.3e6)  # bands that only seed the table
# The gates' last millivolt and the ladder behind them settle over tens of nanoseconds, about 0.1 MHz
# by 8 ns, so a fit point reads its windows from 4 to 16 ns.
POINT = tank.Timing(stop=16e-9, start=4e-9, tolerance=0.25e6)
POINT_LONG = tank.Timing(stop=32e-9, start=8e-9, tolerance=0.25e6)
TANK_WAVES = ["tp", "tn", "tail", "vctrl"]
TANK_WORKERS = 2
GAIN_TEST_HZ = 1e6
TANK_DIV_RELEASE = 1e-9

# FITTED OSCILLATOR AND DIVIDER
DIVIDER_RATIOS = ROOT / "build/cosim/hydex_divmodel_ratios.vvp"
TABLE_POINTS = 41  # control voltages of the fitted curve in the deck
FB_EDGE_CYCLES = 0.2  # fb source ramp, about 64 ps ahead of its kit buffer
GUARD_CYCLES = 0.06  # growth of the guard node towards each fb rising edge
PHASE = f"v(slip)+{F_VCO:.10e}*max(time-{T_DIV_RELEASE:.4e},0)"
PHASE_SCALE = 1e-12  # farad of the slip node, so its current is this times the frequency offset

# REFERENCE PIN
# Estimated capacitance of the reference pin: an 80 um bond pad and its top-metal stack about 50 fF,
# the primary ESD diodes of the kit's input pad cell about 150 fF at mid-rail, and about 500 um of
# wire to the loop at 0.2 fF/um, so 300 fF. The diodes stand in as capacitance, because their series
# resistance nodes stopped the whole transistor deck with a time step too small.
REF_PIN_LOAD = 300e-15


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
    """Reference source behind the pad driver: a pulse train from REF_DELAY, or a rising edge at each of
    the times in REF_DELAY when it is a sequence."""
    if np.ndim(ref_delay) == 0:
        source = f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"
    else:
        corners = ["0 0"]
        for rise in ref_delay:
            corners += [f"{rise:.6e} 0", f"{rise + 50e-12:.6e} {{vdd}}", f"{rise + T_REF / 2:.6e} {{vdd}}",
                        f"{rise + T_REF / 2 + 50e-12:.6e} 0"]
        source = "vref refsrc 0 pwl(" + " ".join(corners) + ")"
    return [
        "* REFERENCE THROUGH A PAD DRIVER AND THE REFERENCE PIN",
        source,
        "rref refsrc refdrv 100",
        f"xcw_refdrv refdrv 0 cparasitic c={REF_PIN_LOAD:.4e}",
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


def transistor_loop(band, vctrl, start, ref_delay, t_hold_release, t_stop, data_path):
    """Every analog block as transistors, in hydex_pll, the tank started from START as the fit's tank."""
    lines = head("HYDEX closed loop on transistors")
    lines += reference(ref_delay)
    lines += ["", "* CONTROLS"]
    lines += step_input("div_rst", WHOLE_DIV_RELEASE)
    lines += step_input("hold", t_hold_release)
    lines += step_input("mash_rst_n", WHOLE_DIV_RELEASE / 2, initial="0", final="{vdd}")
    lines += [""] + modulator()
    lines += [
        "",
        "* ANALOG TOP",
        "xpll vdd 0 refin outp outn vdd "
        + " ".join(rail(bit) for bit in bits(band, 5)) + " "
        + " ".join(rail(bit) for bit in bits(ICP_CODE, 3))
        + " hold 0 0 0 "
        + " ".join(rail(bit) for bit in bits(DLINE_CODE, 6))
        + " p0 p1 p2 p3 div_rst ref_d fb wide sample sampleb vctrl 0 0 0 0 vdd hydex_pll",
        "",
        "* SERIALIZER INPUT",
        "xloadp outp 0 cap_cmim w=7.99u l=7.99u",
        "xloadn outn 0 cap_cmim w=7.99u l=7.99u",
        "",
        "* PRESET CONTROL VOLTAGE, THE TANK AT ITS RUNNING LEVELS",
        f".ic v(xpll.vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xpll.xlf.c1top)={vctrl:.4f}",
    ] + tank.start_lines(whole_start(start), vco="xpll.xvco", tank=("xpll.tp", "xpll.tn")) + [
        "",
        ".control",
        "option method=trap",
        "option klu",
        "* ngspice cuts trtol to 1 for the modulator's bridges, and the step cap holds the accuracy",
        "set xtrtol=7",
        f"tran {1 / F_VCO / STEPS_PER_CYCLE:.4e} {t_stop:.4e} 0 {1 / F_VCO / STEPS_PER_CYCLE:.4e}",
        f"wrdata {data_path} v(ref_d) v(fb) v(xpll.tp) v(xpll.tn) v(vctrl) v(xpll.xvco.tail) v(xpll.xlf.c1top)"
        " v(xpll.vcp)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def whole_start(start):
    """START of the fit's tank, its held nodes moved into hydex_pll."""
    return dataclasses.replace(start, held=tuple((f"xpll.{node}", volts) for node, volts in start.held))



def tank_deck(title, points, vdd, start, stop, stem, probes=(), whole_divider=False):
    """The oscillator as hydex_pll loads it, one transient from START for each (band, vctrl) of POINTS,
    written to STEM{index}.data.

    The tank carries its coil, output buffer, wiring and either the whole divider running the
    modulator's ratios with fb loaded as the PFD loads it, or the first divider cell alone with the
    second cell's input load.
    """
    lines = head(title, levels=whole_divider)
    lines += [
        "",
        "* BIAS, PUMP SINK LOADED",
        "xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias",
        "xcp_load vdd i_cp vdd vdd sg13_lv_pmos w=14u l=1u",
        "",
        "* BAND BITS",
    ] + band_lines(points[0][0]) + [
        "",
        "* CONTROL VOLTAGE",
        "* Through a short rppd, so the tank's rectified pull on vctrl dies within a nanosecond",
        f"vvctrl vctrlsrc 0 {points[0][1]:.5f}",
        "xrvctrl vctrlsrc vctrl 0 rppd w=2u l=3u b=0",
        "xcvctrl vctrl 0 cap_cmim w=24.4u l=24.4u",
        "",
        "* TANK AND ITS LOADS",
        instance("xvco", "hydex_vco", dict(VCO_NETS, vctrl="vctrl", **{f"band{bit}": f"band{bit}"
                                                                     for bit in range(5)})),
        "xcoil tp tn 0 hydex_coil",
        "xcw_tp tp 0 cparasitic c=12f",
        "xcw_tn tn 0 cparasitic c=12f",
        "xobuf vdd 0 tp tn outp outn i_buf hydex_obuf",
        "xloadp outp 0 cap_cmim w=7.99u l=7.99u",
        "xloadn outn 0 cap_cmim w=7.99u l=7.99u",
    ]
    if whole_divider:
        lines += ["xdiv vdd 0 tp tn fb p0 p1 p2 p3 div_rst i_cml1 i_cml2 hydex_div",
                  "xfbload fbq fb vdd vdd vdd 0 sg13g2_dfrbpq_1",
                  "xcw_fb fb 0 cparasitic c=16f",
                  "",
                  "* CONTROLS"]
        lines += step_input("div_rst", TANK_DIV_RELEASE)
        lines += step_input("mash_rst_n", TANK_DIV_RELEASE / 2, initial="0", final="{vdd}")
        lines += [""] + modulator()
    else:
        lines += ["xdiv1 vdd 0 tp tn div1p div1n 0 vdd div1mp div1mn 0 0 i_cml1 hydex_div23_cml",
                  "xcdiv1p div1p 0 cparasitic c=26f",
                  "xcdiv1n div1n 0 cparasitic c=26f"]
    lines += [""] + tank.start_lines(start)
    step = 1 / F_VCO / STEPS_PER_CYCLE
    waves = " ".join(["v(tp) v(tn) v(xvco.tail) v(vctrl)"] + [f"v({node})" for node in probes])
    lines += [
        ".control",
        "option method=trap",
        "option klu",
        "* ngspice cuts trtol to 1 for the modulator's bridges, and the step cap holds the accuracy",
        "set xtrtol=7",
    ]
    for index, (band, vctrl) in enumerate(points):
        lines += [f"alter vband{bit} dc={vdd * value}" for bit, value in enumerate(bits(band, bandsearch.BITS))]
        lines += [f"alter vvctrl dc={vctrl:.5f}",
                  f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"wrdata {stem}{index}.data {waves}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def band_lines(band=0):
    lines = []
    for bit, value in enumerate(bits(band, bandsearch.BITS)):
        lines += [f"vband{bit} band{bit}src 0 {'{vdd}' if value else '0'}",
                  f"xband{bit} band{bit} band{bit}src vdd 0 sg13g2_buf_1"]
    return lines


# SETTLED TANK POINTS
# The varactor gates are AC-coupled and biased through 20 kohm from a high-impedance ladder, so a
# tank kicked from its operating point runs several MHz fast for about 100 ns. Each point starts
# instead at the running levels of two pilots, with the gates held against the kick's offset from
# a short pilot at the point's control voltage, as the vco bench starts its points.

class TankRuns:
    """Settled points, with every ngspice run's CPU added up."""

    def __init__(self, folder, vdd, whole_divider=False):
        self.folder = folder
        self.vdd = vdd
        self.whole_divider = whole_divider
        self.cpu = 0.0
        self.sessions = 0
        self.levels = {}
        self.settle = 0.0
        self.long_points = 0

    def session(self, points, start, timing, probes=()):
        self.sessions += 1
        name = f"tank{self.sessions}"
        deck = tank_deck("HYDEX loaded tank", points, self.vdd, start, timing.stop, f"{name}_", probes,
                         self.whole_divider)
        self.cpu += simulate(self.folder, name, deck)
        return [self.folder / f"{name}_{index}.data" for index in range(len(points))]

    def level_start(self, band):
        """Running levels and amplitude of BAND at vdd/2, from a pilot off the operating point and a
        second pilot started at the first one's levels."""
        if band not in self.levels:
            start = tank.Start(charge=TANK_F * PILOT_KICK_V)
            for _ in range(2):
                path, = self.session([(band, self.vdd / 2)], start, PILOT)
                result = tank.measure(path, PILOT, TANK_WAVES)
                start = tank.Start(result["common_mode"], result["tail"], charge=TANK_F * result["amplitude"])
            self.levels[band] = start
        return self.levels[band]

    def warm_starts(self, band, volts):
        """Start at each control voltage in VOLTS, the gates held against their offset there in BAND."""
        timing = tank.Timing(stop=GATE_PILOT_S[1], start=GATE_PILOT_S[0], tolerance=math.inf)
        levels = self.level_start(band)
        paths = self.session([(band, volt) for volt in volts], levels, timing, tank.gate_nodes() + tank.bias_nodes())
        return {volt: dataclasses.replace(levels, held=tank.gate_offsets(path, *GATE_PILOT_S, columns=TANK_WAVES))
                for volt, path in zip(volts, paths)}

    def points(self, pairs, pilot_band, timing=None):
        """Settled frequency of each (band, vctrl) in PAIRS, started from PILOT_BAND's levels, run long
        where the first run has not settled."""
        timing = timing or POINT
        long = dataclasses.replace(POINT_LONG, tolerance=timing.tolerance, noise=timing.noise)
        volts = sorted({volt for _, volt in pairs})
        starts = self.warm_starts(pilot_band, volts)
        groups = [[pair for pair in pairs if pair[1] == volt] for volt in volts]
        with concurrent.futures.ThreadPoolExecutor(max_workers=TANK_WORKERS) as pool:
            runs = list(pool.map(lambda group: self.session(group, starts[group[0][1]], timing), groups))
        found = {}
        for group, paths in zip(groups, runs):
            for pair, path in zip(group, paths):
                result = tank.measure(path, timing, TANK_WAVES)
                if not result["settled"]:
                    self.long_points += 1
                    path, = self.session([pair], starts[pair[1]], long)
                    result = tank.measure(path, long, TANK_WAVES)
                    if not result["settled"]:
                        raise spice.SimulationError(
                            f"band {pair[0]} at {pair[1]:.3f} V still settling by {result['settle'] / 1e6:.2f} MHz"
                            f" after {POINT_LONG.stop * 1e9:.0f} ns")
                if timing.tolerance <= POINT.tolerance:
                    self.settle = max(self.settle, result["settle"])
                found[pair] = result
        return found


VCO_NETS = {"vdd": "vdd", "vss": "0", "tp": "tp", "tn": "tn", "i_vco": "i_vco", "en": "vdd"}
PUMP_NETS = {"vdd": "vdd", "vss": "0", "i_cp": "i_cp", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
             "vcp": "vcp", "hold": "hold", "preset": "0", "tap0": "0", "tap1": "0"}


def instance(name, cell, nets):
    """Instance line of CELL with its ports taken in the order its subcircuit gives them."""
    text = (ROOT / f"spice/{cell}.sp").read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text, re.M | re.I)
    if found is None:
        raise spice.SimulationError(f"spice/{cell}.sp holds no subcircuit {cell}")
    ports = found.group(1).replace("\n+", " ").split()
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SimulationError(f"{cell} has ports {', '.join(missing)} that the bench does not drive")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def gains_deck(band, vctrl, vdd):
    """Pump current at the trim in use, filter values and the oscillator's load on vctrl."""
    probe = vctrl - 0.05
    lines = head("HYDEX loop gains for the model", levels=False)
    lines += [
        "",
        "* PUMP AT THE TRIM IN USE, VCP HELD AT THE LOCK VOLTAGE, DN ON AFTER THE FIRST POINT",
        "xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias",
        instance("xcp", "hydex_cp", dict(PUMP_NETS, **{f"icp{bit}": rail(value)
                                                      for bit, value in enumerate(bits(ICP_CODE, 3))})),
        "vup up 0 0",
        "vupb upb 0 {vdd}",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        "vhold hold 0 0",
        f"vcp vcp 0 {vctrl:.4f}",
        "",
        "* FILTER, EVERY NODE HELD",
        instance("xlf", "hydex_lf", {"vdd": "vdd", "vss": "0", "vcp": "lfa", "vctrl": "lfb", "preset": "0"}),
        f"vlfa lfa 0 {vctrl:.4f}",
        f"vlfb lfb 0 {probe:.4f}",
        f"vlfc xlf.c1top 0 {probe:.4f}",
        "",
        "* OSCILLATOR, CONTROL HELD",
        instance("xvco", "hydex_vco", dict(VCO_NETS, vctrl="vvco", **{f"band{bit}": rail(value)
                                                                    for bit, value in enumerate(bits(band, 5))})),
        "xcoil tp tn 0 hydex_coil",
        f"vvco vvco 0 {vctrl:.4f}",
        "",
        "* The pump's replica loop needs a starting point to converge",
        ".nodeset v(xcp.vgp)=0.67 v(xcp.ra)=0.67 v(xcp.vbn)=0.38",
        ".control",
        "op",
        "print i(vcp) i(vlfb) i(vlfc) > gains_off.txt",
        f"alter vdn dc={vdd}",
        "alter vdnb dc=0",
        "op",
        "print i(vcp) > gains_dn.txt",
    ]
    for source in ("vlfa", "vlfb", "vlfc", "vvco"):
        lines += [f"alter {source} acmag=1",
                  f"ac lin 1 {GAIN_TEST_HZ:.4e} {GAIN_TEST_HZ:.4e}",
                  f"print imag(i({source})) > gains_ac_{source}.txt",
                  f"alter {source} acmag=0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_deck(oscillator, fb_edges_table, vctrl, ref_delay, t_hold_release, t_stop, data_path,
                  step=SETTLE_STEPS[0]):
    """Transistor bias, delay line, sampler, PFD, pump and filter around a fitted oscillator and divider."""
    levels, frequencies = oscillator.table()
    curve = ", ".join(f"{level:.4f},{value:.6e}" for level, value in zip(levels, frequencies))
    fb_level, guard_distance = fb_edges_table
    lines = head("HYDEX settling run: transistor PFD, pump and filter with a fitted oscillator and divider",
                 levels=False)
    lines += reference(ref_delay)
    lines += ["", "* CONTROLS"]
    lines += step_input("hold", t_hold_release)
    lines += [
        "",
        "* TRANSISTOR BLOCKS",
        "xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias",
        "xdline vdd 0 refin ref_d " + " ".join(rail(bit) for bit in bits(DLINE_CODE, 6)) + " hydex_dline",
        "xsampler vdd 0 ref_d fb sampler_ref sample sampleb 0 0 0 0 vdd hydex_sampler",
        "xpfd vdd 0 ref_d fb up upb dn dnb wide hydex_pfd",
        "xcp vdd 0 i_cp up upb dn dnb vcp hold "
        + " ".join(rail(bit) for bit in bits(ICP_CODE, 3)) + " hydex_cp",
        "xlf vdd 0 vcp vctrl 0 hydex_lf",
        f"xcw_vctrl_vco vctrl 0 cparasitic c={oscillator.vctrl_load:.4e}",
        "",
        "* FITTED OSCILLATOR AND COUNTING DIVIDER",
        "* The phase, in oscillator cycles from the divider's release, is a clock at the nominal frequency",
        "* plus the slip, the charge on cslip, so that no node reaches thousands of volts, where Newton's",
        "* relative tolerance on it would grow to whole cycles.",
        "* fb's source is high between the cycles at which the counting divider raises and drops fb.",
        f"bslip 0 slip i={PHASE_SCALE:.1e}*u(time-{T_DIV_RELEASE:.4e})*(pwl(v(vctrl), {curve})-{F_VCO:.10e})",
        f"cslip slip 0 {PHASE_SCALE:.1e}",
    ]
    lines += pwl_source(f"bfbsrc fbsrc 0 v={{vdd}}*pwl({PHASE},", fb_level)
    lines += [
        "xfbbuf fb fbsrc vdd 0 sg13g2_buf_4",
        "xcw_fb fb 0 cparasitic c=8f",
        "",
        "* The solver cannot see fb's source step coming, and the kit's devices hardly bound its time step.",
        "* The guard is exp(-d / GUARD_CYCLES) with d the cycles to the end of the nearest rising ramp, so",
        "* the truncation error of cguard shortens the time steps towards each rising edge.",
    ]
    lines += pwl_source(f"bguard guard 0 v=exp(-pwl({PHASE},", guard_distance, f")/{GUARD_CYCLES})")
    lines += [
        "cguard guard 0 1p",
        "",
        f".ic v(vcp)={vctrl:.4f} v(vctrl)={vctrl:.4f} v(xlf.c1top)={vctrl:.4f} v(slip)=0",
        "",
        ".control",
        "option method=trap",
        "* KLU is left out. With it the run stopped on a collapsed step in the reference inverters at 95 ns",
        "* at typical and 1.94 us at slow, after twice the Newton iterations of the default solver. A run",
        "* that still stops is repeated on a finer grid.",
        "* 1 pA at 1 Tohm from every node is a ten-thousandth of the pump's allowed leakage.",
        "option rshunt=1e12",
        f"tran {step:.4e} {t_stop:.4e} 0 {step:.4e}",
        f"wrdata {data_path} v(ref_d) v(fb) v(vctrl) v(slip)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pwl_source(opening, corners, closing=")"):
    """Lines of a B source whose value is a pwl() over CORNERS, eight corners a line."""
    pairs = [f"{x:.4f},{y:.6g}" for x, y in corners]
    lines = [opening]
    for index in range(0, len(pairs), 8):
        last = index + 8 >= len(pairs)
        lines.append("+ " + ", ".join(pairs[index:index + 8]) + (closing if last else ","))
    return lines


# OSCILLATOR FIT

@dataclasses.dataclass(frozen=True)
class Oscillator:
    levels: tuple  # V, control voltages of the fit
    frequencies: tuple  # Hz at each
    vctrl_lock: float
    kvco: float  # Hz/V at the lock voltage
    vctrl_load: float  # F, the varactors' load on vctrl

    def curve(self):
        return interpolate.PchipInterpolator(self.levels, self.frequencies)

    def frequency(self, vctrl):
        return self.curve()(vctrl)

    def table(self):
        """Control voltages across the fit and the frequency at each."""
        levels = np.linspace(self.levels[0], self.levels[-1], TABLE_POINTS)
        return levels, self.frequency(levels)


def band_table(measured):
    """Frequency of every band from those in MEASURED, through 1 / f^2, which is linear in the code."""
    bands = sorted(measured)
    inverse_square = np.interp(np.arange(bandsearch.BANDS), bands, [measured[band] ** -2 for band in bands])
    return [float(value) for value in inverse_square ** -0.5]


def choose_band(runs, vdd):
    """Band of the logic's search, with the chosen band and both neighbours settled finely."""
    mid = vdd / 2
    found = {pair[0]: result["frequency"]
             for pair, result in runs.points([(band, mid) for band in FIRST_BANDS], PILOT_BAND, COARSE).items()}
    fine = set()
    for _ in range(4):
        table = band_table(found)
        band = bandsearch.nominal_band(table)
        wanted = [near for near in (band - 1, band, band + 1) if 0 <= near < bandsearch.BANDS and near not in fine]
        if not wanted:
            return band, table, sorted(found)
        found.update({pair[0]: result["frequency"]
                      for pair, result in runs.points([(near, mid) for near in wanted], band).items()})
        fine.update(wanted)
    raise spice.SimulationError("band run: the search's choice did not settle")


def fit_points(found, band):
    """Mean control voltages and frequencies of BAND's points in FOUND, in order of the voltage."""
    points = sorted((result["vctrl"], result["frequency"]) for (each, _), result in found.items() if each == band)
    return [volts for volts, _ in points], [frequency for _, frequency in points]


def fit_oscillator(levels, frequencies, vctrl_load):
    """Shape-preserving curve through the fit's points, the lock voltage on it and its slope there."""
    levels = tuple(float(value) for value in levels)
    frequencies = tuple(float(value) for value in frequencies)
    if any(np.diff(frequencies) <= 0):
        raise spice.SimulationError("fit run: the frequency does not rise with vctrl across the window")
    if not frequencies[0] < F_VCO < frequencies[-1]:
        raise spice.SimulationError(
            f"fit run: the band runs {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz over"
            f" {levels[0]:.3f} to {levels[-1]:.3f} V, which misses {F_VCO / 1e9:.4f} GHz")
    curve = interpolate.PchipInterpolator(levels, frequencies)
    vctrl_lock = float(optimize.brentq(lambda level: curve(level) - F_VCO, levels[0], levels[-1], xtol=1e-7))
    kvco = float(curve.derivative()(vctrl_lock))
    return Oscillator(levels, frequencies, vctrl_lock, kvco, vctrl_load)


def read_print(path):
    """The one value that an ngspice print wrote to PATH."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as bad:
        raise spice.SimulationError(f"cannot read {path}: {bad}") from None
    values = re.findall(r"^\s*\S+\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not values:
        raise spice.SimulationError(f"{path} holds no value")
    return [float(value) for value in values]


def measure_gains(folder, band, vctrl, vdd):
    """Pump current, filter values and the oscillator's control load, as the model takes them.

    The pump's current is DN's. UP is matched to it by the replica loop only while both currents
    share the dummy, which a static UP cannot show, and the pump bench holds that match.
    """
    cpu = spice.run(gains_deck(band, vctrl, vdd), folder, name="gains")
    off_cp, off_r3, off_r1 = read_print(folder / "gains_off.txt")
    down, = read_print(folder / "gains_dn.txt")
    down -= off_cp
    omega = 2 * np.pi * GAIN_TEST_HZ
    capacitance = {source: abs(read_print(folder / f"gains_ac_{source}.txt")[0]) / omega
                   for source in ("vlfa", "vlfb", "vlfc", "vvco")}
    gains = {
        "icp": abs(down),
        "r1": 0.05 / abs(off_r1),
        "c1": capacitance["vlfc"],
        "c2": capacitance["vlfa"],
        "r3": 0.05 / abs(off_r3),
        "c3": capacitance["vlfb"],
        "vctrl_load": capacitance["vvco"],
    }
    for name, value in gains.items():
        if not np.isfinite(value) or value <= 0:
            raise spice.SimulationError(f"gains run: {name} = {value}")
    return gains, cpu


# FITTED DIVIDER

def divider_edges(periods):
    """Cycles from the release at which the counting divider model raises and drops fb, from Icarus."""
    if not DIVIDER_RATIOS.exists():
        raise spice.SimulationError(f"{DIVIDER_RATIOS} is missing: run make build")
    try:
        done = subprocess.run(["vvp", "-n", str(DIVIDER_RATIOS), f"+periods={periods}"],
                              capture_output=True, text=True, timeout=60, check=False)
    except (OSError, subprocess.TimeoutExpired) as bad:
        raise spice.SimulationError(f"divider model: {bad}") from None
    if done.returncode != 0:
        raise spice.SimulationError(f"divider model exited {done.returncode}: {done.stderr.strip()}")
    rises = [int(value) for value in re.findall(r"^rise (\d+)$", done.stdout, re.M)]
    falls = [int(value) for value in re.findall(r"^fall (\d+)$", done.stdout, re.M)]
    if len(rises) < periods or len(falls) < periods - 1:
        raise spice.SimulationError(f"divider model gave {len(rises)} rises and {len(falls)} falls")
    # The lock and step measurements take the pattern from the Python model of the modulator.
    expected = mash.divider_ratios(RATIO_INT, RATIO_FRAC, len(rises) - 1)
    if list(np.diff(rises)) != expected:
        raise spice.SimulationError("divider model: fb periods differ from the modulator's ratios")
    return rises, falls


def fb_table(rises, falls):
    """fb's source level and the guard's distance against phase, each as (cycle, value) corners."""
    half = FB_EDGE_CYCLES / 2
    level = [(-1.0, 0)]
    distance = [(-1.0, rises[0] + half + 1.0)]
    previous = None
    for rise, fall in zip(rises, falls):
        if not rise < fall:
            raise spice.SimulationError(f"divider model: fb falls at cycle {fall}, not after its rise at {rise}")
        level += [(rise - half, 0), (rise + half, 1), (fall - half, 1), (fall + half, 0)]
        end = rise + half
        if previous is not None:
            distance.append((0.5 * (previous + end), 0.5 * (end - previous)))
        distance.append((end, 0.0))
        previous = end
    return level, distance


def check_divider(wave, fb_edges, rises):
    """Largest difference of the cycles between fb edges from the divider model's, on the phase node,
    and the spread of fb's delay behind the phase reaching each rise, in seconds."""
    if fb_edges.size > len(rises):
        raise spice.SimulationError(f"settling run: {fb_edges.size} fb edges, the divider model has {len(rises)}")
    cycles = np.diff(np.interp(fb_edges, wave["time"], wave["phase"]))
    expected = np.diff(rises[:fb_edges.size])
    delay = fb_edges - np.interp(np.asarray(rises[:fb_edges.size], dtype=float), wave["phase"], wave["time"])
    return float(np.max(np.abs(cycles - expected))), float(np.ptp(delay))


# MEASUREMENTS

def sequence_offset(cycles=lockmeas.WINDOW_CYCLES):
    """Mean lag of fb edges behind the first one from the divider's ratios alone over CYCLES periods, in seconds.

    A phase error is set against the mean over the periods after the first one, which divides by the
    integer part alone, rather than against the first edge. The settling run takes one modulator
    pattern. A short run takes its own judged periods, because the pattern's lag over ten periods
    alone can carry more charge than the phase error.
    """
    pattern = np.array(mash.divider_ratios(RATIO_INT, RATIO_FRAC, cycles)) - RATIO
    lag = np.cumsum(pattern) / F_VCO
    return float(lag.mean())


def first_alignment(wave, vdd, phase_error, cycles=lockmeas.WINDOW_CYCLES, running=False):
    """Reference delay that puts fb's edges PHASE_ERROR after ref_d on their mean over CYCLES periods, and
    fb's first edge. RUNNING takes the alignment from the second fb edge, as fb_anchor."""
    fb_edges = edges.crossings(wave["time"], wave["fb"], vdd / 2)
    ref_edges = edges.crossings(wave["time"], wave["ref_d"], vdd / 2)
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise spice.SimulationError("pre-run: the divider or the reference path never switched")
    first_fb = fb_edges[0]
    anchor = fb_anchor(fb_edges) if running else first_fb
    nearest_ref = ref_edges[0] + T_REF * round((anchor - ref_edges[0]) / T_REF)
    ref_delay = 1e-9 + (anchor + sequence_offset(cycles) - phase_error) - nearest_ref
    while ref_delay < 0.5e-9:
        ref_delay += T_REF
    return ref_delay, first_fb


def fb_anchor(fb_edges):
    """Time of the whole deck's first fb edge as the running divider would place it.

    The first period after the divider's release is longer than its count of oscillator cycles (by 48,
    -6 and 28 ps at tt, ss and ff), because the cells leave reset with other delays than they run with.
    So the second edge, less the pattern's first ratio, stands for the first.
    """
    if fb_edges.size < 2:
        raise spice.SimulationError(f"pre-run: {fb_edges.size} fb edge, the alignment needs two")
    first_ratio, = mash.divider_ratios(RATIO_INT, RATIO_FRAC, 1)
    return float(fb_edges[1] - first_ratio / F_VCO)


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


def step_response(ref_edges, fb_edges, rises, t_start):
    """Loop phase error at each reference edge from T_START on, the divider's own pattern taken out,
    and the index of the fb edge that each was taken from.

    fb edge k comes RISES[k] oscillator cycles after the release, so against evenly spaced edges it
    lags by (RISES[k] - RISES[0] - k N) cycles. That lag, less its mean over one pattern, is taken
    from each fb - ref offset.
    """
    ref = ref_edges[(ref_edges >= t_start) & (ref_edges < fb_edges[-1] - T_REF / 2)]
    offsets = lockmeas.cycle_offsets(ref, fb_edges)
    index = np.searchsorted(fb_edges, ref + offsets - T_REF / 4)
    rises = np.asarray(rises[:fb_edges.size], dtype=float)
    lag = (rises - rises[0] - RATIO * np.arange(rises.size)) / F_VCO
    pattern = lag[index] - lag[index[-32:]].mean()
    return ref, offsets - pattern, index


def write_trace(time, vctrl, ref_edges, fb_edges, path, response=None):
    """Per reference cycle: time, control voltage and fb-to-ref offset, for the lock plot.

    RESPONSE adds the loop's phase error without the modulator's pattern, with the model beside it.
    """
    rows = ["time_s,vctrl_v,offset_ps,loop_error_ps,model_error_ps"]
    measured = {}
    if response is not None:
        measured = {float(t): (e, m) for t, e, m in zip(*response)}
    for ref in ref_edges:
        near = fb_edges[np.abs(fb_edges - ref) < T_REF / 2]
        offset = (near[0] - ref) * 1e12 if near.size == 1 else float("nan")
        error, model_error = measured.get(float(ref), (float("nan"), float("nan")))
        rows.append(f"{ref:.6e},{np.interp(ref, time, vctrl):.5f},{offset:.2f},"
                    f"{error * 1e12:.2f},{model_error * 1e12:.2f}")
    path.write_text("\n".join(rows) + "\n")


def lock_from(wave, vdd):
    """Lock figures, with the oscillator's edges from the tank or from the fitted oscillator's phase."""
    time = wave["time"]
    ref_edges = edges.crossings(time, wave["ref_d"], vdd / 2)
    fb_edges = edges.crossings(time, wave["fb"], vdd / 2)
    if "phase" in wave:
        vco_edges = edges.cycle_edges(time, wave["phase"])
    else:
        vco_edges = edges.crossings(time, wave["tp"] - wave["tn"], 0.0)
    return lockmeas.lock_figures(ref_edges, fb_edges, vco_edges, RATIO), ref_edges, fb_edges


def print_pre(pre):
    if "cpu" in pre:
        print(f"slice_ns = {T_PRE * 1e9:.1f}")
        print(f"slice_cpu_s = {pre['cpu']:.0f}")
    for reading in pre["windows"]:
        print_window("whole", reading)
    print(f"whole_f_ghz = {pre['frequency'] / 1e9:.5f}")
    print(f"whole_settle_mhz = {pre['settle'] / 1e6:.3f}")
    print(f"whole_vctrl_v = {pre['vctrl']:.4f}")
    print(f"fit_offset_mhz = {pre['offset'] / 1e6:.3f}")
    print(f"fit_offset_abs_mhz = {abs(pre['offset']) / 1e6:.3f}")
    print(f"short_vctrl_start_v = {pre['vctrl_start']:.4f}")


def print_window(stem, reading):
    """One window of the whole deck held: its frequency, mean vctrl and c1top, and the fit's frequency at
    that mean vctrl."""
    span = f"{reading['begin'] * 1e9:.0f}_{reading['end'] * 1e9:.0f}ns"
    print(f"{stem}_f_ghz_{span} = {reading['frequency'] / 1e9:.5f}")
    print(f"{stem}_vctrl_v_{span} = {reading['vctrl']:.5f}")
    if "c1top" in reading:
        print(f"{stem}_c1top_v_{span} = {reading['c1top']:.5f}")
    print(f"{stem}_fit_f_ghz_{span} = {reading['fit'] / 1e9:.5f}")
    print(f"{stem}_offset_mhz_{span} = {reading['offset'] / 1e6:.3f}")


def print_corrections(corrections):
    for segment in corrections["segments"]:
        name = segment["name"]
        print(f"{name}_phase_error_ps = {segment['phase_error'] * 1e12:.1f}")
        print(f"{name}_expected_mv = {segment['expected'] * 1e3:.4f}")
        print(f"{name}_correction_mv = {segment['change'] * 1e3:.4f}")
        print(f"{name}_correction_ratio = {segment['ratio']:.3f}")
    print(f"short_difference_ratio = {corrections['difference_ratio']:.3f}")
    print(f"short_offset_mv = {corrections['offset'] * 1e3:.4f}")
    print(f"short_offset_ps = {corrections['offset_s'] * 1e12:.1f}")


def print_lock(figures, run):
    print(f"count_error = {figures.count_error:.6g}")
    print(f"phase_error_ps = {figures.phase_error_ps:.6g}")
    print(f"phase_drift_ps = {figures.phase_drift_ps:.6g}")
    print(f"lock_run = {run}")


# FORMS

def whole(folder, vdd, summary):
    """2 us of the whole transistor deck from a 0.2 ns phase error, at its own lock voltage."""
    band, _, oscillator, _, cpu, start = presets(folder, vdd)
    pre = whole_pre(folder, band, oscillator, start, vdd)
    cpu["pre"] = pre["cpu"]
    print_pre(pre)
    ref_delay, first_fb = first_alignment(pre["wave"], vdd, PHASE_ERROR, running=True)
    data = folder / "loop.data"
    cpu["loop"] = simulate(folder, "loop", transistor_loop(band, pre["vctrl_start"], start, ref_delay,
                                                           first_fb + 0.5e-9, T_SETTLE, data))
    wave = edges.read_wrdata(data, WHOLE_COLUMNS)
    figures, ref_edges, fb_edges = lock_from(wave, vdd)
    print_lock(figures, 2)
    end = end_figures(wave, oscillator, ref_edges)
    print(f"end_c1top_v = {end['c1top']:.5f}")
    print(f"end_vctrl_v = {end['vctrl']:.5f}")
    print(f"end_c1top_less_lock_mv = {(end['c1top'] - oscillator.vctrl_lock) * 1e3:.2f}")
    print(f"end_vctrl_less_lock_mv = {(end['vctrl'] - oscillator.vctrl_lock) * 1e3:.2f}")
    print(f"end_f_ghz = {end['frequency'] / 1e9:.6f}")
    print(f"end_fit_f_ghz = {end['fit'] / 1e9:.6f}")
    print(f"end_fit_offset_mhz = {end['offset'] / 1e6:.3f}")
    for name, value in cpu.items():
        print(f"cpu_s_{name} = {value:.0f}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")
    write_trace(wave["time"], wave["vctrl"], ref_edges, fb_edges, folder / "loop_trace.csv")
    summary.update(form="whole", figures=dataclasses.asdict(figures), cpu_s=cpu,
                   vctrl_start=pre["vctrl_start"], fit_offset_hz=pre["offset"], end=end)


def creep(folder, vdd, summary):
    """The whole deck's pre-run taken to CREEP_STOP with hold high, read in windows of CREEP_WINDOW."""
    band, _, oscillator, _, cpu, start = presets(folder, vdd)
    data = folder / "creep.data"
    cpu["creep"] = simulate(folder, "creep", transistor_loop(band, oscillator.vctrl_lock, start, 1e-9, 1.0,
                                                             CREEP_STOP, data))
    wave = edges.read_wrdata(data, WHOLE_COLUMNS)
    # The first window starts where the pre-run's do, after the kick
    bounds = np.arange(0.0, CREEP_STOP + CREEP_WINDOW / 2, CREEP_WINDOW)
    bounds[0] = PRE_WINDOWS[0]
    readings = window_readings(wave, oscillator, bounds)
    for reading in readings:
        print_window("creep", reading)
    pre = pre_figures(wave, oscillator)
    print_pre(pre)
    last = readings[-1]
    # From the pre-run's reading to the last window
    print(f"creep_f_fall_mhz = {(pre['frequency'] - last['frequency']) / 1e6:.3f}")
    print(f"creep_vctrl_fall_mv = {(pre['vctrl'] - last['vctrl']) * 1e3:.2f}")
    print(f"creep_c1top_change_mv = {(last['c1top'] - pre['c1top']) * 1e3:.2f}")
    print(f"creep_offset_change_mhz = {(last['offset'] - pre['offset']) / 1e6:.3f}")
    print(f"creep_fit_offset_abs_mhz = {abs(last['offset']) / 1e6:.3f}")
    for name, value in cpu.items():
        print(f"cpu_s_{name} = {value:.0f}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")
    summary.update(form="creep", band=band, oscillator=dataclasses.asdict(oscillator), cpu_s=cpu,
                   pre={key: value for key, value in pre.items() if key != "wave"}, creep=readings)


def end_figures(wave, oscillator, ref_edges):
    """The whole deck over the last COUNT_CYCLES reference cycles: mean c1top and vctrl, the deck's
    frequency, the fit's at that mean vctrl and the deck's offset from it."""
    cycles = lockmeas.COUNT_CYCLES
    if ref_edges.size < cycles + 1:
        raise spice.SimulationError(f"whole run: {ref_edges.size} reference edges, {cycles + 1} needed")
    reading, = window_readings(wave, oscillator, np.array([ref_edges[-cycles - 1], ref_edges[-1]]))
    return reading


def presets(folder, vdd):
    """Band by the search's own rule, then the oscillator's fit in that band and the loop's gains.

    Every point is a settled tank loaded as hydex_pll loads it. The start at the lock voltage is
    kept for the transistor runs.
    """
    cpu = {}
    runs = TankRuns(folder, vdd)
    band, table, simulated = choose_band(runs, vdd)
    print(f"band = {band}")
    print(f"band_f_ghz = {table[band] / 1e9:.5f}")
    print(f"bands_simulated = {len(simulated)}")

    # The window's points leave the curve up to 0.4 MHz off between them where Kvco bends, so three more
    # points close round the first fit's lock voltage pin it there.
    levels = [round(level, 4) for level in np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, FIT_POINTS)]
    found = runs.points([(band, level) for level in levels], band)
    oscillator = fit_oscillator(*fit_points(found, band), vctrl_load=0.0)
    near = [round(oscillator.vctrl_lock + offset, 4) for offset in LOCK_POINTS_V]
    found.update(runs.points([(band, level) for level in near if (band, level) not in found], band))
    levels = sorted({level for _, level in found})
    frequencies = [found[(band, level)]["frequency"] for level in levels]
    oscillator = fit_oscillator(*fit_points(found, band), vctrl_load=0.0)
    lock = round(oscillator.vctrl_lock, 4)
    start = runs.warm_starts(band, [lock])[lock]
    cpu["tank"] = runs.cpu
    gains, cpu["gains"] = measure_gains(folder, band, oscillator.vctrl_lock, vdd)
    oscillator = dataclasses.replace(oscillator, vctrl_load=gains["vctrl_load"])
    for level, value in zip(levels, frequencies):
        print(f"fit_f_ghz_at_{level * 1000:.0f}mv = {value / 1e9:.5f}")
        print(f"fit_vctrl_at_{level * 1000:.0f}mv = {found[(band, level)]['vctrl']:.5f}")
    print(f"fit_settle_mhz = {runs.settle / 1e6:.3f}")
    print(f"tank_sessions = {runs.sessions}")
    print(f"tank_long_points = {runs.long_points}")
    print(f"vctrl_lock_v = {oscillator.vctrl_lock:.4f}")
    print(f"kvco_mhz_per_v = {oscillator.kvco / 1e6:.1f}")
    print(f"icp_ua = {gains['icp'] * 1e6:.2f}")
    print(f"vctrl_load_ff = {gains['vctrl_load'] * 1e15:.1f}")
    for name in ("r1", "r3"):
        print(f"{name}_kohm = {gains[name] / 1e3:.3f}")
    for name in ("c1", "c2", "c3"):
        print(f"{name}_pf = {gains[name] * 1e12:.3f}")
    return band, table, oscillator, gains, cpu, start


def two_runs(folder, vdd, summary):
    """Settling run on a fitted oscillator and divider, then ten reference cycles on transistors."""
    band, table, oscillator, gains, cpu, start = presets(folder, vdd)
    periods = int(np.ceil((T_SETTLE + T_REF) * F_VCO / RATIO_INT)) + 8
    rises, falls = divider_edges(periods)
    table_fb = fb_table(rises, falls)

    # The settling run and the transistor runs are independent once the fit is known, so they run
    # side by side, each as one single-threaded ngspice.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, folder, oscillator, table_fb, rises, vdd)
        transistor = pool.submit(transistor_runs, folder, band, oscillator, start, gains, vdd)
        figures, run, vctrl_settled, cpu["settle_pre"], cpu["settle"] = settling.result()
        # A failed transistor run still leaves the settling run's figures printed.
        try:
            short = transistor.result()
        except (spice.SimulationError, edges.WaveformError) as failure:
            short = failure

    # MODEL AGREEMENT
    params = loop_model.LoopParameters(icp=gains["icp"], kvco=oscillator.kvco, r1=gains["r1"], c1=gains["c1"],
                                       c2=gains["c2"], r3=gains["r3"], c3=gains["c3"] + gains["vctrl_load"],
                                       ratio=RATIO)
    times, measured, index = run["response"]
    shape = loop_model.phase_step_response(params, times - times[0], 1.0)
    step_error, step, settled = lockmeas.step_agreement(measured, shape, index % lockmeas.WINDOW_CYCLES)
    predicted = step * shape + settled[index % lockmeas.WINDOW_CYCLES]
    # Agreement with a constant settled error fitted to the whole response, for comparison only
    constant = float(np.dot(measured - PHASE_ERROR * shape, 1 - shape) / np.dot(1 - shape, 1 - shape))
    constant_error = lockmeas.step_error(measured - constant, (PHASE_ERROR - constant) * shape,
                                         PHASE_ERROR - constant)
    wave = run["wave"]
    write_trace(wave["time"], wave["vctrl"], run["ref_edges"], run["fb_edges"], folder / "loop_trace.csv",
                (times, measured, predicted))

    print_lock(figures, 1)
    print(f"settled_vctrl_offset_mv = {(vctrl_settled - oscillator.vctrl_lock) * 1e3:.2f}")
    print(f"settle_divider_error_cycles = {run['divider_error']:.4f}")
    print(f"settle_fb_spread_ps = {run['fb_spread'] * 1e12:.1f}")
    print(f"initial_error_ps = {measured[0] * 1e12:.2f}")
    print(f"step_ps = {step * 1e12:.2f}")
    print(f"static_offset_ps = {settled.mean() * 1e12:.2f}")
    print(f"settled_ripple_ps = {np.ptp(settled) * 1e12:.2f}")
    print(f"step_error_constant_settled_pct = {constant_error * 100:.2f}")
    print(f"step_error_pct = {step_error * 100:.2f}")
    if isinstance(short, Exception):
        raise short
    pre, (miscounts, counts, segments, cpu["short"]) = short
    cpu["pre"] = pre["cpu"]
    print_pre(pre)
    corrections = judge_corrections(segments, gains, oscillator.kvco)
    print_corrections(corrections)
    print(f"short_miscounts = {miscounts}")
    print(f"short_correction_right = {int(corrections['right'])}")
    for name, value in cpu.items():
        print(f"cpu_s_{name} = {value:.0f}")
    print(f"cpu_s = {sum(cpu.values()):.0f}")
    summary.update(form="two runs", band=band, band_table=table, figures=dataclasses.asdict(figures),
                   vctrl_lock=oscillator.vctrl_lock, vctrl_settled=vctrl_settled, kvco=oscillator.kvco,
                   oscillator=dataclasses.asdict(oscillator), gains=gains, model=dataclasses.asdict(params),
                   step_error=step_error, step_s=step, settled_error_s=list(settled),
                   short_counts=[int(value) for value in counts],
                   short_corrections=corrections,
                   fit_offset_hz=pre["offset"], whole_frequency_hz=pre["frequency"],
                   short_vctrl_start=pre["vctrl_start"], cpu_s=cpu)


def read_settling(path):
    """A settling run's waves, with the fitted oscillator's phase in cycles from the divider's release."""
    wave = edges.read_wrdata(path, ["ref_d", "fb", "vctrl", "slip"])
    wave["phase"] = wave["slip"] + F_VCO * np.maximum(wave["time"] - T_DIV_RELEASE, 0.0)
    return wave


def settling_run(folder, oscillator, table_fb, rises, vdd):
    """2 us from a 0.2 ns phase error on the fitted oscillator and divider."""
    vctrl = oscillator.vctrl_lock
    pre_data = folder / "settle_pre.data"
    t_pre = T_DIV_RELEASE + (rises[0] + 8) / F_VCO
    pre_cpu = simulate(folder, "settle_pre", settling_deck(oscillator, table_fb, vctrl, 1e-9, 1.0, t_pre, pre_data))
    ref_delay, first_fb = first_alignment(read_settling(pre_data), vdd, PHASE_ERROR)
    data = folder / "settle.data"
    t_hold_release = first_fb + 0.5e-9
    decks = [settling_deck(oscillator, table_fb, vctrl, ref_delay, t_hold_release, T_SETTLE, data, step)
             for step in SETTLE_STEPS]
    cpu, attempts = run_through(folder, "settle", decks)
    print(f"settle_attempts = {attempts}")
    wave = read_settling(data)
    figures, ref_edges, fb_edges = lock_from(wave, vdd)
    divider_error, fb_spread = check_divider(wave, fb_edges, rises)
    if divider_error > 0.5:
        raise spice.SimulationError(f"settling run: an fb period is {divider_error:.3f} cycles off its ratio")
    response = step_response(ref_edges, fb_edges, rises, t_hold_release)
    run = {"wave": wave, "ref_edges": ref_edges, "fb_edges": fb_edges, "response": response,
           "divider_error": divider_error, "fb_spread": fb_spread}
    return figures, run, float(wave["vctrl"][-1]), pre_cpu, cpu


def run_through(folder, name, decks, run=simulate):
    """Run DECKS in turn until one is not stopped by a collapsed time step, and return the CPU of every
    attempt and their count. Any other failure, or the last deck's, is raised."""
    cpu = 0.0
    for attempt, deck in enumerate(decks, 1):
        try:
            return cpu + run(folder, f"{name}{attempt}", deck), attempt
        except spice.SimulationError as failure:
            cpu += failure.cpu_s
            if "Timestep too small" not in str(failure) or attempt == len(decks):
                raise
            # ngspice's own words would void the bench's figures, so the log is only named
            print(f"{name} attempt {attempt} stopped on a collapsed time step, see {name}{attempt}.log",
                  file=sys.stderr)
    raise spice.SimulationError(f"{name}: no deck to run")


def whole_pre(folder, band, oscillator, start, vdd):
    """The whole deck held at the fit's lock voltage, and its figures from pre_figures."""
    data = folder / "pre.data"
    cpu = simulate(folder, "pre", transistor_loop(band, oscillator.vctrl_lock, start, 1e-9, 1.0, T_PRE, data))
    wave = edges.read_wrdata(data, WHOLE_COLUMNS)
    return dict(pre_figures(wave, oscillator), wave=wave, cpu=cpu)


def pre_figures(wave, oscillator):
    """The whole deck's offset from the fit, its settling, and the voltage at which the whole deck runs
    at the lock frequency.

    The fit is a curve of frequency against the mean vctrl of each point's window. With hold high the
    whole deck's vctrl floats, and the varactors' rectified pull lifts its mean a few millivolts above
    c1top, then lets it fall back over about 200 ns. So each of three windows over PRE_WINDOWS takes
    the deck's frequency less the fit's at that window's own mean vctrl. The offset and the voltage
    come from the last two windows. The start is the mean vctrl at which the deck would run at the
    lock frequency, where c1top sits once the rectified offset has gone.
    """
    readings = window_readings(wave, oscillator, np.linspace(*PRE_WINDOWS, 4))
    offsets = [reading["offset"] for reading in readings]
    settle = tank.settling_error(offsets)
    if settle > PRE_TOLERANCE:
        raise spice.SimulationError(f"pre-run: the whole deck's offset from the fit is still settling by "
                                    f"{settle / 1e6:.2f} MHz")
    judged = readings[1:]
    frequency = float(np.mean([reading["frequency"] for reading in judged]))
    vctrl = float(np.mean([reading["vctrl"] for reading in judged]))
    figures = {"frequency": frequency, "settle": settle, "vctrl": vctrl,
               "offset": float(np.mean(offsets[1:])), "windows": judged,
               "vctrl_start": vctrl - (frequency - F_VCO) / oscillator.kvco}
    if "c1top" in wave:
        figures["c1top"] = float(np.mean([reading["c1top"] for reading in judged]))
    return figures


def window_readings(wave, oscillator, bounds):
    """The whole deck's frequency, mean vctrl and mean c1top in each window between BOUNDS, the fit's
    frequency at that mean vctrl, and the deck's offset from the fit."""
    time = wave["time"]
    differential = wave["tp"] - wave["tn"]
    both = np.sort(np.concatenate([edges.crossings(time, differential, 0.0),
                                   edges.crossings(time, differential, 0.0, rising=False)]))
    readings = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        frequency, = tank.window_frequencies(both, begin, end, count=1)
        vctrl = mean_over(time, wave["vctrl"], begin, end)
        fit = float(oscillator.frequency(vctrl))
        reading = {"begin": float(begin), "end": float(end), "frequency": float(frequency), "vctrl": vctrl,
                   "fit": fit, "offset": float(frequency) - fit}
        if "c1top" in wave:
            reading["c1top"] = mean_over(time, wave["c1top"], begin, end)
        readings.append(reading)
    return readings


def mean_over(time, value, begin, end):
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 2:
        raise edges.WaveformError(f"no samples between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def transistor_short(folder, band, vctrl, start, pre_wave, gains, vdd):
    """Ten reference cycles of the whole transistor deck from VCTRL, fb late for the first periods of
    SHORT_SEGMENTS and early for the rest, with the phase errors and the change of the filter's charge
    over each part."""
    rises, first_fb = short_reference(pre_wave, vdd)
    data = folder / "short.data"
    release = first_fb + 0.5e-9
    t_stop = first_fb + (SHORT_CYCLES + 0.5) * T_REF
    cpu = simulate(folder, "short", transistor_loop(band, vctrl, start, rises, release, t_stop, data))
    wave = edges.read_wrdata(data, WHOLE_COLUMNS)
    miscounts, counts = count_check(wave, vdd)
    bounds = [first_fb + (end + 0.5) * T_REF for end in [0] + [end for _, _, end in SHORT_SEGMENTS]]
    return miscounts, counts, short_segments(wave, vdd, bounds, gains), cpu


def short_reference(pre_wave, vdd):
    """Rising edges of the reference source that put fb each segment's phase error after ref_d, on the
    mean of that segment's own periods, and fb's first edge.

    The reference path's delay comes from the pre-run, whose source rose at 1 ns and every period after.
    """
    fb_edges = edges.crossings(pre_wave["time"], pre_wave["fb"], vdd / 2)
    ref_edges = edges.crossings(pre_wave["time"], pre_wave["ref_d"], vdd / 2)
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise spice.SimulationError("pre-run: the divider or the reference path never switched")
    first_fb = fb_edges[0]
    anchor = fb_anchor(fb_edges)
    path_delay = (ref_edges[0] - 1e-9) % T_REF
    pattern = np.array(mash.divider_ratios(RATIO_INT, RATIO_FRAC, SHORT_CYCLES)) - RATIO
    lag = np.cumsum(pattern) / F_VCO
    targets = []
    begin = 0
    for _, sign, end in SHORT_SEGMENTS:
        offset = lag[begin:end].mean() - sign * SHORT_PHASE_ERROR
        targets += [anchor + period * T_REF + offset for period in range(begin + 1, end + 1)]
        begin = end
    first = targets[0] - T_REF
    while first - T_REF - path_delay > 0.5e-9:
        first -= T_REF
    earlier = list(np.arange(first, targets[0] - T_REF / 2, T_REF))
    return [target - path_delay for target in earlier + targets + [targets[-1] + T_REF]], first_fb


def short_segments(wave, vdd, bounds, gains):
    """Each segment of SHORT_SEGMENTS between its two BOUNDS: fb less ref_d at every fb edge inside, and
    the change of the filter's charge."""
    if len(bounds) != len(SHORT_SEGMENTS) + 1:
        raise spice.SimulationError(f"transistor run: {len(bounds)} bounds for {len(SHORT_SEGMENTS)} segments")
    time = wave["time"]
    fb_edges = edges.crossings(time, wave["fb"], vdd / 2)
    ref_edges = edges.crossings(time, wave["ref_d"], vdd / 2)
    segments = []
    begin = 0
    for (name, sign, end), start, stop in zip(SHORT_SEGMENTS, bounds[:-1], bounds[1:]):
        inside = fb_edges[(fb_edges > start) & (fb_edges <= stop)]
        if inside.size != end - begin:
            raise spice.SimulationError(f"transistor run: {inside.size} fb edges in the {name} segment, "
                                        f"{end - begin} expected")
        errors = paired_errors(ref_edges, inside)
        segments.append({"name": name, "sign": sign, "errors": errors,
                         "change": filter_charge(wave, stop, gains) - filter_charge(wave, start, gains)})
        begin = end
    return segments


def paired_errors(ref_edges, fb_edges):
    """fb less the nearest ref_d edge, for every edge of FB_EDGES, each within half a period."""
    if ref_edges.size == 0:
        raise spice.SimulationError("transistor run: ref_d never switched")
    nearest = ref_edges[np.abs(ref_edges[None, :] - fb_edges[:, None]).argmin(axis=1)]
    errors = fb_edges - nearest
    if np.any(np.abs(errors) >= T_REF / 2):
        raise spice.SimulationError("transistor run: an fb edge has no ref_d edge within half a period")
    return errors


def filter_charge(wave, end, gains):
    """The filter's charge over CHARGE_WINDOW up to END, as the voltage it gives on the filter's whole
    capacitance (C1, C2, C3 and the oscillator's load on vctrl).

    vctrl and vcp still carry the last pump pulses when a segment ends, so every capacitor of the filter
    is read rather than one node.
    """
    parts = {"c1top": gains["c1"], "vcp": gains["c2"], "vctrl": gains["c3"] + gains["vctrl_load"]}
    missing = [node for node in parts if node not in wave]
    if missing:
        raise edges.WaveformError(f"transistor run: no {', '.join(missing)} in the waves")
    charge = sum(capacitance * wave[node] for node, capacitance in parts.items())
    return mean_over(wave["time"], charge, end - CHARGE_WINDOW, end) / sum(parts.values())


def judge_corrections(segments, gains, kvco):
    """Each segment's change of the filter's charge against the pump's charge for its measured phase errors.

    A charge of q each cycle that does not depend on the error (the pump's static phase and leakage) is
    common to both segments, so q is taken from their sum and each segment is judged without it, within
    SHORT_TOLERANCE of the pump current times its summed errors over the filter's capacitance. The late
    less the early change is judged on the same tolerance. The flag is 1 only when fb was late on the
    first segment's mean and early on the second's, each segment agrees and the difference agrees.
    """
    capacitance = gains["c1"] + gains["c2"] + gains["c3"] + gains["vctrl_load"]
    scale = np.sign(kvco) * gains["icp"] / capacitance
    cycles = sum(segment["errors"].size for segment in segments)
    expected = [scale * float(np.sum(segment["errors"])) for segment in segments]
    common = sum(segment["change"] - value for segment, value in zip(segments, expected)) / cycles
    judged = []
    for segment, value in zip(segments, expected):
        own = segment["change"] - common * segment["errors"].size
        ratio = own / value if value else float("inf")
        judged.append(dict(segment, expected=value, ratio=ratio,
                           phase_error=float(np.mean(segment["errors"])),
                           right=bool(np.sign(np.mean(segment["errors"])) == segment["sign"]
                                      and abs(ratio - 1) <= SHORT_TOLERANCE)))
    late, early = judged
    wanted = late["expected"] - early["expected"]
    difference = (late["change"] - early["change"]) / wanted if wanted else float("inf")
    return {"segments": judged, "difference_ratio": difference,
            "offset": common * cycles / len(segments), "offset_s": common / scale if scale else float("nan"),
            "right": all(segment["right"] for segment in judged) and abs(difference - 1) <= SHORT_TOLERANCE}


def transistor_runs(folder, band, oscillator, start, gains, vdd):
    """The pre-run, then the short run from the whole deck's own lock voltage."""
    pre = whole_pre(folder, band, oscillator, start, vdd)
    return pre, transistor_short(folder, band, pre["vctrl_start"], start, pre["wave"], gains, vdd)


def main():
    corner, vdd = spice.corner()
    folder = spice.work_dir()
    summary = {"corner": corner}
    form = os.environ.get("HYDEX_LOOP_FORM", "two runs")
    if form == "whole":
        whole(folder, vdd, summary)
    elif form == "creep":
        creep(folder, vdd, summary)
    elif form == "two runs":
        two_runs(folder, vdd, summary)
    else:
        raise spice.SimulationError(f"HYDEX_LOOP_FORM = {form!r}: expected 'two runs', 'whole' or 'creep'")
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=plain))


def plain(value):
    return value.tolist() if isinstance(value, np.ndarray) else float(value)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, edges.WaveformError, lockmeas.LockMeasurementError,
            bandsearch.BandSearchError, loop_model.LoopModelError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
