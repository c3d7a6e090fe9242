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
# At ss_1v14_105C and 3.43 GHz the first period after reset lasted 17.74 input periods and the
# second was 0.23 of an input period off a whole count, so two periods at 16 go unjudged.
SETTLE_EDGES = 2
# the first fb rise comes within a period of 16 and the divider's latency after reset
FIRST_RISE_MARGIN = 2e-9
# The unjudged periods can run long (by 1.74 input periods at ss_1v14_105C and 3.43 GHz), which
# moves every later rise, so the run may go on up to 2 ns past the last rise of the schedule. A run
# that ends before that rise leaves a word unjudged, which the coverage check refuses.
END_MARGIN = 2e-9
# The run pauses every two input periods while it looks for the first rise after reset and for
# the rise that closes the last word's period, and ends at the pause that finds it.
STOP_PERIODS = 2
# share of an input period by which a period may differ from a whole count before it is undecided
OFFSET_LIMIT = 0.25

# RATIO WORDS
# The words reach the divider as the modulator presents them: kit flip-flops clocked by fb through
# the modulator's clock buffer. Each bit then takes either a short path or a slow one, chosen period
# by period, so the word lands early (clock to output) or late (near the middle of the shortest
# period) after fb. The slow path is an rppd into a cap_cmim ahead of the bit's mux, which restores
# the edge. A chain of kit delay cells would put a seventh of the bench's transistors into every
# Newton iteration. The rppd's length lands the word between 40% and 50% of the shortest period
# (ratio 16 at the highest frequency) at each corner.
LATE_RESISTOR_UM = {"tt_1v20_27C": 21, "ss_1v14_105C": 12, "ff_1v26_m40C": 26}
# Modulator-like walk over 21..29, with both full-range jumps
SEQUENCE = [25, 21, 29, 21, 27, 23, 28, 24]
HELD_PERIODS = 3

# Each frequency runs the ratios that the logic uses there. The cells' windows are tightest at the
# highest band's top, so it takes every ratio and every change of word in the modulator sequence.
# The band search counts at 16 in every band with the word held, which is all that the lowest band's
# bottom sees. Near the lock frequency the search and the gain step count at 16, the monitor runs at
# 25 and the modulator walks over 21..29, so the sequence there also takes 22 and 26, which it lacks.
# The highest walk holds each change of the sequence once and runs every ratio once, except 21,
# which the sequence enters from both 25 and 29 and so runs twice. No walk with those changes is
# shorter. The ratios that the sequence lacks run in rising order with the sequence after 20, so
# that every bit of the word rises and falls on each of the two paths.
WORDS = {
    "lowest": [16] * HELD_PERIODS,
    "lock": [16] + SEQUENCE + [22, 26],
    "highest": [16, 17, 18, 19, 20] + SEQUENCE + [22, 26, 30, 31],
}
READ_BEFORE_EDGE = 0.1e-9
# The path select and the flip-flops' inputs move where both paths already hold the same word.
SELECT_SHARE = 0.75
DATA_SHARE = 0.5

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["fb", "p0", "p1", "p2", "p3", "late"]
SAVED = " ".join(f"v({column})" for column in COLUMNS)


def source(name, points, vdd, origin=None):
    """Voltage source at node NAME_source that follows POINTS (time, share of vdd), with the times
    counted from the voltage of node ORIGIN in ns if one is given.

    A behavioural source, because a PWL source places two breakpoints on every edge and the
    solver restarts from a tenth of its step after each. The 50 ps edges still get eight steps.
    """
    text = ", ".join(f"{t:.6e}, {v * vdd:.3f}" for t, v in points)
    time = "time" if origin is None else f"time - 1e-9 * v({origin})"
    return f"b{name} {name}_source 0 v=pwl({time}, {text})"


def level_source(name, node, levels, times, vdd, buffered=True, origin=None):
    """Source behind 200 ohm, and a kit buffer if BUFFERED: levels[k] from times[k - 1], levels[0] from the start."""
    points = [(0, levels[0])]
    for start, (old, new) in zip(times, zip(levels, levels[1:])):
        if new != old:
            points += [(start - 50e-12, old), (start, new)]
    # a single level still needs two points
    points.append((points[-1][0] + 1.0, points[-1][1]))
    if not buffered:
        return (f"{source(name, points, vdd, origin)}\n"
                f"r{name} {name}_source {node} 200")
    return (f"{source(name, points, vdd, origin)}\n"
            f"r{name} {name}_source {name}_r 200\n"
            f"x{name}buf {node} {name}_r vdd 0 sg13g2_buf_1")


def word_path(words, data_times, select_levels, select_times, late_um, vdd):
    """The modulator's output flip-flops, each bit's short and late paths, and the wire to the divider.

    The times count from fb's first rise after reset, which node first_rise holds in ns.
    """
    lines = [level_source("late", "late", select_levels, select_times, vdd, origin="first_rise")]
    for bit in range(4):
        levels = [(ratio - 16) >> bit & 1 for ratio in words]
        # The flip-flops' data move in mid-period, away from any edge, so they need no buffer.
        lines.append(level_source(f"d{bit}", f"d{bit}", levels, data_times, vdd, buffered=False,
                                  origin="first_rise"))
        lines.append(f"xword{bit} q{bit} mash_clk d{bit} rst_n vdd 0 sg13g2_dfrbpq_1")
        lines.append(f"xlate{bit} q{bit} q{bit}_late 0 rppd w=0.5u l={late_um}u b=0")
        lines.append(f"xlate{bit}_c q{bit}_late 0 cap_cmim w=10u l=10u")
        lines.append(f"xpath{bit} p{bit} q{bit} q{bit}_late late vdd 0 sg13g2_mux2_1")
        lines.append(f"xcw_p{bit} p{bit} 0 cparasitic c=20f")
    return "\n".join(lines)


def deck(frequency, path, vdd):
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
{source("rst", [(0, 1), (RESET_END - 0.1e-9, 1), (RESET_END, 0), (RESET_END + 1.0, 0)], vdd)}
rrst rst_source rst_r 200
xrstbuf rst rst_r vdd 0 sg13g2_buf_1
xrstinv rst_n rst vdd 0 sg13g2_inv_1

* RATIO WORD
* The word sources count from first_rise in ns. It holds them at their first level until the run
* has found fb's first rise after reset and set it there, at least nine input periods before any moves.
vfirst_rise first_rise 0 1000
* 20 fF a bit for the route from the logic
{path}

* DIVIDER
xdiv vdd 0 inp inn fb p0 p1 p2 p3 rst i_cml1 i_cml2 hydex_div

* FB LOADS
* the PFD's fb flip-flop, the monitor's sampler at trim code 16, the modulator's clock buffer and the wire
xpfd_fb dn dnb fb vdd vdd vdd 0 sg13g2_dfrbp_1
* The sampler's strobe (ref_d) is held low. fb drives only its first inverter, whose load does not
* depend on the strobe, and a quiet strobe adds no time points.
xsampler vdd 0 0 fb sampler_ref sample sampleb 0 0 0 0 vdd hydex_sampler
xmash mash_clk fb vdd 0 sg13g2_buf_1
xcw_fb fb 0 cparasitic c=8f

.control
set num_threads=1
option method=trap
option klu
save {SAVED}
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


def changes(words):
    return any(old != new for old, new in zip(words, words[1:]))


def period_counts(rises, period_in):
    """Input cycles in each fb period from the spacing of the rises, with each period's distance from a whole count."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 2 or not np.all(np.isfinite(rises)) or not period_in > 0:
        raise WaveformError(f"no periods from {rises.size} fb rises and an input period of {period_in} s")
    if np.any(np.diff(rises) <= 0):
        raise WaveformError("fb rises out of order")
    cycles = np.diff(rises) / period_in
    counts = np.rint(cycles).astype(int)
    return counts, cycles - counts


def path_levels(count, first_judged):
    """Path select for each period, late (1) in the first judged period and every second one after.

    The first judged period runs at 16, the shortest, so the word from 16 to 17 arrives late in it.
    """
    return [1 - (index - first_judged) % 2 for index in range(count)]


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


def judge(label, waves, rises, period_in, words, vdd):
    """Miscounted periods, periods checked, largest offset from a whole count, word delays and notes.

    rises are the fb rises from the first judged period on, and words[k] is meant to divide the
    period that rise k opens.
    """
    notes = []

    # COUNT
    # The input is a clean sine of known period, so a period's count is its length in input periods.
    # fb's delay behind the input moves from period to period (up to 0.17 of an input period at the
    # ratio jumps at ss_1v14_105C), which can carry an edge across an input crossing but not across
    # half an input period.
    counts, offsets = period_counts(rises, period_in)
    bits = [waves[f"p{bit}"] for bit in range(4)]
    miscounts = 0
    commanded_seen = []
    for start, counted, offset in zip(rises[:-1], counts, offsets):
        at = np.searchsorted(waves["time"], start - READ_BEFORE_EDGE)
        commanded = 16 + sum(int(bits[bit][at] > vdd / 2) << bit for bit in range(4))
        commanded_seen.append(commanded)
        if counted != commanded or abs(offset) > OFFSET_LIMIT:
            miscounts += 1
            notes.append(f"{label}: period at {start * 1e9:.3f} ns: {counted + offset:.2f} input periods, "
                         f"commanded {commanded}")

    # COVERAGE
    # Each word must divide its own period in order. A schedule that drifted off the fb edges, a late
    # path that missed the first half of the period or never ran, or a run that ended early would test
    # less than it claims.
    if commanded_seen[:len(words)] != list(words):
        notes.append(f"{label}: commanded {commanded_seen}, scheduled {list(words)}")
        miscounts = max(miscounts, 1)
    delays = word_delays(waves, rises, vdd)
    if changes(words) and (not delays["early"] or not delays["late"]):
        notes.append(f"{label}: words arrived on the early path {len(delays['early'])} times "
                     f"and on the late path {len(delays['late'])} times")
        miscounts = max(miscounts, 1)
    over = [(delay, period) for delay, period in delays["early"] + delays["late"] if delay > period / 2]
    if over:
        notes.append(f"{label}: {len(over)} words arrived after half the period, first "
                     f"{over[0][0] * 1e9:.3f} ns into {over[0][1] * 1e9:.3f} ns")
        miscounts = max(miscounts, 1)
    return miscounts, len(commanded_seen), float(np.max(np.abs(offsets))), delays, notes


def first_move(words, data_times, select_levels, select_times):
    """Time of the earliest edge of any word source, or None when no source moves."""
    moves = [time for time, (old, new) in zip(data_times, zip(words, words[1:])) if old != new]
    moves += [time for time, (old, new) in zip(select_times, zip(select_levels, select_levels[1:])) if old != new]
    return min(moves) - 50e-12 if moves else None


def pauses(start, stop, step):
    """Times from START + STEP on at each STEP before STOP, and STOP."""
    return list(np.arange(start + step, stop - step / 4, step)) + [stop]


def run_until(session, stops, count, vdd, tran=None):
    """Pause SESSION at each time of STOPS in turn until fb has risen COUNT times after reset, and
    start the transient with the command TRAN if one is given.

    Returns the rises after reset and the time at which the run stands.
    """
    for number, stop in enumerate(stops):
        if number or tran is None:
            session.command(f"delete all\nsave {SAVED}\nstop when time > {stop:.6e}\nresume")
        else:
            session.command(f"stop when time > {stop:.6e}\n{tran}")
        session.command("wrdata rises.dat v(fb)")
        waves = read_wrdata(session.name.parent / "rises.dat", ["fb"])
        rises = crossings(waves["time"], waves["fb"], vdd / 2)
        rises = rises[rises > RESET_END]
        if rises.size >= count:
            break
    return rises, float(waves["time"][-1])


def count_at(label, frequency, words, late_um, vdd, work):
    """judge()'s figures, the first period after reset in input periods, and the CPU seconds at one input frequency."""
    period_in = 1 / frequency
    step = period_in / STEPS_PER_CYCLE
    pause = STOP_PERIODS * period_in

    # SCHEDULE
    # words[k] divides the period opened by fb edge k. The flip-flops take it at edge k - 1 and
    # present it during period k - 1. words[0] is 16, which they hold from reset. The schedule
    # counts from the first rise, which the run finds before any word moves.
    words = [16] * SETTLE_EDGES + words
    starts, data_times, select_times = schedule(0.0, words, period_in)
    select_levels = path_levels(len(words), SETTLE_EDGES) if changes(words) else [1] * len(words)
    moves_from = first_move(words, data_times, select_levels, select_times)
    path = word_path(words, data_times, select_levels, select_times, late_um, vdd)
    first_bound = RESET_END + 16 * period_in + FIRST_RISE_MARGIN
    end = starts[-1] + words[-1] * period_in
    tstop = first_bound + end + END_MARGIN + 16 * period_in

    folder = work / label / "main"
    session = spice.Session(deck(frequency, path, vdd), folder, "main")
    try:
        # FIRST RISE
        stops = pauses(RESET_END, first_bound, pause)
        rises, now = run_until(session, stops, 1, vdd, tran=f"tran {step:.4e} {tstop:.4e} 0 {step:.4e}")
        if not rises.size:
            raise spice.SimulationError(f"{label}: fb never rose after reset by {first_bound * 1e9:.2f} ns")
        first = rises[0]
        if moves_from is not None and now >= first + moves_from:
            raise spice.SimulationError(f"{label}: the run stood at {now * 1e9:.3f} ns, past the first word "
                                        f"move at {(first + moves_from) * 1e9:.3f} ns")
        session.command(f"alter vfirst_rise dc = {first * 1e9:.6f}")

        # LAST RISE
        stops = pauses(first + end, first + end + END_MARGIN, pause)
        run_until(session, stops, len(words) + 1, vdd)
        session.command(f"wrdata waves.dat {SAVED}")
        session.close()
    finally:
        cpu = session.end()
    return judged_at(label, folder, period_in, words, vdd) + (cpu,)


def judged_at(label, folder, period_in, words, vdd):
    """judge()'s figures for the run in FOLDER, whose WORDS include the unjudged ones, and its first period."""
    waves, rises = fb_edges(folder, vdd)
    rises = rises[rises > RESET_END]
    if rises.size < SETTLE_EDGES + 2:
        raise spice.SimulationError(f"{label}: fb never toggles")
    first = float(np.diff(rises[:2])[0] / period_in)
    judged = judge(label, waves, rises[SETTLE_EDGES:], period_in, words[SETTLE_EDGES:], vdd)
    return judged + (first,)


def main():
    corner, vdd = spice.corner()
    if corner not in FREQUENCIES_HZ:
        raise spice.SimulationError(f"no input frequencies for corner {corner}")
    work = spice.work_dir()
    points = FREQUENCIES_HZ[corner]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(points)) as pool:
        jobs = {label: pool.submit(count_at, label, frequency, WORDS[label], LATE_RESISTOR_UM[corner], vdd, work)
                for label, frequency in points.items()}
        results = {label: job.result() for label, job in jobs.items()}

    total = 0
    checked = 0
    cpu = 0.0
    for label, (miscounts, periods, offset, delays, notes, first, run_cpu) in results.items():
        for note in notes:
            print(note, file=sys.stderr)
        print(f"miscounts_{label} = {miscounts}")
        print(f"periods_checked_{label} = {periods}")
        print(f"period_offset_{label} = {offset:.3f}")
        print(f"first_period_{label} = {first:.2f}")
        print(f"cpu_s_{label} = {run_cpu:.0f}")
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
