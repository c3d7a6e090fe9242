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
# fb still moves by tens of picoseconds against the input in the first two periods after reset,
# which can put an edge on the other side of an input crossing, so three periods at 16 go unjudged.
SETTLE_EDGES = 3
# the first fb rise comes within a period of 16 and the divider's latency after reset
FIRST_RISE_MARGIN = 2e-9

# RATIO WORDS
# The words reach the divider as the modulator presents them: kit flip-flops clocked by fb through
# the modulator's clock buffer. Each bit then takes either a short path or a kit delay chain, chosen
# period by period, so the word lands early (clock to output) or late (near the middle of the
# shortest period) after fb. The chain is as long as that corner needs to land between 40% and 50%
# of the shortest period (ratio 16 at the highest frequency).
LATE_CELLS = {"tt_1v20_27C": 4, "ss_1v14_105C": 3, "ff_1v26_m40C": 6}
FIXED = list(range(16, 32))
# Modulator-like walk over 21..29, with both full-range jumps
SEQUENCE = [25, 21, 29, 21, 27, 23, 28, 24]
READ_BEFORE_EDGE = 0.1e-9
# The path select and the flip-flops' inputs move where both paths already hold the same word.
SELECT_SHARE = 0.75
DATA_SHARE = 0.5

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["inp", "inn", "fb", "p0", "p1", "p2", "p3", "late"]


def pwl(points, vdd):
    text = " ".join(f"{t:.6e} {v * vdd:.3f}" for t, v in points)
    return f"pwl({text})"


def level_source(name, node, levels, times, vdd):
    """PWL source behind 200 ohm and a kit buffer: levels[k] from times[k - 1], levels[0] from the start."""
    points = [(0, levels[0])]
    for start, (old, new) in zip(times, zip(levels, levels[1:])):
        if new != old:
            points += [(start - 50e-12, old), (start, new)]
    return (f"v{name} {name}_source 0 {pwl(points, vdd)}\n"
            f"r{name} {name}_source {name}_r 200\n"
            f"x{name}buf {node} {name}_r vdd 0 sg13g2_buf_1")


def word_path(words, data_times, select_levels, select_times, late_cells, vdd):
    """The modulator's output flip-flops, each bit's short and late paths, and the wire to the divider."""
    lines = [level_source("late", "late", select_levels, select_times, vdd)]
    for bit in range(4):
        levels = [(ratio - 16) >> bit & 1 for ratio in words]
        lines.append(level_source(f"d{bit}", f"d{bit}", levels, data_times, vdd))
        lines.append(f"xword{bit} q{bit} mash_clk d{bit} rst_n vdd 0 sg13g2_dfrbpq_1")
        node = f"q{bit}"
        for cell in range(late_cells):
            lines.append(f"xlate{bit}_{cell} q{bit}_{cell} {node} vdd 0 sg13g2_dlygate4sd3_1")
            node = f"q{bit}_{cell}"
        lines.append(f"xpath{bit} p{bit} q{bit} {node} late vdd 0 sg13g2_mux2_1")
        lines.append(f"xcw_p{bit} p{bit} 0 cparasitic c=20f")
    return "\n".join(lines)


def deck(frequency, path, tstop, vdd):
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

* RESET
vrst rst_source 0 pwl(0 {vdd} {RESET_END - 0.1e-9:.4e} {vdd} {RESET_END:.4e} 0)
rrst rst_source rst_r 200
xrstbuf rst rst_r vdd 0 sg13g2_buf_1
xrstinv rst_n rst vdd 0 sg13g2_inv_1

* RATIO WORD
* 20 fF a bit for the route from the logic
{path}

* DIVIDER
xdiv vdd 0 inp inn fb p0 p1 p2 p3 rst i_cml1 i_cml2 hydex_div

* FB LOADS
* two PFD flops, the modulator's clock buffer, the sampler input and wire as estimates
xpfd_ref up upb fb vdd vdd vdd 0 sg13g2_dfrbp_1
xpfd_fb dn dnb fb vdd vdd vdd 0 sg13g2_dfrbp_1
xmash mash_clk fb vdd 0 sg13g2_buf_1
xcw_sampler fb 0 cparasitic c=5f
xcw_fb fb 0 cparasitic c=8f

.control
set num_threads=1
option method=trap
option klu
save v(inp) v(inn) v(fb) v(p0) v(p1) v(p2) v(p3) v(late)
tran {step:.4e} {tstop:.4e} 0 {step:.4e}
wrdata waves.dat v(inp) v(inn) v(fb) v(p0) v(p1) v(p2) v(p3) v(late)
.endc
.end
"""


def schedule(first_rise, words, period_in):
    """Expected fb rises for WORDS from FIRST_RISE on, the flip-flops' data times and the path select times."""
    if not (np.isfinite(first_rise) and period_in > 0):
        raise ValueError(f"no schedule from a first rise at {first_rise} s and an input period of {period_in} s")
    if len(words) < 2 or not all(16 <= ratio <= 31 for ratio in words):
        raise ValueError(f"words {words} are not two or more ratios from 16 to 31")
    starts = [first_rise]
    for ratio in words[:-1]:
        starts.append(starts[-1] + ratio * period_in)
    data_times = [starts[0] - DATA_SHARE * 16 * period_in]
    data_times += [start + DATA_SHARE * ratio * period_in for start, ratio in zip(starts, words[:-2])]
    select_times = [start + SELECT_SHARE * ratio * period_in for start, ratio in zip(starts, words[:-1])]
    return starts, data_times, select_times


def fb_edges(folder, vdd):
    waves = read_wrdata(folder / "waves.dat", COLUMNS)
    return waves, crossings(waves["time"], waves["fb"], vdd / 2)


def word_delays(waves, rises, vdd):
    """Delay from each fb rise to the first ratio bit that moves before the next rise, and the path it took."""
    moves = []
    for bit in range(4):
        for rising in (True, False):
            moves.append(crossings(waves["time"], waves[f"p{bit}"], vdd / 2, rising=rising))
    moves = np.sort(np.concatenate(moves))
    delays = {"early": [], "late": []}
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = moves[(moves > start) & (moves < stop)]
        if inside.size:
            at = np.searchsorted(waves["time"], inside[0])
            path = "late" if waves["late"][at] > vdd / 2 else "early"
            delays[path].append((inside[0] - start, stop - start))
    return delays


def count_at(label, frequency, late_cells, vdd, work):
    """Miscounted periods, periods checked, word delays, notes on each miss and CPU seconds at one input frequency."""
    period_in = 1 / frequency
    notes = []

    # SETTLING RUN
    # Ratio 16 alone, up to the first fb rise after reset, which the main run repeats exactly. Every
    # nanosecond costs the same whatever switches, so the run stops there.
    settle_stop = RESET_END + 16 * period_in + FIRST_RISE_MARGIN
    path = word_path([16], [], [0], [], late_cells, vdd)
    cpu = spice.run(deck(frequency, path, settle_stop, vdd), work / label / "settle", name="settle")
    _, edges = fb_edges(work / label / "settle", vdd)
    edges = edges[edges > RESET_END]
    if edges.size < 1:
        raise spice.SimulationError(f"{label}: fb never rose after reset in the settling run")

    # MAIN RUN
    # words[k] divides the period opened by fb edge k. The flip-flops take it at edge k - 1 and
    # present it during period k - 1, early in even periods and late in odd ones.
    words = [16] * SETTLE_EDGES + FIXED + SEQUENCE
    starts, data_times, select_times = schedule(edges[0], words, period_in)
    select_levels = [index % 2 for index in range(len(words))]
    path = word_path(words, data_times, select_levels, select_times, late_cells, vdd)
    tstop = starts[-1] + words[-1] * period_in + 2e-9
    cpu += spice.run(deck(frequency, path, tstop, vdd), work / label / "main", name="main")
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
    # A schedule that drifted off the fb edges, or a late path that missed the first half of the
    # period or never ran, would test less than it claims.
    missing = [ratio for ratio in FIXED if ratio not in commanded_seen]
    pairs = set(zip(commanded_seen, commanded_seen[1:]))
    if missing or (21, 29) not in pairs or (29, 21) not in pairs:
        notes.append(f"{label}: coverage incomplete, ratios short {missing}, jumps seen {sorted(pairs)}")
        miscounts = max(miscounts, 1)
    delays = word_delays(waves, rises, vdd)
    if not delays["early"] or not delays["late"]:
        notes.append(f"{label}: words arrived on the early path {len(delays['early'])} times "
                     f"and on the late path {len(delays['late'])} times")
        miscounts = max(miscounts, 1)
    over = [(delay, period) for delay, period in delays["early"] + delays["late"] if delay > period / 2]
    if over:
        notes.append(f"{label}: {len(over)} words arrived after half the period, first "
                     f"{over[0][0] * 1e9:.3f} ns into {over[0][1] * 1e9:.3f} ns")
        miscounts = max(miscounts, 1)
    return miscounts, len(commanded_seen), delays, notes, cpu


def main():
    corner, vdd = spice.corner()
    if corner not in FREQUENCIES_HZ:
        raise spice.SimulationError(f"no input frequencies for corner {corner}")
    work = spice.work_dir()
    points = FREQUENCIES_HZ[corner]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(points)) as pool:
        jobs = {label: pool.submit(count_at, label, frequency, LATE_CELLS[corner], vdd, work)
                for label, frequency in points.items()}
        results = {label: job.result() for label, job in jobs.items()}

    total = 0
    checked = 0
    cpu = 0.0
    for label, (miscounts, periods, delays, notes, run_cpu) in results.items():
        for note in notes:
            print(note, file=sys.stderr)
        print(f"miscounts_{label} = {miscounts}")
        for path, pairs in delays.items():
            if pairs:
                print(f"word_delay_{path}_{label}_ns = {max(delay for delay, _ in pairs) * 1e9:.3f}")
        if delays["late"]:
            print(f"word_delay_late_share_{label} = {max(delay / period for delay, period in delays['late']):.3f}")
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
