#!/usr/bin/env python3
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hydex import spice
from hydex.edges import WaveformError, crossings, read_wrdata

# Highest band's frequency at each corner (vco bench, band 31 at the top of the control window:
# 3.501, 3.398 and 3.612 GHz), with 1% added
HIGHEST_BAND_HZ = {"tt_1v20_27C": 3.54e9, "ss_1v14_105C": 3.43e9, "ff_1v26_m40C": 3.65e9}
CORNER = os.environ.get("SIGNOFF_CORNER", "tt_1v20_27C")
if CORNER not in HIGHEST_BAND_HZ:
    sys.exit(f"divider bench: no highest-band frequency for corner {CORNER}")
F_IN = HIGHEST_BAND_HZ[CORNER]
T_IN = 1 / F_IN
STEP = T_IN / 50
P_DELAY = 0.5e-9  # p moves this long after each fb rising edge
RESET_END = 3e-9
SETTLE_EDGES = 3
FIXED = list(range(16, 32))
FIXED_PERIODS = 1
# Modulator-like walk over 21..29, with both full-range jumps
SEQUENCE = [25, 21, 29, 21, 27, 23, 28, 24]

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["inp", "inn", "fb", "p0", "p1", "p2", "p3"]


def pwl(points, vdd):
    text = " ".join(f"{t:.6e} {v * vdd:.3f}" for t, v in points)
    return f"pwl({text})"


def bit_sources(schedule, edges, vdd):
    """One PWL a bit: the ratio of period k is applied P_DELAY after fb edge k."""
    lines = []
    for bit in range(4):
        level = (schedule[0] - 16) >> bit & 1
        points = [(0, level)]
        for edge, ratio in zip(edges, schedule):
            new = (ratio - 16) >> bit & 1
            if new != level:
                start = edge + P_DELAY - 0.1e-9
                points += [(start, level), (start + 50e-12, new)]
                level = new
        lines.append(f"vp{bit} p{bit}_source 0 {pwl(points, vdd)}")
        lines.append(f"rp{bit} p{bit}_source p{bit}_r 200")
        lines.append(f"xpbuf{bit} p{bit} p{bit}_r vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def deck(schedule, edges, tstop, vdd):
    return f"""* HYDEX divider count
{spice.header_and_cells(kit_cells=True)}.include "{ROOT / 'spice' / 'hydex_div.sp'}"

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias

* INPUT
* tank levels, 0.38 V peak a side on 0.46 V, behind 100 ohm
vtp tp_source 0 sin(0.46 0.38 {F_IN})
vtn tn_source 0 sin(0.46 -0.38 {F_IN})
rtp tp_source inp 100
rtn tn_source inn 100
xcw_inp inp 0 cparasitic c=12f
xcw_inn inn 0 cparasitic c=12f

* RESET AND RATIO BITS
vrst rst_source 0 pwl(0 {vdd} {RESET_END - 0.1e-9:.4e} {vdd} {RESET_END:.4e} 0)
rrst rst_source rst_r 200
xrstbuf rst rst_r vdd 0 sg13g2_buf_1
{bit_sources(schedule, edges, vdd)}

* DIVIDER
xdiv vdd 0 inp inn fb p0 p1 p2 p3 rst i_cml1 i_cml2 hydex_div

* FB LOADS
* two PFD flops, the modulator's input as a kit buffer, the sampler input and wire as estimates
xpfd_ref up upb fb vdd vdd vdd 0 sg13g2_dfrbp_1
xpfd_fb dn dnb fb vdd vdd vdd 0 sg13g2_dfrbp_1
xmash mash_clk fb vdd 0 sg13g2_buf_1
xcw_sampler fb 0 cparasitic c=5f
xcw_fb fb 0 cparasitic c=8f

.control
set num_threads=1
option method=trap
save v(inp) v(inn) v(fb) v(p0) v(p1) v(p2) v(p3)
tran {STEP:.4e} {tstop:.4e} 0 {STEP:.4e}
wrdata waves.dat v(inp) v(inn) v(fb) v(p0) v(p1) v(p2) v(p3)
.endc
.end
"""


def fb_edges(folder, vdd):
    waves = read_wrdata(folder / "waves.dat", COLUMNS)
    return waves, crossings(waves["time"], waves["fb"], vdd / 2)


def main():
    _, vdd = spice.corner()
    work = spice.work_dir()

    # SETTLING RUN
    # Ratio 16 alone, to find where fb rises after reset. The main run repeats it exactly.
    settle_stop = RESET_END + (SETTLE_EDGES + 1) * 16 * T_IN + 1e-9
    spice.run(deck([16], [], settle_stop, vdd), work / "settle", name="settle")
    _, edges = fb_edges(work / "settle", vdd)
    edges = edges[edges > RESET_END]
    if edges.size < SETTLE_EDGES:
        print(f"fb rose {edges.size} times after reset in the settling run", file=sys.stderr)
        return 1
    first = edges[SETTLE_EDGES - 1]

    # MAIN RUN
    schedule = [16] * (SETTLE_EDGES - 1)
    schedule += [ratio for ratio in FIXED for _ in range(FIXED_PERIODS)] + SEQUENCE
    starts = list(edges[:SETTLE_EDGES - 1])
    time = first
    for ratio in schedule[SETTLE_EDGES - 1:]:
        starts.append(time)
        time += ratio * T_IN
    tstop = time + 2e-9
    spice.run(deck(schedule, starts, tstop, vdd), work / "main", name="main")
    waves, rises = fb_edges(work / "main", vdd)
    if rises.size < 2:
        print("fb never toggles", file=sys.stderr)
        return 1

    # COUNT
    cycles = crossings(waves["time"], waves["inp"] - waves["inn"], 0.0)
    bits = [waves[f"p{bit}"] for bit in range(4)]
    miscounts = 0
    checked = 0
    commanded_seen = []
    for start, stop in zip(rises[SETTLE_EDGES - 1:-1], rises[SETTLE_EDGES:]):
        at = np.searchsorted(waves["time"], start + P_DELAY + 1e-9)
        if at >= waves["time"].size:
            break
        commanded = 16 + sum(int(bits[bit][at] > vdd / 2) << bit for bit in range(4))
        counted = int(np.count_nonzero((cycles >= start) & (cycles < stop)))
        commanded_seen.append(commanded)
        checked += 1
        if counted != commanded:
            miscounts += 1
            print(f"period at {start * 1e9:.3f} ns: {counted} input cycles, commanded {commanded}", file=sys.stderr)

    # COVERAGE
    # A schedule that drifted off the fb edges would test less than it claims.
    missing = [ratio for ratio in FIXED if ratio not in commanded_seen]
    pairs = set(zip(commanded_seen, commanded_seen[1:]))
    if missing or (21, 29) not in pairs or (29, 21) not in pairs:
        print(f"coverage incomplete: ratios short {missing}, jumps seen {sorted(pairs)}", file=sys.stderr)
        return 1

    print(f"miscounts = {miscounts}")
    print(f"periods_checked = {checked}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveformError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
