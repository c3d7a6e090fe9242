from hydex import spice
from benches.model.common import ICP_NOMINAL_CODE, T_REF, BenchError, echoed, instance, simulate

PFD_WIDE_OFFSET_S = 3e-9      # fb late in the second cycle, past the wide threshold
PFD_STEP_S = 20e-12           # every figure within 0.5% of its value at 10 ps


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


def measure(vdd, ports, folder):
    cpu = simulate(pfd_deck(vdd, ports), folder / "pfd", name="pfd")
    return pfd_figures(echoed(folder / "pfd/pfd.log", ["up_width", "dn_width", "wide_delay", "sample_delay",
                                                       "wide_after"]), vdd), cpu
