import math

import numpy as np

from hydex import spice
from benches.model.common import T_REF, BenchError, controls, echoed, instance, pfd_pin_loads, simulate

SAMPLER_TRIMS = (0, 16, 31)
SAMPLER_BISECTION_TRIM = 16
SAMPLER_LEAD_S = 100e-12      # bisection bracket on each side of the strobe
SAMPLER_STEPS = 9             # 0.4 ps bracket at the end
# ref leaves its source 50 ps into every run, as nothing moves before it. The last bisection run,
# 0.4 ps from balance, splits its sense nodes 0.53 ns after the strobe at ss_1v14_105C, which leaves
# q more than 0.2 ns to settle before it is read. The runs stop soon after.
SAMPLER_REF_S = 0.05e-9
SAMPLER_STOP_S = 1.3e-9
SAMPLER_TRIM_STOP_S = 0.55e-9  # fb starts at 0.1 ns, and the strobe comes by 0.45 ns
SAMPLER_TRIM_FB_S = 0.1e-9
SAMPLER_Q_AT_S = 1.25e-9
NOISE_BAND_HZ = (1e3, 1e11)


def sampler_deck(vdd, ports):
    """Sampler strobed by ref_d from the delay line at code 32, fb from a kit inverter.

    The trim runs time fb through the sampler's own edge buffer to the comparator's input, and the
    run at the bisection's trim places the strobe. The bisection then finds the fb lead at which the
    decision flips at trim 16, and every run echoes its lead, decision and resolution. The reference
    node's noise comes from .noise with the comparator precharged.
    """
    half = vdd / 2
    lines = [
        "hydex_sampler offset, trim, regeneration and noise for the loop model",
        spice.header_and_cells(kit_cells=True),
        f".param fb_start={SAMPLER_TRIM_FB_S:.4e}",
        ".param trim0=0 trim1=0 trim2=0 trim3=0 trim4=1",
        "* the AC value only names the supply as the noise analysis's input",
        "vsup vdd 0 dc {vdd} ac 1",
        f"vref refsrc 0 pulse({vdd} 0 {SAMPLER_REF_S:.4e} 100p 100p 3.9n 8n)",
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

    # TRIM AND STROBE POSITION
    # Vectors that outlive a run sit in the const plot and are set by index, as a plain let
    # would make a new one in the run's own plot.
    lines += ["setplot const", "let zero_start = 0", "let start_one = 0", "let start_zero = 0", "let start = 0",
              "let run = 0"]
    for trim in SAMPLER_TRIMS:
        lines += [f"alterparam trim{bit}={trim >> bit & 1}" for bit in range(5)]
        lines += [f"alterparam fb_start={SAMPLER_TRIM_FB_S:.4e}", "reset", f"tran 2p {SAMPLER_TRIM_STOP_S}",
                  f"meas tran tdp when v(fb)={half} rise=1",
                  f"meas tran tin when v(xdut.fb_i)={half} rise=1",
                  f"meas tran tin_low when v(xdut.fb_i)={half - 0.1 * vdd} rise=1",
                  f"meas tran tin_high when v(xdut.fb_i)={half + 0.1 * vdd} rise=1",
                  f"let slew = {0.2 * vdd} / (tin_high - tin_low)",
                  "let buffer = tin - tdp",
                  f'echo "buffer_{trim} = $&buffer"',
                  f'echo "slew_{trim} = $&slew"']
        if trim == SAMPLER_BISECTION_TRIM:
            lines += [f"meas tran tclk when v(clk)={half} rise=1",
                      f"let zero_start[0] = {SAMPLER_TRIM_FB_S:.4e} + tclk - tdp"]
        lines.append("destroy all")
    lines += [f"alterparam trim{bit}={SAMPLER_BISECTION_TRIM >> bit & 1}" for bit in range(5)]

    # BISECTION
    # lead = tclk - tfb, so an earlier fb start is a larger lead. Run 0 is the bracket's early end
    # and gives the clock-to-q. Its late end is not run, because a comparator that does not flip
    # inside the bracket leaves every bisection run on one side, which the figures refuse.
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
        f"let start_one[0] = zero_start - {SAMPLER_LEAD_S}",
        f"let start_zero[0] = zero_start + {SAMPLER_LEAD_S}",
        "let run[0] = 1",
        f"while run < {SAMPLER_STEPS + 1}",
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
    middle = values[f"buffer_{SAMPLER_BISECTION_TRIM}"]
    if not values["buffer_0"] < middle < values["buffer_31"]:
        raise BenchError(f"trim {SAMPLER_BISECTION_TRIM} does not delay fb between trims 0 and 31")
    runs = SAMPLER_STEPS + 1
    leads = np.array([values[f"lead_{run}"] for run in range(runs)])
    decisions = np.array([values[f"decision_{run}"] for run in range(runs)])
    resolves = np.array([values[f"resolve_{run}"] for run in range(runs)])
    if not np.all(np.isin(decisions, (0, 1))):
        raise BenchError(f"sampler decisions {decisions} are not 0 or 1")
    if decisions[0] != 1 or decisions.all():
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
    use = (np.arange(runs) >= 1) & (distance > 4 * bracket)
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
        "reach_late": float(values["buffer_31"] - values[f"buffer_{SAMPLER_BISECTION_TRIM}"]),
        "reach_early": float(values[f"buffer_{SAMPLER_BISECTION_TRIM}"] - values["buffer_0"]),
        "clk_q": values["clk_q"],
        "tau": float(tau),
        "aperture": float(aperture),
        "sigma": values["reference_noise_v"] / slew,
        "bracket": float(bracket),
    }


def sampler_names():
    names = ["reference_noise_v", "clk_q"] + [f"{kind}_{trim}" for trim in SAMPLER_TRIMS for kind in ("buffer", "slew")]
    return names + [f"{kind}_{run}" for run in range(SAMPLER_STEPS + 1) for kind in ("lead", "decision", "resolve")]


def measure(vdd, ports, folder):
    cpu = simulate(sampler_deck(vdd, ports), folder / "sampler", name="sampler")
    return sampler_figures(echoed(folder / "sampler/sampler.log", sampler_names())), cpu


# TRIM SPARE

def trim_spare(found, static_phases):
    """Trim reach left on each side once the null has cancelled the static phase and the offset.

    The null sets the trim's delay on fb to the static phase (fb's lead on ref at the PFD) less
    the sampler's offset, so each phase of STATIC_PHASES over the lock point's reach asks that much
    of the late side, or its negative of the early side.
    """
    phases = [float(phase) for phase in static_phases]
    if not phases or not all(math.isfinite(phase) for phase in phases):
        raise BenchError(f"static phases {phases} are not all numbers")
    for name in ("offset", "reach_early", "reach_late"):
        if not math.isfinite(found.get(name, math.nan)):
            raise BenchError(f"the sampler gave no {name}")
    delays = [phase - found["offset"] for phase in phases]
    return {"early": found["reach_early"] - max(0.0, -min(delays)),
            "late": found["reach_late"] - max(0.0, max(delays))}
