import math

import numpy as np
from scipy import optimize

from hydex import spice
from hydex.edges import WaveformError
from model import loop
from benches.model.common import ICP_NOMINAL_CODE, BenchError, echoed, instance, rail, simulate

AC_START_HZ, AC_STOP_HZ = 10e3, 300e6
AC_POINTS_PER_DECADE = 40
FIT_STOP_HZ = 20e6  # ten times the highest bandwidth allowed, where the loop gain is decided
FILTER_BANDWIDTH_AGREEMENT = 0.02
FILTER_PEAKING_AGREEMENT_DB = 0.1
PLAN_FILTER = {"r1": 11.7e3, "c1": 93e-12, "c2": 1.2e-12, "r3": 5.9e3, "c3": 0.9e-12}
PRESET_TAPS = {0: (0, 0), 1: (1, 0), 2: (0, 1)}   # cp_tap_v_K: tap 00, 01 and 10 as (tap0, tap1)


# DECKS

def taps_deck(vdd, lf_ports, cp_ports, preset_ports):
    """Operating point of vcp at each preset tap, the pump at its nominal code and held, as in the gain step."""
    lf_nets = {"vdd": "vdd", "vss": "0", "vcp": "vcp", "vctrl": "vctrl", "preset": "vdd"}
    cp_nets = {"vdd": "vdd", "vss": "0", "i_cp": "i_cp", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd",
               "vcp": "vcp", "hold": "vdd"}
    cp_nets.update({f"icp{bit}": "vdd" if ICP_NOMINAL_CODE >> bit & 1 else "0" for bit in range(3)})
    preset_nets = {"vdd": "vdd", "vss": "0", "i_cp": "i_cp", "vcp": "vcp", "preset": "vdd", "tap0": "tap0",
                   "tap1": "tap1"}
    lines = [
        "hydex_preset taps for the gain step of the loop model",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
        "vtap0 tap0 0 dc 0",
        "vtap1 tap1 0 dc 0",
        "xbias vdd 0 vdd i_cp aux aux aux aux hydex_bias",
        "vaux vdd aux 0",
        instance("xcp", "hydex_cp", cp_ports, cp_nets),
        instance("xpreset", "hydex_preset", preset_ports, preset_nets),
        instance("xlf", "hydex_lf", lf_ports, lf_nets),
        ".options gminsteps=0",
        ".control",
        "set num_threads=1",
    ]
    for index, (tap0, tap1) in PRESET_TAPS.items():
        lines += [f"alter vtap0 dc={vdd * tap0}", f"alter vtap1 dc={vdd * tap1}", "op", "let tap = v(vcp)",
                  f'echo "tap_{index} = $&tap"', "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def filter_deck(vdd, vlock, band, code, lf_ports, cp_ports, preset_ports, preset=False):
    """AC impedance at vcp with the pump on vcp and the oscillator on vctrl.

    With PRESET the mid tap holds vcp instead of the DC path.
    """
    lf_nets = {"vdd": "vdd", "vss": "0", "vcp": "vcp", "vctrl": "vctrl", "preset": "preset"}
    cp_nets = {"vdd": "vdd", "vss": "0", "i_cp": "i_cp", "up": "0", "upb": "vdd", "dn": "0", "dnb": "vdd",
               "vcp": "vcp", "hold": "0",
               "icp0": rail(code & 1), "icp1": rail(code >> 1 & 1), "icp2": rail(code >> 2 & 1)}
    preset_nets = {"vdd": "vdd", "vss": "0", "i_cp": "i_cp", "vcp": "vcp", "preset": "preset", "tap0": "tap0",
                   "tap1": "tap1"}
    name = "preset" if preset else "filter"
    lines = [
        "hydex_cp, hydex_preset and hydex_lf in preset, for the loop model" if preset else "hydex_lf as the loop sees it, for the loop model",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
        f"vpreset preset 0 {vdd if preset else 0}",
        "vtap0 tap0 0 dc 0",
        "vtap1 tap1 0 dc 0",
        "xbias vdd 0 vdd i_cp i_vco aux aux aux hydex_bias",
        "vaux vdd aux 0",
        instance("xcp", "hydex_cp", cp_ports, cp_nets),
        instance("xpreset", "hydex_preset", preset_ports, preset_nets),
        instance("xlf", "hydex_lf", lf_ports, lf_nets),
        "xvco vdd 0 tp tn vctrl " + " ".join(rail(band >> bit & 1) for bit in range(5)) + " i_vco vdd hydex_vco",
        "xcoil tp tn 0 hydex_coil",
    ]
    if not preset:
        lines += ["* A DC path to the lock voltage that is open at every measured frequency",
                  f"vlock lock 0 dc {vlock:.5f}",
                  "lbias lock vcp 1e6"]
    # Gmin stepping fails on these operating points at tt_1v20_27C and ff_1v26_m40C before source
    # stepping finds them, so it is left out. The taps came out the same, and the preset fit within
    # 0.01%.
    lines += ["iin 0 vcp dc 0 ac 1", ".options gminsteps=0", ".control", "set num_threads=1"]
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


# FIT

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


# PRESET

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


# MEASUREMENT

def measure_taps(vdd, ports, folder):
    """Voltage of each preset tap, as cp_tap_v_K reads it."""
    cpu = simulate(taps_deck(vdd, ports["hydex_lf"], ports["hydex_cp"], ports["hydex_preset"]), folder / "taps",
                   name="taps")
    return read_taps(folder / "taps/taps.log"), cpu


def read_taps(path):
    found = echoed(path, [f"tap_{index}" for index in PRESET_TAPS])
    taps = {index: found[f"tap_{index}"] for index in PRESET_TAPS}
    if not taps[2] < taps[0] < taps[1]:
        raise BenchError(f"the preset taps read low {taps[2]:.4f}, mid {taps[0]:.4f} and high {taps[1]:.4f} V, "
                         "not in that order")
    return taps


def measure(vdd, vlock, band, code, ports, folder):
    cpu = simulate(filter_deck(vdd, vlock, band, code, ports["hydex_lf"], ports["hydex_cp"],
                                ports["hydex_preset"]), folder / "filter",
                    name="filter")
    frequency, impedance, transimpedance = read_filter(folder / "filter" / "filter.dat")
    parts, fit_error = fit_filter(frequency, impedance, transimpedance)

    cpu += simulate(filter_deck(vdd, vlock, band, code, ports["hydex_lf"], ports["hydex_cp"],
                                ports["hydex_preset"], preset=True),
                     folder / "preset", name="preset")
    preset_frequency, preset_impedance, _ = read_filter(folder / "preset" / "preset.dat")
    series, ladder, preset_error = fit_preset(preset_frequency, preset_impedance, parts)
    if not series < parts["r1"]:
        raise BenchError(f"preset leaves {series:.0f} ohm in series with C1, not less than R1 ({parts['r1']:.0f} ohm)")
    switch = 1 / (1 / series - 1 / parts["r1"])
    return {"frequency": frequency, "transimpedance": transimpedance, "parts": parts, "fit_error": fit_error,
            "ladder": ladder, "switch": switch, "preset_fit_error": preset_error}, cpu
