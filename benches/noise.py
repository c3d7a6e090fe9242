#!/usr/bin/env python3
"""Jitter estimate at one corner from .noise of the blocks and the oscillator's impulse sensitivity.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure
printed here is an estimate from the schematic: .noise at bias points, an impulse sensitivity from
charge kicks in one noiseless transient, and the modulator's sequence folded through the pump's
simulated charge curve, combined through the loop's transfer functions by model/budget.py.
"""

import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from hydex import pumpcurve, spice, tank  # noqa: E402
from hydex.lockpoint import DLINE_CODE, F_REF, F_VCO, ICP_CODE, RATIO, RATIO_FRAC, T_REF  # noqa: E402
from hydex.edges import WaveformError, crossings, read_wrdata  # noqa: E402
from hydex.tank import Start, Timing, gate_offsets, measure  # noqa: E402
from model import budget, loop  # noqa: E402
from model.budget import BudgetError  # noqa: E402

# Oscillator points, each one transient from the tank's running levels. A point that has not
# settled, or whose swing or common mode came out off the ones it was started at, runs again.
STEP_S = 5.2e-12  # 50 steps a cycle up to 3.85 GHz
POINT = Timing(stop=6e-9, start=1.5e-9, tolerance=0.5e6)
COARSE = Timing(stop=4e-9, start=1e-9, tolerance=3e6, noise=0.3e6)  # which side of the lock frequency
LONG = Timing(stop=14e-9, start=5e-9, tolerance=0.5e6)
PILOT = Timing(stop=6e-9, start=3e-9, tolerance=math.inf)  # only its levels and amplitude are used
GATE_PILOT_S = (0.3e-9, 1.6e-9)  # the varactor gates' offset, before it decays through 20 kohm
AMPLITUDE_TOLERANCE = 0.03
COMMON_MODE_TOLERANCE_V = 3e-3
PILOT_BAND = 16
PILOT_KICK_V = 0.6  # differential, near the running amplitude
TANK_F = 1.7e-12  # differential tank capacitance at TANK_HZ, sizes the kicks
TANK_HZ = 3.1e9
POINT_WAVES = ["tp", "tn", "tail"]
GATE_NODES = tank.gate_nodes()
BIAS_NODES = tank.bias_nodes()
COUPLED_NODES = ("vctrl",)  # the varactors' channel charge steps it at the kick, and R3 restores it over 10 ns
KVCO_DELTA_V = 0.05
PUSH_A = 5e-6  # 5% of the 100 uA that the bias sinks from the oscillator's tail diode
DIODE_A = 100e-6
SIDE_MARGIN_HZ = 1e6  # a short run's error beyond its settling estimate, from 120 ns runs

# Impulse sensitivity run
KICKS = 20
KICK_CHARGE = 10e-15  # about 1% of the tank's charge swing, well inside the linear range
KICK_EDGE = 2e-12
SLOT_CYCLES = 9
SKIP_CYCLES = 4  # over an amplitude time constant of the loaded tank
ISF_SETTLE_S = 4e-9  # the tank starts at its running levels, and the first 9 cycles are read from 1.1 ns
ISF_STEPS_PER_CYCLE = 50
BIAS_POINTS = 16

# Pump charge curve, fb lateness in seconds, each held for CURVE_HOLD reference cycles
CURVE_POINTS = (-1.3e-9, -0.8e-9, -0.3e-9, 0.0, 0.3e-9, 0.8e-9, 1.3e-9)
CURVE_HOLD = 2
CURVE_STEP = 50e-12

# Delay line input edge, and the run ends 0.7 ns after it. At ss_1v14_105C out has passed
# 90% of vdd 0.43 ns after it.
DLINE_EDGE_S = 0.2e-9
DLINE_RUN_S = 0.7e-9

MASH_CYCLES = 1 << 19
NOISE_R_SENSE = 1e6  # noiseless controlled sources copy the sensed current into this resistor
VCTRL_HOLD_R = "1e9"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def rail(bit):
    return "vdd" if bit else "0"


def head(title, kit_cells=False, noise_input=False, direct=False):
    """Title, models, cells and supply of a deck whose operating point goes to source stepping,
    after a plain Newton attempt only where DIRECT is set.

    The attempt fails on the oscillator decks and costs them 100 iterations. Where it
    converges, as on the filter and buffer decks, source stepping alone moves the noise by
    up to 0.2%, so those decks keep it.
    """
    # .noise needs an input source with an AC value, though only the output noise is used
    supply = "vsupply vdd 0 {vdd}" + (" ac 1" if noise_input else "")
    # Gmin stepping failed on the pump curve's operating point before source stepping found it,
    # and was slower than source stepping on the oscillator decks, so it is left out.
    return [title, spice.header_and_cells(kit_cells=kit_cells), supply,
            ".options gminsteps=0" + ("" if direct else " noopiter")]


class Runner:
    """One ngspice at a time, CPU seconds summed."""

    def __init__(self, folder):
        self.folder = folder
        self.cpu_s = 0.0
        self.decks = {}

    def __call__(self, name, lines):
        cpu = spice.run("\n".join(lines) + "\n", self.folder, name=name)
        self.cpu_s += cpu
        self.decks[name] = cpu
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


def point_deck(band, vctrl, push, vdd, start, stop, data_path, probes=()):
    """One transient of the oscillator at (BAND, VCTRL) with PUSH fed into i_vco, leaving its
    operating point as START says."""
    waves = " ".join(["v(tp) v(tn) v(xvco.tail)"] + [f"v({node})" for node in probes])
    lines = head("HYDEX oscillator point for the noise bench") + oscillator_core(band) + control_input(vctrl)
    lines += [
        "* PUSHING: current fed into i_vco lowers the diode's share of the bias sink, and so the tail",
        f"ipush vdd i_vco dc {push:.4e}",
    ]
    lines += tank.start_lines(start)
    lines += [".options method=trap", ".control", "set num_threads=1", "save " + waves,
              f"tran {STEP_S} {stop:.4e} 0 {STEP_S}", f"wrdata {data_path} {waves}", "quit", ".endc", ".end"]
    return lines


class Oscillator:
    """Settled points of the oscillator at one corner, started as the vco bench starts them.

    Two pilots at vdd/2 give the tank's running common mode, tail level and amplitude in the
    pilot band. A short gate pilot at each control voltage, or two 50 mV apart around it, give
    the offset that the swing leaves on the varactor gates and on vctrl, which every point there
    holds against, scaled
    by the square of its amplitude over the one in the gate pilot's window. The gates' offset
    decays through 20 kohm over about 100 ns, too slowly for a point's three windows to see,
    so a point whose amplitude or common mode comes out off the ones it was started at runs
    again from its own.
    """

    def __init__(self, run, vdd, pilot_band=PILOT_BAND):
        self.run = run
        self.vdd = vdd
        self.pilot_band = pilot_band
        self.levels = None
        self.operating_point = None
        self.gates = {}
        self.results = {}
        self.count = 0

    def transient(self, band, vctrl, push, start, timing, probes=(), kind="point"):
        self.count += 1
        name = f"{kind}{self.count}"
        path = self.run.folder / f"{name}.dat"
        self.run(name, point_deck(band, vctrl, push, self.vdd, start, timing.stop, path, probes))
        return path

    def level_start(self, seed=None):
        """Levels of the pilot band, from two pilots off the operating point, or one from SEED."""
        if self.levels is None:
            starts = [seed] if seed else [Start(charge=TANK_F * PILOT_KICK_V), None]
            start = starts[0]
            for _ in starts:
                path = self.transient(self.pilot_band, self.vdd / 2, 0.0, start, PILOT, kind="pilot")
                result = measure(path, PILOT, POINT_WAVES)
                if self.operating_point is None:
                    self.operating_point = result["initial_common_mode"], result["initial_tail"]
                start = Start(result["common_mode"], result["tail"], charge=TANK_F * result["amplitude"])
            self.levels = start, result["amplitude"]
        return self.levels[0]

    def move_pilot(self, band):
        """Pilot BAND from here on, from its levels seen so far.

        The gates' offset goes as the square of the amplitude only roughly, so a band that runs
        at another amplitude than the pilot band comes out some 0.5 MHz fast after 6 ns (at
        ss_1v14_105C, band 22 against band 16). Every result so far is kept only as coarse.
        """
        if band != self.pilot_band:
            amplitude, frequency, levels = self.seen(band, self.vdd / 2, 0.0)
            self.pilot_band = band
            self.levels = None
            self.gates.clear()
            for result in self.results.values():
                result["fine"] = False
            seed = Start(*levels, charge=TANK_F * (TANK_HZ / frequency) ** 2 * amplitude) if levels else None
            self.level_start(seed)

    def gate_pilot(self, vctrl):
        """Wave file of the gate pilot at VCTRL and the rms amplitude in its window."""
        if vctrl not in self.gates:
            timing = Timing(stop=GATE_PILOT_S[1], start=GATE_PILOT_S[0], tolerance=math.inf)
            path = self.transient(self.pilot_band, vctrl, 0.0, self.level_start(), timing,
                                  GATE_NODES + BIAS_NODES + COUPLED_NODES, kind="gates")
            wave = read_wrdata(path, POINT_WAVES + list(GATE_NODES + BIAS_NODES + COUPLED_NODES))
            inside = (wave["time"] >= GATE_PILOT_S[0]) & (wave["time"] <= GATE_PILOT_S[1])
            self.gates[vctrl] = path, float(np.sqrt(2 * np.mean((wave["tp"] - wave["tn"])[inside] ** 2)))
        return self.gates[vctrl]

    def warm_start(self, vctrl, amplitude, frequency, levels=None):
        """Start with the gates held against their offset at VCTRL for AMPLITUDE, the tank and
        tail at LEVELS (common mode, tail) or else at the pilot's, their distance from the
        operating point scaled for AMPLITUDE, and a kick to that amplitude."""
        pilot = self.level_start()
        (common_mode, tail), pilot_amplitude = self.operating_point, self.levels[1]
        if levels is None:
            scale = (amplitude / pilot_amplitude) ** 2
            levels = (common_mode + scale * (pilot.common_mode - common_mode), tail + scale * (pilot.tail - tail))
        return Start(*levels, charge=TANK_F * (TANK_HZ / frequency) ** 2 * amplitude,
                     held=self.held(vctrl, amplitude))

    def held(self, vctrl, amplitude):
        """Levels that hold the gates and vctrl against their offset at VCTRL for AMPLITUDE.

        Between two gate pilots at most KVCO_DELTA_V apart, such as the lock voltage between
        the Kvco points, the levels are interpolated from theirs. At typical that moved the
        lock point's reading by 0.014 MHz against a pilot of its own.
        """
        if vctrl not in self.gates:
            below = [key for key in self.gates if key < vctrl]
            above = [key for key in self.gates if key > vctrl]
            if below and above and min(above) - max(below) <= KVCO_DELTA_V * (1 + 1e-6):
                low, high = max(below), min(above)
                weight = (vctrl - low) / (high - low)
                return tuple((node, (1 - weight) * low_volts + weight * high_volts)
                             for (node, low_volts), (_, high_volts)
                             in zip(self.held(low, amplitude), self.held(high, amplitude)))
        path, gate_amplitude = self.gate_pilot(vctrl)
        return gate_offsets(path, *GATE_PILOT_S, (amplitude / gate_amplitude) ** 2, columns=POINT_WAVES,
                            coupled=COUPLED_NODES)

    def seen(self, band, vctrl, push):
        """Amplitude, frequency and levels last seen in BAND nearest VCTRL, else the pilot's.

        The tank's amplitude follows its tail current, so a point pushed otherwise than the one
        seen takes its amplitude times the tail's share left.
        """
        here = [(abs(key[1] - vctrl), abs(key[2] - push), key) for key in self.results if key[0] == band]
        if not here:
            self.level_start()
            return self.levels[1], TANK_HZ, None
        key = min(here)[2]
        result = self.results[key]
        amplitude = result["amplitude"] * (1 - (push - key[2]) / DIODE_A)
        return amplitude, result["frequency"], (result["common_mode"], result["tail"])

    @staticmethod
    def clear(result, margin):
        """True when a coarse RESULT lies more than MARGIN beyond its settling from the lock frequency."""
        return bool(margin) and result["settled"] and abs(result["frequency"] - F_VCO) > margin + result["settle"]

    def point(self, band, vctrl, push=0.0, margin=0.0):
        """Settled point at (BAND, VCTRL) with PUSH fed into i_vco.

        A point that only decides which side of the lock frequency a band lies on first runs
        short, and that run is taken when it lies more than MARGIN beyond its settling from
        the lock frequency.
        """
        key = (band, round(vctrl, 5), push)
        known = self.results.get(key)
        if known and (known["fine"] or self.clear(known, margin)):
            return known
        amplitude, frequency, levels = self.seen(band, vctrl, push)
        for timing in ((COARSE,) if margin else ()) + (POINT, POINT, LONG):
            start = self.warm_start(vctrl, amplitude, frequency, levels)
            path = self.transient(band, vctrl, push, start, timing)
            result = measure(path, timing, POINT_WAVES)
            off = abs(result["amplitude"] / amplitude - 1)
            moved = abs(result["common_mode"] - start.common_mode)
            if timing is COARSE and self.clear(result, margin):
                fine = False
                break
            if timing is not COARSE and result["settled"] and off <= AMPLITUDE_TOLERANCE \
                    and moved <= COMMON_MODE_TOLERANCE_V:
                fine = True
                break
            amplitude, frequency = result["amplitude"], result["frequency"]
            levels = result["common_mode"], result["tail"]
        else:
            raise WaveformError(f"{path}: band {band} at {vctrl:.4f} V, {push * 1e6:+.1f} uA pushed, settles "
                                f"within {result['settle'] / 1e6:.2f} MHz, its amplitude {off:.1%} and its "
                                f"common mode {moved * 1e3:.1f} mV off its start")
        self.results[key] = dict(result, long=timing is LONG, fine=fine)
        return self.results[key]

    def start(self, vctrl, band):
        """Start for another deck of BAND at VCTRL, at the levels of the point there."""
        result = self.point(band, vctrl)
        return self.warm_start(vctrl, result["amplitude"], result["frequency"],
                               (result["common_mode"], result["tail"]))


def nearer_by(pair):
    """How much nearer the lock frequency the second of PAIR lies than the first, Hz."""
    return abs(pair[0]["frequency"] - F_VCO) - abs(pair[1]["frequency"] - F_VCO)


def lock_point(oscillator, vdd):
    """Band nearest the lock frequency at vdd/2 by binary search, then the control voltage and Kvco.

    The search's decisions and the choice between the band found and the one above are taken
    from short runs where they are clear, and the chosen band becomes the pilot band.
    """
    band = 0
    for bit in reversed(range(5)):
        trial = band | 1 << bit
        if oscillator.point(trial, vdd / 2, margin=SIDE_MARGIN_HZ)["frequency"] <= F_VCO:
            band = trial
    if band < 31:
        pair = [oscillator.point(each, vdd / 2, margin=SIDE_MARGIN_HZ) for each in (band, band + 1)]
        doubt = sum(result["settle"] + SIDE_MARGIN_HZ for result in pair if not result["fine"])
        if abs(nearer_by(pair)) <= doubt:
            pair = [oscillator.point(each, vdd / 2) for each in (band, band + 1)]
        if nearer_by(pair) > 0:
            band += 1
    oscillator.move_pilot(band)

    near = [oscillator.point(band, vctrl)["frequency"]
            for vctrl in (vdd / 2 - KVCO_DELTA_V, vdd / 2, vdd / 2 + KVCO_DELTA_V)]
    kvco = (near[2] - near[0]) / (2 * KVCO_DELTA_V)
    if not kvco > 0:
        raise spice.SimulationError(f"band {band} has a Kvco of {kvco / 1e6:.1f} MHz/V")
    vctrl = vdd / 2 + (F_VCO - near[1]) / kvco
    if not 0.3 <= vctrl <= vdd - 0.3:
        raise spice.SimulationError(f"band {band} locks at {vctrl:.3f} V, outside the control window")
    return band, vctrl, kvco


def pushing(oscillator, band, vctrl):
    """Oscillator frequency per ampere of the bias's i_vco sink, at the lock point."""
    less, more = (oscillator.point(band, vctrl, push)["frequency"] for push in (PUSH_A, -PUSH_A))
    return (more - less) / (2 * PUSH_A)


def kick_times():
    """Kick centres, one a slot, stepping through the cycle by 1/KICKS of a period."""
    period = 1 / F_VCO
    return [ISF_SETTLE_S + slot * SLOT_CYCLES * period + (slot + 0.5) / KICKS * period for slot in range(KICKS)]


def isf_deck(band, vctrl, start, data_path):
    """Oscillator at the lock point, started at its running levels, with differential charge kicks
    from a PWL current source."""
    current = KICK_CHARGE / (2 * KICK_EDGE)
    pwl = ["0 0"]
    for centre in kick_times():
        begin = centre - 1.5 * KICK_EDGE
        pwl += [f"{begin:.6e} 0", f"{begin + KICK_EDGE:.6e} {current:.6e}",
                f"{begin + 2 * KICK_EDGE:.6e} {current:.6e}", f"{begin + 3 * KICK_EDGE:.6e} 0"]
    step = 1 / F_VCO / ISF_STEPS_PER_CYCLE
    stop = ISF_SETTLE_S + (KICKS * SLOT_CYCLES + 1) / F_VCO
    lines = head("HYDEX oscillator impulse sensitivity") + oscillator_core(band) + control_input(vctrl)
    lines += [
        "* CHARGE KICKS, INTO TP AND OUT OF TN",
        "ikick tn tp pwl(" + " ".join(pwl) + ")",
        *tank.start_lines(start, kick="istart"),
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
    lines = head("HYDEX pump output noise", noise_input=True, direct=True)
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
        "xcp vdd 0 i_cp up upb dn dnb vcp 0 " + " ".join(rail(bit) for bit in bits(ICP_CODE, 3)) + " hydex_cp",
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
        "xcp vdd 0 i_cp up upb dn dnb vcp 0 " + " ".join(rail(bit) for bit in bits(ICP_CODE, 3)) + " hydex_cp",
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
    lines = head("HYDEX loop filter transimpedance and noise", noise_input=True, direct=True)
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
    lines += [f"vref ref_src 0 pulse(0 {{vdd}} {DLINE_EDGE_S:.3e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})"]
    lines += drive("ref", "ref_src", "in")
    lines += [f"xdline vdd 0 in out {dline_code()} hydex_dline"] + dline_load()
    lines += [".options method=trap", ".control", "set num_threads=1",
              "save v(xdline.mid) v(out)", f"tran 1p {DLINE_EDGE_S + DLINE_RUN_S:.3e} 0 1p",
              f"wrdata {data_path} v(xdline.mid) v(out)", "quit", ".endc", ".end"]
    return lines


def dline_noise_deck(vdd, stem):
    """Input forced along a DC sweep, then .noise where mid and where out cross vdd/2."""
    lines = head("HYDEX delay line noise at its crossings", kit_cells=True, noise_input=True)
    lines += ["vin in 0 dc 0", f"xdline vdd 0 in out {dline_code()} hydex_dline"] + dline_load()
    lines += [
        ".control", "set num_threads=1", "set filetype=ascii",
        f"dc vin 0 {vdd} 0.002",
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
    lines = head("HYDEX output buffer noise at its balanced point", noise_input=True, direct=True)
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


def crossing_slope(time, values, edge):
    """Slope magnitude at EDGE of the parabola through the three samples nearest it.

    At 50 steps a cycle a straight line through those samples read the buffer's slope 0.6%
    below the parabola's, because its edge bends within the 13 ps that they span.
    """
    near = np.sort(np.argsort(np.abs(time - edge))[:3])
    if near.size < 3:
        raise WaveformError("fewer than three samples around a crossing")
    offset = time[near] - edge
    unit = float(np.ptp(offset))
    if not unit > 0:
        raise WaveformError("three samples around a crossing share one time")
    shape = np.polyfit(offset / unit, values[near], 2)
    return abs(float(shape[1])) / unit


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
    slopes = [crossing_slope(out_time, output, edge) for rising_edge in (True, False)
              for edge in crossings(out_time, output, 0.0, rising=rising_edge)]
    if len(slopes) < 4:
        raise WaveformError("output buffer: too few crossings in the settled window")

    # frequency before the first kick and after the last, which a settled start holds equal
    windows = isf_windows(period)
    ends = []
    for begin, end in (windows[0], windows[-1]):
        inside = rising[(rising >= begin) & (rising < end)]
        ends.append(1 / np.polyfit(np.arange(inside.size), inside, 1)[0])
    return {
        "phase": phase, "sensitivity": sensitivity, "period": fitted_period, "bias_phase": bias_phase,
        "bias_points": bias_points, "tank_cm": tank_cm, "swing": swing, "buffer_slope": float(np.mean(slopes)),
        "frequency_first": ends[0], "frequency_last": ends[1],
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
    points = Oscillator(run, vdd)
    band, vctrl, kvco = lock_point(points, vdd)
    lock = points.point(band, vctrl)

    # OSCILLATOR
    run("isf", isf_deck(band, vctrl, points.start(vctrl, band), folder / "isf.dat"))
    oscillator = oscillator_run(folder, vdd)
    tank_log = run("tank", tank_noise_deck(band, vctrl, oscillator["bias_points"], vdd, "tank"))
    vco_phase = budget.oscillator_phase_noise(frequency, oscillator["phase"], oscillator["sensitivity"],
                                              oscillator["bias_phase"], *tank_spectra(folder, frequency))

    # BIAS OF THE OSCILLATOR
    push = pushing(points, band, vctrl)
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
    mid_slope, mid_edge = edge_figures(edge_wave["time"], edge_wave["mid"], vdd / 2, False, vdd, after=DLINE_EDGE_S)
    out_slope, out_edge = edge_figures(edge_wave["time"], edge_wave["out"], vdd / 2, True, vdd, after=DLINE_EDGE_S)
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
        "lock_offset_mhz": (lock["frequency"] - F_VCO) / 1e6,
        "isf_offset_mhz": (oscillator["frequency_first"] - F_VCO) / 1e6,
        "isf_drift_mhz": (oscillator["frequency_last"] - oscillator["frequency_first"]) / 1e6,
        "settle_mhz": max(result["settle"] for result in points.results.values() if result["fine"]) / 1e6,
        "points": len(points.results),
        "point_runs": sum(1 for name in run.decks if name.startswith("point")),
        "isf_rms": float(np.sqrt(budget.periodic_mean(oscillator["phase"], oscillator["sensitivity"]**2))
                         * KICK_CHARGE * 1e3),
        "dline_edge_fs": dline_sigma * 1e15,
        "obuf_edge_fs": buffer_sigma * 1e15,
        "cpu_points_s": sum(cpu for name, cpu in run.decks.items() if name.startswith(("pilot", "gates", "point"))),
        "cpu_isf_s": run.decks["isf"],
        "cpu_s": run.cpu_s,
    }
    summary = {
        "corner": corner_name, "figures": figures, "frequency_hz": frequency.tolist(),
        "timing_s2_per_hz": {name: density.tolist() for name, density in timing.items()},
        "vco_free_running_dbc": budget.dbc_from_phase(vco_phase + ivco_phase).tolist(),
        "isf_phase": oscillator["phase"].tolist(), "isf_rad_per_c": oscillator["sensitivity"].tolist(),
        "charge_curve": {"lateness_s": lateness_points.tolist(), "charge_c": charges.tolist()},
        "mash_shift_s": shift, "pump_duty": duty, "tank_swing_v": oscillator["swing"],
        "oscillator_points": [
            {"band": band_key, "vctrl_v": vctrl_key, "push_a": push_key, "frequency_hz": result["frequency"],
             "settle_hz": result["settle"], "amplitude_v": result["amplitude"], "common_mode_v": result["common_mode"],
             "long": result["long"], "fine": result["fine"]}
            for (band_key, vctrl_key, push_key), result in points.results.items()],
        "cpu_by_deck_s": run.decks,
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
