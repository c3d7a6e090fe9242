import numpy as np

from hydex import pumpcurve, spice
from hydex.edges import WaveformError, read_wrdata
from benches.model.common import (ICP_NOMINAL_CODE, T_REF, WINDOW_MARGIN, BenchError, alter_lines, bits,
                                  controls, echoed, instance, simulate)
from benches.model.pfd import pfd_and_pump

# TIMING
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
# 1.41 dB, so the curve keeps 10 ps. It starts on its first point: two cycles at zero phase before
# it moved no point by more than 0.006 fC and monitor_error_db by no more than 0.003 dB at the
# three corners.
CURVE_POINTS_S = (-1.3e-9, -0.3e-9, -0.1e-9, 0.0, 0.1e-9, 0.3e-9, 1.3e-9)
CURVE_HOLD = 2
CURVE_WARMUP = 0
CURVE_STEP_S = 10e-12


# PULSED GAIN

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


# CHARGE CURVE

def pump_curve_deck(vdd, vcp, code, ports):
    """PFD and pump at the lock voltage with fb stepped through the curve's phases against ref."""
    ref_pwl, fb_pwl, stop = pumpcurve.edge_sources(CURVE_POINTS_S, CURVE_HOLD, 2e-9, T_REF, level=f"{vdd}",
                                                   warmup=CURVE_WARMUP)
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
                                          T_REF, warmup=CURVE_WARMUP)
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


# LEAKAGE AND HEADROOM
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


# MEASUREMENT

def pump_runs(vdd, vlock, code):
    """Records of the pump deck: the trim's end codes, its nominal code and the lock code at the lock
    voltage, then the lock code at both ends of the control window."""
    runs = {f"pump{each}": (each, vlock, PUMP_STEP_S if each == code else PUMP_TRIM_STEP_S)
            for each in sorted({0, ICP_NOMINAL_CODE, 7, code})}
    runs["pump_low"] = (code, WINDOW_MARGIN, PUMP_TRIM_STEP_S)
    runs["pump_high"] = (code, vdd - WINDOW_MARGIN, PUMP_TRIM_STEP_S)
    return runs


def measure(vdd, vlock, code, ports, folder):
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
