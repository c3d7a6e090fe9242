import numpy as np

from hydex import pumpcurve, spice
from hydex.edges import WaveformError, crossings, read_wrdata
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
# 1.41 dB, so the curve keeps 10 ps.
# The points run from small to large, and the zero point comes from the static runs below. After a
# 1.3 ns point the replica amplifier takes more than ten cycles to recover: at tt_1v20_27C the
# zero-phase charge read -4.2, -0.4, +1.8 and +1.5 fC in the cycles after it and +1.00 fC after
# ten, against +1.09 fC from the operating point. With the large points first, as before, the
# curve's zero point read +0.81 fC.
CURVE_ORDER_S = (0.1e-9, -0.1e-9, 0.3e-9, -0.3e-9, 1.3e-9, -1.3e-9)
CURVE_HOLD = 2
CURVE_WARMUP = 0
CURVE_STEP_S = 10e-12

# STATIC PHASE
# One cycle at zero phase from the operating point, which at tt_1v20_27C lay within 0.01 fC of the
# twelfth cycle held there. The step is the curve's, and one more run at the lock voltage takes
# half of it: the zero-phase charge at 0.637 V read +1.02, +1.09 and +1.11 fC at 20, 10 and 5 ps at
# tt_1v20_27C, and +0.545, +0.553 and +0.555 fC at 10, 5 and 2.5 ps at ss_1v14_105C. The run
# integrates a whole period, because a pump can still deliver charge several ns after its pulses,
# and its last 0.5 ns must add under STATIC_TAIL_C.
STATIC_EDGE_S = 0.5e-9
STATIC_STOP_S = STATIC_EDGE_S + T_REF - 0.5e-9
STATIC_STEP_S = CURVE_STEP_S
STATIC_TAIL_S = 0.5e-9
STATIC_TAIL_C = 0.01e-15
STATIC_CHECK = "lock_fine"  # the lock voltage again at half the step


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
    ref_pwl, fb_pwl, stop = pumpcurve.edge_sources(CURVE_ORDER_S, CURVE_HOLD, 2e-9, T_REF, level=f"{vdd}",
                                                   warmup=CURVE_WARMUP)
    lines = [
        "hydex_pfd and hydex_cp charge against phase for the pump model",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
        *pfd_and_pump(f"pwl({ref_pwl})", f"pwl({fb_pwl})", code, ports),
        *held_vcp(vcp),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(ref) v(fb) i(vvcp)",
        f"tran {CURVE_STEP_S} {stop:.6e} 0 {CURVE_STEP_S}",
        "wrdata curve.dat v(ref) i(vvcp) v(fb)",
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def held_vcp(vcp):
    return [
        "* A bare source on the pump's output stopped the solver at ss_1v14_105C, so vcp is held",
        "* through about 100 ohm with 0.3 pF on the node, which settles in 30 ps.",
        "xrvcp vcp vcp_hold 0 rppd w=2u l=0.8u b=0",
        "xcvcp vcp 0 cap_cmim w=14u l=14u",
        f"vvcp vcp_hold 0 dc {vcp:.5f}",
    ]


def pin_offsets(time, ref, fb, vdd):
    """fb less ref at the PFD's pins, at each rising ref edge, from the nearest rising fb edge."""
    ref_edges = crossings(time, ref, vdd / 2)
    fb_edges = crossings(time, fb, vdd / 2)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise WaveformError("ref or fb never rises at the PFD")
    nearest = fb_edges[np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
    offsets = nearest - ref_edges
    if np.any(np.abs(offsets) > T_REF / 4):
        raise WaveformError("an fb edge lies more than a quarter period from its ref edge")
    return offsets


def pump_curve(path, vdd):
    """Charge in fC of a reference cycle against fb less ref at the PFD's pins in ps (ref ahead
    positive), in rising phase."""
    wave = read_wrdata(path, ["ref", "icp", "fb"])
    try:
        charges = pumpcurve.cycle_charges(wave["time"], wave["ref"], wave["icp"], vdd, CURVE_ORDER_S, CURVE_HOLD,
                                          T_REF, warmup=CURVE_WARMUP)
        offsets = pin_offsets(wave["time"], wave["ref"], wave["fb"], vdd)
    except WaveformError as failure:
        raise WaveformError(f"{path}: {failure}") from None
    measured = [CURVE_WARMUP + index * CURVE_HOLD + CURVE_HOLD - 1 for index in range(len(CURVE_ORDER_S))]
    if offsets.size <= measured[-1]:
        raise WaveformError(f"{path}: {offsets.size} ref edges at the PFD, {measured[-1] + 1} expected")
    phases = offsets[measured]
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise BenchError(f"{path}: the pump's charge does not rise with the phase: {charges}")
    return [float(phase) * 1e12 for phase in phases], [float(charge) * 1e15 for charge in charges]


def static_deck(vdd, runs, code, ports):
    """PFD and pump from their operating point through one cycle at zero phase, one run for each
    name of RUNS with its (vcp, step)."""
    if not runs:
        raise BenchError("the static deck needs at least one control voltage")
    ref_pwl, fb_pwl, _ = pumpcurve.edge_sources([0.0], 1, STATIC_EDGE_S, T_REF, level=f"{vdd}", warmup=0)
    first_vcp = next(iter(runs.values()))[0]
    lines = [
        "hydex_pfd and hydex_cp zero-phase charge for the static phase",
        spice.header_and_cells(kit_cells=True),
        "vsup vdd 0 {vdd}",
        *pfd_and_pump(f"pwl({ref_pwl})", f"pwl({fb_pwl})", code, ports),
        *held_vcp(first_vcp),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(ref) v(fb) i(vvcp)",
    ]
    for name, (vcp, step) in runs.items():
        lines += [f"alter vvcp dc={vcp:.5f}", f"tran {step:g} {STATIC_STOP_S:.6e} 0 {step:g}",
                  f"wrdata {name}.dat v(ref) i(vvcp) v(fb)", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def static_charge(path, vdd):
    """Charge in C of the one cycle of a static run, fb less ref at the PFD's pins in s, and the
    charge of the cycle's last STATIC_TAIL_S."""
    wave = read_wrdata(path, ["ref", "icp", "fb"])
    try:
        offsets = pin_offsets(wave["time"], wave["ref"], wave["fb"], vdd)
    except WaveformError as failure:
        raise WaveformError(f"{path}: {failure}") from None
    if offsets.size != 1:
        raise WaveformError(f"{path}: {offsets.size} ref edges at the PFD, one expected")
    if wave["time"][-1] < STATIC_STOP_S * (1 - 1e-6):
        raise WaveformError(f"{path} stops at {wave['time'][-1]:.3e} s, before {STATIC_STOP_S:.3e} s")
    charge = float(np.trapezoid(wave["icp"], wave["time"]))
    tail = wave["time"] >= wave["time"][-1] - STATIC_TAIL_S
    late = float(np.trapezoid(wave["icp"][tail], wave["time"][tail]))
    if abs(late) > STATIC_TAIL_C:
        raise BenchError(f"{path}: the pump still delivers {late * 1e15:.3f} fC in the last "
                         f"{STATIC_TAIL_S * 1e9:.1f} ns of the cycle")
    return charge, float(offsets[0]), late


def static_phase(charge, current, offset):
    """Lead of fb on ref at the PFD's pins where the net charge is zero, in s.

    A net UP charge at the pins' offset makes the loop pull fb earlier by charge / current.
    """
    if not current > 0:
        raise BenchError(f"the pump current is {current:.3g} A, so no static phase can be read")
    return charge / current - offset


def current_at(volts, currents, vctrl):
    """Pump current at VCTRL, straight between the measured control voltages."""
    volts, currents = np.asarray(volts, dtype=float), np.asarray(currents, dtype=float)
    if volts.size < 2 or np.any(np.diff(volts) <= 0) or volts.shape != currents.shape:
        raise BenchError(f"the pump's currents need two or more rising control voltages, not {volts}")
    if not volts[0] - 1e-6 <= vctrl <= volts[-1] + 1e-6:
        raise BenchError(f"{vctrl:.3f} V lies outside the pump's measured {volts[0]:.3f} to {volts[-1]:.3f} V")
    return float(np.interp(vctrl, volts, currents))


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


def measure(vdd, places, code, ports, folder):
    """Pump current, trim, leakage, charge curve and static phase at the lock point PLACES['lock'] and
    at the other PLACES over its reach."""
    vlock = places["lock"]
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
    static["icp_volts"] = [WINDOW_MARGIN, vlock, vdd - WINDOW_MARGIN]
    static["icp_window"] = [ends["low"], icp[code], ends["high"]]

    cpu += simulate(pump_curve_deck(vdd, vlock, code, ports), folder / "pump_curve", name="pump_curve")
    static["curve_code"] = code
    curve_ps, curve_fc = pump_curve(folder / "pump_curve" / "curve.dat", vdd)

    runs = {name: (vctrl, STATIC_STEP_S) for name, vctrl in places.items()}
    runs[STATIC_CHECK] = (vlock, STATIC_STEP_S / 2)
    cpu += simulate(static_deck(vdd, runs, code, ports), folder / "pump_zero", name="pump_zero")
    # The model needs the lock voltage's run, so only a run at another voltage may fail alone. Its
    # failure is kept, and costs the figures over the reach.
    static["static"], static["static_tail"], static["static_failures"] = {}, 0.0, []
    for name, (vctrl, _) in runs.items():
        try:
            charge, offset, late = static_charge(folder / "pump_zero" / f"{name}.dat", vdd)
        except (BenchError, WaveformError) as failure:
            if name == "lock":
                raise
            static["static_failures"].append(str(failure))
            continue
        current = current_at(static["icp_volts"], static["icp_window"], vctrl)
        static["static"][name] = {"vctrl": vctrl, "charge": charge, "offset": offset, "current": current,
                                  "phase": static_phase(charge, current, offset)}
        static["static_tail"] = max(static["static_tail"], abs(late))
    static["curve_ps"], static["curve_fc"] = with_zero(curve_ps, curve_fc, static["static"]["lock"])
    static["headroom"] = headroom(icp[code], ends["low"], ends["high"])
    return icp, static, cpu


def with_zero(phases_ps, charges_fc, lock):
    """The curve with the static run at the lock voltage as its point at zero phase."""
    phases = list(phases_ps) + [lock["offset"] * 1e12]
    charges = list(charges_fc) + [lock["charge"] * 1e15]
    order = np.argsort(phases)
    phases, charges = [phases[k] for k in order], [charges[k] for k in order]
    if np.any(np.diff(phases) <= 0) or np.any(np.diff(charges) <= 0):
        raise BenchError(f"the curve with the static run's zero point does not rise: {phases}, {charges}")
    return phases, charges
