import math

import numpy as np

from hydex import spice
from benches.model.common import (BenchError, alter_lines, bits, controls, echoed, instance, pfd_pin_loads,
                                  simulate)

# Codes around the rest code and across the range, enough for the end-point LSB and the bow.
DLINE_CODES = (0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63)
DLINE_TOP = 63
DLINE_EDGE_S = 0.3e-9
DLINE_STOP_S = 1.0e-9  # code 63 delivers its edge by 0.8 ns at ss_1v14_105C
# Against a 2 ps step the LSB moved by 0.03% at most and the bow by 0.003 LSB at the three corners.
DLINE_STEP_S = 4e-12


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
        lines += [f"tran {DLINE_STEP_S:g} {DLINE_STOP_S:.4e}",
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


def measure(vdd, ports, folder):
    cpu = simulate(dline_deck(vdd, DLINE_CODES, ports), folder / "dline", name="dline")
    delays = echoed(folder / "dline/dline.log", [f"delay_{code}" for code in DLINE_CODES])
    return dline_figures({code: delays[f"delay_{code}"] for code in DLINE_CODES}), cpu
