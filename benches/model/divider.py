from hydex import spice
from benches.model.common import (F_TARGET, NOMINAL_RATIO, BenchError, bits, controls, echoed, instance,
                                  pfd_pin_loads, simulate)

DIVIDER_RATIO = NOMINAL_RATIO
# The fb train keeps the phase of the input sine at the release, so the release sits a whole
# number of cycles plus 0.35 into the sine. Released 6 cycles sooner, the latency moved by 0.3 ps.
DIVIDER_RESET_CYCLES = 3.35


def divider_deck(vdd, frequency, ports):
    """hydex_div on tank-level sines behind 100 ohm, released from reset, at a fixed ratio."""
    step = 1 / frequency / 50
    reset = DIVIDER_RESET_CYCLES / frequency
    # the first edge comes about 1 ns after the release, then two whole periods
    stop = reset + 2 * DIVIDER_RATIO / frequency + 2.5e-9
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
        f"vrst rst_src 0 pwl(0 {vdd} {reset - 0.1e-9:.4e} {vdd} {reset:.4e} 0)",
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


def measure(vdd, ports, folder):
    cpu = simulate(divider_deck(vdd, F_TARGET, ports), folder / "divider", name="divider")
    return divider_figures(echoed(folder / "divider/divider.log",
                                  ["released", "fb_rise", "fb_fall", "fb_next", "fb_last"]), F_TARGET), cpu
