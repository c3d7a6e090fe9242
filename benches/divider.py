#!/usr/bin/env python3
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hydex import spice
from hydex.edges import WaveformError, crossings, read_wrdata

# INPUT FREQUENCIES
# Lowest band's bottom less 1%, the lock frequency, and the highest band's top plus 1%, from the vco
# bench at each corner (band 0 at 0.3 V, band 31 at vdd - 0.3 V).
FREQUENCIES_HZ = {
    "tt_1v20_27C": {"lowest": 2.784e9, "lock": 3.1171875e9, "highest": 3.54e9},
    "ss_1v14_105C": {"lowest": 2.67e9, "lock": 3.1171875e9, "highest": 3.43e9},
    "ff_1v26_m40C": {"lowest": 2.898e9, "lock": 3.1171875e9, "highest": 3.65e9},
}
STEPS_PER_CYCLE = 50
RESET_END = 3e-9
SETTLE_EDGES = 3

# RATIO WORDS
# Each word is presented during the period before the one it divides, alternately early (as the
# modulator's own output path) and late (just before half the period), so both ends of the logic's
# output delay are exercised.
EARLY_DELAY = 0.5e-9
LATE_SHARE = 0.45
FIXED = list(range(16, 32))
# Modulator-like walk over 21..29, with both full-range jumps
SEQUENCE = [25, 21, 29, 21, 27, 23, 28, 24]
READ_BEFORE_EDGE = 0.1e-9

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["inp", "inn", "fb", "p0", "p1", "p2", "p3"]


def pwl(points, vdd):
    text = " ".join(f"{t:.6e} {v * vdd:.3f}" for t, v in points)
    return f"pwl({text})"


def bit_sources(words, times, vdd):
    """One PWL a bit: word k is applied at times[k - 1], word 0 from the start."""
    lines = []
    for bit in range(4):
        level = (words[0] - 16) >> bit & 1
        points = [(0, level)]
        for start, ratio in zip(times, words[1:]):
            new = (ratio - 16) >> bit & 1
            if new != level:
                points += [(start - 50e-12, level), (start, new)]
                level = new
        lines.append(f"vp{bit} p{bit}_source 0 {pwl(points, vdd)}")
        lines.append(f"rp{bit} p{bit}_source p{bit}_r 200")
        lines.append(f"xpbuf{bit} p{bit} p{bit}_r vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def deck(frequency, words, times, tstop, vdd):
    step = 1 / frequency / STEPS_PER_CYCLE
    return f"""* HYDEX divider count
{spice.header_and_cells(kit_cells=True)}.include "{ROOT / 'spice' / 'hydex_div.sp'}"

* SUPPLIES
vdd vdd 0 {vdd}

* BIAS
xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias

* INPUT
* tank levels, 0.38 V peak a side on 0.46 V, behind 100 ohm
vtp tp_source 0 sin(0.46 0.38 {frequency})
vtn tn_source 0 sin(0.46 -0.38 {frequency})
rtp tp_source inp 100
rtn tn_source inn 100
xcw_inp inp 0 cparasitic c=12f
xcw_inn inn 0 cparasitic c=12f

* RESET AND RATIO BITS
vrst rst_source 0 pwl(0 {vdd} {RESET_END - 0.1e-9:.4e} {vdd} {RESET_END:.4e} 0)
rrst rst_source rst_r 200
xrstbuf rst rst_r vdd 0 sg13g2_buf_1
{bit_sources(words, times, vdd)}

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
option klu
save v(inp) v(inn) v(fb) v(p0) v(p1) v(p2) v(p3)
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata waves.dat v(inp) v(inn) v(fb) v(p0) v(p1) v(p2) v(p3)
.endc
.end
"""


def fb_edges(folder, vdd):
    waves = read_wrdata(folder / "waves.dat", COLUMNS)
    return waves, crossings(waves["time"], waves["fb"], vdd / 2)


def count_at(label, frequency, vdd, work):
    """Miscounted periods, periods checked, notes on each miss and CPU seconds at one input frequency."""
    period_in = 1 / frequency
    notes = []

    # SETTLING RUN
    # Ratio 16 alone, to find where fb rises after reset. The main run repeats it exactly.
    settle_stop = RESET_END + (SETTLE_EDGES + 1) * 16 * period_in + 1e-9
    cpu = spice.run(deck(frequency, [16], [], settle_stop, vdd), work / label / "settle", name="settle")
    _, edges = fb_edges(work / label / "settle", vdd)
    edges = edges[edges > RESET_END]
    if edges.size < SETTLE_EDGES:
        raise spice.SimulationError(f"{label}: fb rose {edges.size} times after reset in the settling run")

    # MAIN RUN
    # words[k] divides the period opened by fb edge k, and is presented during period k - 1.
    words = [16] * SETTLE_EDGES + FIXED + SEQUENCE
    starts = list(edges[:SETTLE_EDGES])
    for ratio in words[SETTLE_EDGES - 1:-1]:
        starts.append(starts[-1] + ratio * period_in)
    times = []
    for index, (start, ratio) in enumerate(zip(starts, words)):
        delay = EARLY_DELAY if index % 2 == 0 else LATE_SHARE * ratio * period_in
        times.append(start + delay)
    tstop = starts[-1] + words[-1] * period_in + 2e-9
    cpu += spice.run(deck(frequency, words, times[:-1], tstop, vdd), work / label / "main", name="main")
    waves, rises = fb_edges(work / label / "main", vdd)
    rises = rises[rises > RESET_END]
    if rises.size < 2:
        raise spice.SimulationError(f"{label}: fb never toggles")

    # COUNT
    cycles = crossings(waves["time"], waves["inp"] - waves["inn"], 0.0)
    bits = [waves[f"p{bit}"] for bit in range(4)]
    miscounts = 0
    commanded_seen = []
    for start, stop in zip(rises[SETTLE_EDGES:-1], rises[SETTLE_EDGES + 1:]):
        at = np.searchsorted(waves["time"], start - READ_BEFORE_EDGE)
        commanded = 16 + sum(int(bits[bit][at] > vdd / 2) << bit for bit in range(4))
        counted = int(np.count_nonzero((cycles >= start) & (cycles < stop)))
        commanded_seen.append(commanded)
        if counted != commanded:
            miscounts += 1
            notes.append(f"{label}: period at {start * 1e9:.3f} ns: {counted} input cycles, commanded {commanded}")

    # COVERAGE
    # A schedule that drifted off the fb edges would test less than it claims.
    missing = [ratio for ratio in FIXED if ratio not in commanded_seen]
    pairs = set(zip(commanded_seen, commanded_seen[1:]))
    if missing or (21, 29) not in pairs or (29, 21) not in pairs:
        notes.append(f"{label}: coverage incomplete, ratios short {missing}, jumps seen {sorted(pairs)}")
        miscounts = max(miscounts, 1)
    return miscounts, len(commanded_seen), notes, cpu


def main():
    corner, vdd = spice.corner()
    if corner not in FREQUENCIES_HZ:
        raise spice.SimulationError(f"no input frequencies for corner {corner}")
    work = spice.work_dir()
    points = FREQUENCIES_HZ[corner]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(points)) as pool:
        jobs = {label: pool.submit(count_at, label, frequency, vdd, work) for label, frequency in points.items()}
        results = {label: job.result() for label, job in jobs.items()}

    total = 0
    checked = 0
    cpu = 0.0
    for label, (miscounts, periods, notes, run_cpu) in results.items():
        for note in notes:
            print(note, file=sys.stderr)
        print(f"miscounts_{label} = {miscounts}")
        total += miscounts
        checked += periods
        cpu += run_cpu
    print(f"miscounts = {total}")
    print(f"periods_checked = {checked}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveformError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
