import concurrent.futures
import contextlib
import csv
import dataclasses
import functools
import json
import math
import os
import pathlib
import re
import sys
import threading

import numpy as np


sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hydex import bandsearch, spice  # noqa: E402
from hydex.bandsearch import BANDS, BandSearchError  # noqa: E402
from hydex import tank  # noqa: E402
from hydex.edges import WaveformError  # noqa: E402
from hydex.tank import (NoOscillation, Start, Timing, envelope, gate_offsets, growth_rate,  # noqa: E402
                        kick_source, measure)

SPAN_LOW_HZ = 3.103e9
SPAN_HIGH_HZ = 3.125e9

STEP_S = 5.2e-12  # 50 steps a cycle up to 3.85 GHz
TANK_F = 1.7e-12  # differential tank capacitance at TANK_HZ, sizes the kicks
TANK_HZ = 3.1e9
PILOT_KICK_V = 0.6  # differential, near the running amplitude
START_KICK_C = 12e-15  # about 7 mV on the tank
WINDOW_MARGIN_V = 0.3
GAIN_HALF_SPAN_V = 0.25  # the gain step's taps
LOCK_HALF_SPAN_V = 0.1
CURVE_OFFSETS_V = (-0.25, -0.1, 0.1, 0.25)  # with the window's ends and vdd/2, seven points
COLD_C, HOT_C = -40.0, 105.0
SUPPLY_LOW, SUPPLY_HIGH = 1.14, 1.26
CHOICE_POINTS = 41
WORKERS = min(2, int(os.environ.get("HYDEX_VCO_WORKERS", "2")))  # ngspice sessions side by side
SESSION_POINTS = 6  # a group of more points is split over the workers
FAR_HZ = 10e6  # a held window end estimated this far above the least margin runs coarse


# Each kind of point is one transient, judged by its windows at each stop in turn. It ends at the
# first stop whose windows have settled, or at the last, and a point that has not settled there is
# run once more, long. Points far from the target only feed the search's far decisions and the
# overlap, so a coarser tolerance is enough there. The first coarse windows start as the kick ends
# and hold two cycles down to 3.3 GHz, those of the fifth down to 2.5 GHz. A stop whose windows
# cannot be measured counts as not settled, but the last.
COARSE = tuple(Timing(stop=stop, start=start, tolerance=3e6, noise=0.3e6)
               for stop, start in ((1.9e-9, 0.07e-9), (2e-9, 0.07e-9), (2.2e-9, 0.2e-9), (2.4e-9, 0.2e-9),
                                   (2.6e-9, 0.2e-9), (2.8e-9, 0.4e-9), (3.2e-9, 0.8e-9), (3.6e-9, 0.9e-9),
                                   (4e-9, 1e-9)))
FINE = tuple(Timing(stop=stop, start=stop / 10, tolerance=1e6) for stop in (3e-9, 3.5e-9, 4e-9, 4.5e-9, 5e-9)) + (
    Timing(stop=6e-9, start=1.5e-9, tolerance=1e6),)
SEARCH = FINE[-1:]  # fine points whose counts the band search reads, judged at the full length only
# The kept bands' curves are read no earlier than 5 ns, as before the early fine stops, because their
# 50 mV segments set the Kvco figures, and 0.1 MHz there is 2 MHz/V.
CURVE = FINE[-2:]
# The tolerance and small steps of a long point are those of its own kind. Kicked to its own
# amplitude, such a point has mostly settled by 3.5 ns, so it is judged from there.
LONG = tuple(Timing(stop=stop, start=stop * 5 / 14, tolerance=1e6)
             for stop in (3.5e-9, 5e-9, 7e-9, 10.5e-9, 14e-9))
# Only a pilot's levels and amplitude are used. It ends early only where its frequency has settled
# and its envelope holds, so a tank that dies slowly still runs the full 6 ns to be caught.
PILOT = (Timing(stop=4e-9, start=2e-9, tolerance=1e6), Timing(stop=5e-9, start=2.5e-9, tolerance=1e6),
         Timing(stop=6e-9, start=3e-9, tolerance=math.inf))
PILOT_FADE = 0.02  # largest change of a pilot's envelope over its windows that ends it early
GATE_PILOT_S = (0.3e-9, 1.6e-9)  # the varactor gates' offset, before it decays through 20 kohm
GATE_NODES = tank.gate_nodes()
BIAS_NODES = tank.bias_nodes()
START = Timing(stop=6e-9, start=1.5e-9, tolerance=0.0)  # envelope growth from a small kick
START_CEILING_V = 0.2  # the envelope leaves the linear range
SEED_DECAY = 0.75  # a pilot from known levels that loses more of its amplitude runs a second time
WAVES = ("v(tp)", "v(tn)", "i(vown)", "v(xvco.tail)")


# DECK

def supplies_and_loads(vdd):
    return [
        "* SUPPLIES",
        f"vsup vdd 0 {vdd}",
        "vown vdd vdd_vco 0",
        "vbuf vdd vdd_buf 0",
        "vaux vdd aux 0",
        "",
        "* STATIC INPUTS BEHIND 1 KOHM",
        f"ven en_src 0 dc {vdd}",
        "xren en_src en 0 rppd w=1u l=3u b=0",
    ] + [line for bit in range(5)
         for line in (f"vb{bit} b{bit}_src 0 dc 0", f"xrb{bit} b{bit}_src band{bit} 0 rppd w=1u l=3u b=0")] + [
        "",
        "* CONTROL VOLTAGE ON THE FILTER'S LAST CAPACITOR",
        "* Driven through 1 kohm rather than the filter's 5.9 kohm, so the static curve settles within a point.",
        f"vvc vc_src 0 dc {vdd / 2}",
        "xrvc vc_src vctrl 0 rppd w=2u l=7.7u b=0",
        "xcvc vctrl 0 cap_cmim w=24.4u l=24.4u",
        "",
        "* BIAS, UNUSED SINKS ON THEIR OWN SUPPLY",
        "xbias vdd 0 en aux i_vco i_cml1 aux i_buf hydex_bias",
        "",
        "* TANK AND LOADS",
        "xcoil tp tn 0 hydex_coil",
        "xvco vdd_vco 0 tp tn vctrl band0 band1 band2 band3 band4 i_vco en hydex_vco",
        "xobuf vdd_buf 0 tp tn bufp bufn i_buf hydex_obuf",
        "xclp bufp 0 cap_cmim w=8.1u l=8.1u",
        "xcln bufn 0 cap_cmim w=8.1u l=8.1u",
        "* first divider cell dividing by 2, its output loaded as by the second cell",
        "xdiv1 vdd 0 tp tn div1p div1n 0 vdd div1mp div1mn 0 0 i_cml1 hydex_div23_cml",
        "xcdiv1p div1p 0 cparasitic c=26f",
        "xcdiv1n div1n 0 cparasitic c=26f",
        "",
    ]


def band_alters(band, vdd):
    return [f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5)]


def bench_deck(temp, vdd, start, nodesets=(), probes=()):
    """Deck of one condition and start, whose points the session then runs one by one."""
    lines = ["hydex_vco tuning by transient", spice.header_and_cells()] + supplies_and_loads(vdd)
    lines += [f".nodeset v({node})={volts:.6g}" for node, volts in nodesets]
    lines += tank.start_lines(start)
    lines += [
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
        "save " + " ".join(waves(probes)),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def waves(probes=()):
    return list(WAVES) + [f"v({node})" for node in probes]


def point_commands(band, vctrl, vdd, start, charge=None):
    """Commands that set one point's band, control voltage and kick. A point without its own
    charge gets the start's."""
    lines = band_alters(band, vdd) + [f"alter vvc dc={vctrl:.5f}"]
    if start.charge:
        lines.append("alter @ikick[pulse] = [ " + kick_source(charge or start.charge)[6:-1] + " ]")
    return lines


def operating_point(output):
    """Every node voltage of the initial transient solution that ngspice prints, as (node, volts)."""
    table = re.search(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n\s*-+\s+-+\s*\n(.*?)\n\s*\n",
                      output, re.S)
    if table is None:
        raise spice.SimulationError("ngspice printed no initial transient solution")
    nodes = []
    for line in table.group(1).splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise spice.SimulationError(f"unreadable line in the initial transient solution: {line!r}")
        if not fields[0].endswith("#branch"):
            nodes.append((fields[0], float(fields[1])))
    return tuple(nodes)


def pilot_judge(path, timing):
    """measure, with a pilot counted as settled only where its envelope also holds within PILOT_FADE."""
    result = measure(path, timing)
    _, swings = envelope(path, timing.start, timing.stop)
    steady = min(swings) >= (1 - PILOT_FADE) * max(swings)
    return dict(result, settled=result["settled"] and steady)


def printed_values(output, names):
    """Values that ngspice's print command gave for NAMES."""
    values = {}
    for name in names:
        found = re.search(rf"^{re.escape(name)} = (\S+)$", output, re.M)
        if found is None:
            raise spice.SimulationError(f"ngspice printed no value for {name}")
        values[name] = float(found.group(1))
    return values


# RUNS

class Runner:
    """Runs points by condition in ngspice sessions side by side, keeps every result by its point
    and adds up ngspice's CPU time."""

    def __init__(self, folder, pilot_band=16):
        self.folder = folder
        self.pilot_band = pilot_band
        self.cpu = 0.0
        self.simulated = 0.0
        self.results = {}
        self.levels = {}
        self.nodesets = {}
        self.warm = {}
        self.dead = {}
        self.sessions = 0
        self.pilots = 0
        self.resumes = 0  # points run again after a failed resume
        self.log = []
        self.lock = threading.Lock()

    # SESSIONS

    @contextlib.contextmanager
    def session(self, label, temp, vdd, start, nodesets=(), probes=()):
        """An ngspice session at one condition and start, whose CPU time is counted however it ends."""
        with self.lock:
            self.sessions += 1
            number = self.sessions
        session = spice.Session(bench_deck(temp, vdd, start, nodesets, probes), self.folder / f"session_{number}",
                                "points")
        session.points, session.simulated = 0, 0.0
        try:
            yield session
            session.close()
        finally:
            cpu = session.end()
            with self.lock:
                self.cpu += cpu
                self.log.append((number, label, temp, vdd, session.points, session.simulated * 1e9, cpu))

    def transient(self, session, index, commands, timings, judge=measure, probes=(), again=False):
        """One point in SESSION, stopped at each of TIMINGS' stops until JUDGE finds its windows
        settled. Returns the result, the wave file and what the first transient command printed."""
        path = session.name.parent / f"point{index}.dat"
        saved = " ".join(waves(probes))
        session.command("\n".join(commands))
        for number, timing in enumerate(timings):
            stop = [f"stop when time > {timing.stop:.6g}"] if number < len(timings) - 1 else []
            if number == 0:
                output = session.command("\n".join(stop + [f"tran {STEP_S} {timings[-1].stop} 0 {STEP_S}"]))
            else:
                try:
                    session.command("\n".join(["delete all", f"save {saved}"] + stop + ["resume"]))
                except spice.SimulationError as failure:
                    # ngspice now and then cannot resume from the time point just past a stop's
                    # breakpoint and gives up on a step of one rounding error. The point then runs
                    # once more from its start, with the stops from the one it was heading for.
                    if again or "Timestep too small" not in str(failure):
                        raise
                    session.command(f"delete all\nsave {saved}\ndestroy all")
                    session.simulated += timings[number - 1].stop
                    with self.lock:
                        self.resumes += 1
                        self.simulated += timings[number - 1].stop
                    return self.transient(session, index, commands, timings[number:], judge, probes, again=True)
            session.command(f"wrdata {path.name} {saved}")
            try:
                result = judge(path, timing) if judge else None
            except WaveformError:
                if number == len(timings) - 1:
                    raise
                continue
            if result is None or result["settled"]:
                break
        session.command(f"delete all\nsave {saved}\ndestroy all")
        session.points += 1
        session.simulated += timing.stop
        with self.lock:
            self.simulated += timing.stop
        return result, path, output

    def parallel(self, tasks):
        """Run TASKS, each a chain of sessions, WORKERS at a time, and return what they return."""
        if not tasks:
            return []
        with concurrent.futures.ThreadPoolExecutor(min(WORKERS, len(tasks))) as pool:
            futures = [pool.submit(task) for task in tasks]
            concurrent.futures.wait(futures)
        return [future.result() for future in futures]

    # STARTS

    def prepare(self, wanted):
        """Level starts and varactor gate pilots for every (temp, vdd, vctrl) of WANTED that has none
        yet, one chain of sessions a condition. A condition whose tank does not run goes to self.dead."""
        chains = {}
        for temp, vdd, vctrl in wanted:
            if (temp, vdd) not in self.dead:
                volts = chains.setdefault((temp, vdd), set())
                if (temp, vdd, vctrl) not in self.warm:
                    volts.add(vctrl)
        seeds = {condition: self.seed(condition) for condition in chains if condition not in self.levels}
        self.parallel([functools.partial(self.pilot_chain, condition, seeds.get(condition), sorted(volts))
                       for condition, volts in sorted(chains.items()) if volts or condition in seeds])

    def seed(self, condition):
        """Known levels to start a pilot at CONDITION from, those at the same temperature and the
        nearest supply, or None."""
        same = [other for other in self.levels if other[0] == condition[0]]
        if not same:
            return None
        nearest = min(same, key=lambda other: (abs(other[1] - condition[1]), other[1]))
        return nearest, self.levels[nearest]

    def pilot_chain(self, condition, seed, volts):
        try:
            if condition not in self.levels:
                self.level_pilots(condition, seed)
            if volts:
                self.gate_pilots(condition, volts)
        except NoOscillation as failure:
            with self.lock:
                self.dead[condition] = str(failure)

    def level_pilots(self, condition, seed):
        """Start that puts the tank and the tail at their running levels and the tank at its
        running amplitude, from pilot points in the pilot band at vdd/2.

        The running tank sits up to 90 mV below its DC common mode and the tail node about
        70 mV below its DC level. Left to the operating point, the tail's step couples through
        the tail device onto pgate, which only the pass gate at i_vco restores, over some
        30 ns at -40 C, and the varactor gates follow the tank's step through 20 kohm. At a new
        temperature a first pilot leaves the free operating point with a large kick and gives
        rough levels and the operating point. A second starts from those, so it settles within
        a few nanoseconds, and its levels start every other point at this condition.

        Levels known at the same temperature and another supply are as close as the first
        pilot's, so there one pilot starts from them, after an operating point of its own. A
        tank that dies slowly could still swing at the end of that one pilot, so a pilot that
        has lost over a quarter of the known amplitude is followed by a second one.
        """
        temp, vdd = condition
        band, vctrl = self.pilot_band, vdd / 2

        def pilot(session, start):
            try:
                result, _, output = self.transient(session, 0, point_commands(band, vctrl, vdd, start), PILOT,
                                                   judge=pilot_judge)
            except WaveformError as failure:
                kind = NoOscillation if isinstance(failure, NoOscillation) else WaveformError
                raise kind(f"pilot band {band} at vdd/2, {temp:g} C and {vdd:g} V: {failure}") from None
            with self.lock:
                self.pilots += 1
            return result, output

        if seed is None:
            start = Start(charge=TANK_F * PILOT_KICK_V)
            with self.session("free pilot", temp, vdd, start) as session:
                result, output = pilot(session, start)
            operating = result["initial_common_mode"], result["initial_tail"]
            nodesets = operating_point(output)
            again = True
        else:
            known, (levels, _, amplitude) = seed
            nodesets = self.nodesets[known]
            with self.session("level pilot", temp, vdd, levels, nodesets) as session:
                names = ("v(tp)", "v(tn)", "v(xvco.tail)")
                printed = printed_values(session.command(f"op\nprint {' '.join(names)}\ndestroy all"), names)
                operating = 0.5 * (printed["v(tp)"] + printed["v(tn)"]), printed["v(xvco.tail)"]
                result, output = pilot(session, levels)
            nodesets = operating_point(output)
            again = result["amplitude"] < SEED_DECAY * amplitude
        start = Start(result["common_mode"], result["tail"], charge=TANK_F * result["amplitude"])
        if again:
            with self.session("level pilot", temp, vdd, start, nodesets) as session:
                result, _ = pilot(session, start)
            start = Start(result["common_mode"], result["tail"], charge=TANK_F * result["amplitude"])
        with self.lock:
            self.levels[condition] = (start, operating, result["amplitude"])
            self.nodesets[condition] = nodesets

    def gate_pilots(self, condition, volts):
        """Short pilots of the pilot band at each of VOLTS, whose varactor gates give the offset to
        hold them against, all in one session."""
        temp, vdd = condition
        start = self.levels[condition][0]
        timing = (Timing(stop=GATE_PILOT_S[1], start=GATE_PILOT_S[0], tolerance=math.inf),)
        probes = GATE_NODES + BIAS_NODES
        with self.session("gate pilots", temp, vdd, start, self.nodesets[condition], probes) as session:
            for index, vctrl in enumerate(volts):
                _, path, _ = self.transient(session, index, point_commands(self.pilot_band, vctrl, vdd, start),
                                            timing, judge=None, probes=probes)
                with self.lock:
                    self.warm[(temp, vdd, vctrl)] = path
                    self.pilots += 1

    def forget_starts(self):
        """Drop every pilot's levels, so that the next points start from pilots in the pilot band.

        The varactor gates' offset grows with the tank's amplitude, which differs from band to
        band, so points near the target start from pilots in a band near it.
        """
        self.levels.clear()
        self.warm.clear()

    def level_start(self, temp, vdd):
        if (temp, vdd) in self.dead:
            raise NoOscillation(self.dead[(temp, vdd)])
        return self.levels[(temp, vdd)][0]

    def warm_start(self, temp, vdd, vctrl, scale=1.0):
        """Level start with the varactor gates held against their offset at VCTRL.

        Every level's distance from the operating point comes from the tank's swing and is
        taken times SCALE, the square of the amplitude ratio to the pilot's.
        """
        levels = self.level_start(temp, vdd)
        _, (common_mode, tail), _ = self.levels[(temp, vdd)]
        return dataclasses.replace(
            levels, common_mode=common_mode + scale * (levels.common_mode - common_mode),
            tail=tail + scale * (levels.tail - tail),
            held=gate_offsets(self.warm[(temp, vdd, vctrl)], *GATE_PILOT_S, scale))

    def scale(self, point):
        """Square of the amplitude ratio of POINT's band, as last seen, to the pilot's, in quarters."""
        band, vctrl, temp, vdd = point
        self.level_start(temp, vdd)
        seen = [(abs(other[1] - vctrl), result["amplitude"]) for other, result in self.results.items()
                if other[0] == band and other[2:] == (temp, vdd)]
        if not seen:
            return 1.0
        return min(8, round(4 * (min(seen)[1] / self.levels[(temp, vdd)][2]) ** 2)) / 4

    def kick(self, point):
        """Kick that brings the tank to the amplitude seen last in this band at this condition, or
        None for the pilot's. The tank's capacitance goes as 1/f**2."""
        band, vctrl, temp, vdd = point
        seen = [(abs(other[1] - vctrl), result["amplitude"], result["frequency"])
                for other, result in self.results.items() if other[0] == band and other[2:] == (temp, vdd)]
        if not seen:
            return None
        _, amplitude, frequency = min(seen)
        return TANK_F * (TANK_HZ / frequency) ** 2 * amplitude

    # POINTS

    def run(self, points, kind=FINE):
        """Simulate POINTS, (band, vctrl, temp, vdd), unless a result as fine is held already. POINTS
        is a list of points of one KIND of timing, or maps each point to its own."""
        kinds = points if isinstance(points, dict) else dict.fromkeys(points, kind)
        wanted = {point: kind for point, kind in kinds.items()
                  if point not in self.results or self.results[point]["tolerance"] > kind[-1].tolerance}
        self.prepare({(point[2], point[3], point[1]) for point in wanted})
        for point in wanted:
            self.level_start(point[2], point[3])
        slow = self.run_groups(wanted)
        if not slow:
            return

        # A band far from the pilot's amplitude settles more slowly, so such a point runs again, long,
        # kicked to its own amplitude and held to its own tolerance.
        long = {point: tuple(dataclasses.replace(timing, tolerance=wanted[point][-1].tolerance,
                                                 noise=wanted[point][-1].noise) for timing in LONG) for point in slow}
        for point in self.run_groups(long):
            result = self.results[point]
            raise WaveformError(f"band {point[0]} at {point[1]:.3f} V, {point[2]:g} C, {point[3]:g} V still "
                                f"settling by {result['settle'] / 1e6:.2f} MHz after {LONG[-1].stop * 1e9:g} ns")
        for point in slow:
            self.results[point]["rerun"] = True

    def run_groups(self, kinds):
        """Run each point of KINDS with its timing, in a session for each condition, control voltage
        and amplitude class, side by side, and return those that have not settled. Kicks and
        classes come from the results held before, so the outcome does not hang on which session
        ends first."""
        groups = {}
        for point in kinds:
            groups.setdefault((point[2], point[3], point[1], self.scale(point)), []).append(point)
        kicks = {point: self.kick(point) for point in kinds}
        tasks = []
        # Each session costs about 0.8 s of CPU to load, so a group is split only to keep both workers busy.
        for (temp, vdd, vctrl, scale), here in sorted(groups.items()):
            count = min(WORKERS, math.ceil(len(here) / SESSION_POINTS)) if len(groups) < WORKERS else 1
            for first in range(count):
                chosen = {point: kinds[point] for point in here[first::count]}
                tasks.append(functools.partial(self.run_group, temp, vdd, vctrl, scale, chosen, kicks))
        return [point for slow in self.parallel(tasks) for point in slow]

    def run_group(self, temp, vdd, vctrl, scale, kinds, kicks):
        start = self.warm_start(temp, vdd, vctrl, scale)
        slow = []
        label = "+".join(sorted({kind_name(kind) for kind in kinds.values()}))
        with self.session(label, temp, vdd, start, self.nodesets[(temp, vdd)]) as session:
            for index, (point, kind) in enumerate(kinds.items()):
                commands = point_commands(point[0], vctrl, vdd, start, kicks[point])
                result, _, _ = self.transient(session, index, commands, kind)
                with self.lock:
                    self.results[point] = dict(result, tolerance=kind[-1].tolerance)
                if not result["settled"]:
                    slow.append(point)
        return slow

    def starts(self, points):
        """Envelope growth rate of each (band, vctrl, temp, vdd) from the DC operating point after a
        small kick, 1/s."""
        # The rate comes from the envelope up to its first window past the ceiling, so a run
        # stops at the first half nanosecond by which the envelope has got there.
        stops = [dataclasses.replace(START, stop=float(stop)) for stop in np.arange(2.5e-9, START.stop, 0.5e-9)]

        def reached(path, timing):
            _, swings = envelope(path, START.start, timing.stop)
            return {"settled": max(swings) >= START_CEILING_V, "stop": timing.stop}

        # These runs hold no levels, so all of them share one session, which sets each point's
        # temperature and supply before its transient.
        if not points:
            return []
        start = Start(charge=START_KICK_C)
        rates = []
        with self.session("start", *points[0][2:], start) as session:
            for index, (band, vctrl, temp, vdd) in enumerate(points):
                session.command(f"option temp={temp}\nalter vsup dc={vdd}\nalter ven dc={vdd}")
                result, path, _ = self.transient(session, index, point_commands(band, vctrl, vdd, start),
                                                 stops + [START], reached)
                rates.append(growth_rate(path, START.start, result["stop"], START_CEILING_V))
        return rates

    def frequency(self, band, vctrl, temp, vdd):
        return self.results[key(band, vctrl, temp, vdd)]["frequency"]


def key(band, vctrl, temp, vdd):
    return (band, round(vctrl, 5), temp, vdd)


def kind_name(kind):
    return {id(COARSE): "coarse", id(FINE): "fine", id(CURVE): "curve", id(SEARCH): "search"}.get(id(kind), "long")


# GAIN

def lock_slope(volts, frequency, mid):
    return (bandsearch.frequency_at(volts, frequency, mid + LOCK_HALF_SPAN_V)
            - bandsearch.frequency_at(volts, frequency, mid - LOCK_HALF_SPAN_V)) / (2 * LOCK_HALF_SPAN_V)


def gain_figures(volts, frequency, mid, reach_hz, low, high):
    """Kvco at the lock point, the gain step's mean and the local extremes where the lock point can sit."""
    lock = lock_slope(volts, frequency, mid)
    centre = bandsearch.frequency_at(volts, frequency, mid)
    reach_low = max(low, bandsearch.volts_at(volts, frequency, centre - reach_hz))
    reach_high = min(high, bandsearch.volts_at(volts, frequency, centre + reach_hz))
    mean, least, largest = bandsearch.gain_over(volts, frequency, mid, GAIN_HALF_SPAN_V, reach_low, reach_high)
    spread = max(largest / mean - 1, 1 - least / mean)
    return {"lock": lock, "mean": mean, "least": least, "largest": largest, "spread": spread,
            "reach": (reach_low, reach_high)}


# HELD BAND

def held_figures(held, conditions):
    """Worst margin in each direction and overall, MHz, or nothing when a pair of extremes is missing.

    HELD maps (chosen, hold) conditions to (margin in Hz, scale, band). A pair is every chosen
    condition with every hold condition at the other temperature.
    """
    pairs = {(chosen, hold) for chosen in conditions for hold in conditions if chosen[0] != hold[0]}
    if set(held) != pairs:
        return {}
    directions = {"held_cold_to_hot_mhz": COLD_C, "held_hot_to_cold_mhz": HOT_C}
    figures = {name: min(margin for (chosen, _), (margin, _, _) in held.items() if chosen[0] == temp) / 1e6
               for name, temp in directions.items()}
    figures["held_band_margin_mhz"] = min(figures.values())
    return figures


def held_end_margins(pairs, tables, scales, frequency_of, check=True):
    """Least margin that each window end sets over the PAIRS of its hold condition, by the end's
    point. FREQUENCY_OF gives the frequency of an end's point, and CHECK is end_margins'."""
    margins = {}
    for chosen, hold in pairs:
        hold_temp, supply = hold
        volts = {"low": WINDOW_MARGIN_V, "high": supply - WINDOW_MARGIN_V}
        low_bands, high_bands = bandsearch.held_ends(tables[chosen], scales[chosen])
        window_low = {band: frequency_of(key(band, volts["low"], hold_temp, supply)) for band in low_bands}
        window_high = {band: frequency_of(key(band, volts["high"], hold_temp, supply)) for band in high_bands}
        found = bandsearch.end_margins(tables[chosen], window_low, window_high, scales[chosen], SPAN_LOW_HZ,
                                       SPAN_HIGH_HZ, check)
        for (end, band), (margin, _) in found.items():
            point = key(band, volts[end], hold_temp, supply)
            margins[point] = min(margins.get(point, math.inf), margin)
    return margins


def least_by_direction(margins):
    """Least margin of MARGINS, by point, for each hold temperature."""
    least = {}
    for point, margin in margins.items():
        least[point[2]] = min(least.get(point[2], math.inf), margin)
    return least


def simulate_choice(runner, temp, vdd, reference, guide=1.0):
    """Table of every band at vdd/2 at one condition, with the bands near the target simulated.

    Starts from the band nearest the target in REFERENCE times GUIDE, the drift seen at this
    temperature, and adds neighbours until the centre band found at this condition has a
    simulated band on each side.
    """
    simulated = {}
    wanted = {bandsearch.nominal_band([value * guide for value in reference]) + offset for offset in (-1, 0, 1)}
    while True:
        wanted = {band for band in wanted if 0 <= band < BANDS} - set(simulated)
        if wanted:
            runner.run([key(band, vdd / 2, temp, vdd) for band in wanted])
            simulated.update({band: runner.frequency(band, vdd / 2, temp, vdd) for band in wanted})
        table = bandsearch.fill_table(simulated, reference)
        centre = bandsearch.nominal_band(table)
        wanted = {centre - 1, centre, centre + 1} - set(simulated)
        if not {band for band in wanted if 0 <= band < BANDS}:
            return table, simulated, centre


# MAIN

def main():
    corner_name, vdd = spice.corner()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = spice.work_dir()
    runner = Runner(folder)
    low, mid, high = WINDOW_MARGIN_V, vdd / 2, vdd - WINDOW_MARGIN_V
    curve_volts = sorted([low, mid, high] + [mid + offset for offset in CURVE_OFFSETS_V])

    def at_corner(band, vctrl):
        return runner.frequency(band, vctrl, temp, vdd)

    # every band at vdd/2, then finely near the target
    runner.run([key(band, mid, temp, vdd) for band in range(BANDS)], COARSE)
    coarse_mid = [at_corner(band, mid) for band in range(BANDS)]
    near = bandsearch.nominal_band(coarse_mid)
    if near != runner.pilot_band:
        runner.pilot_band = near
        runner.forget_starts()
    runner.prepare({(temp, vdd, round(vctrl, 5)) for vctrl in curve_volts})
    runner.run([key(band, mid, temp, vdd) for band in range(max(near - 1, 0), min(near + 2, BANDS))], SEARCH)
    mid_frequency = [at_corner(band, mid) for band in range(BANDS)]

    # A search that can run off the table is a calibration failure, whatever the span.
    kept = bandsearch.kept_bands(bandsearch.search(mid_frequency))
    nominal = bandsearch.nominal_band(mid_frequency)
    if not 2 <= nominal <= BANDS - 3:
        raise BandSearchError(f"band {nominal} leaves no two neighbours on each side for the held band")
    runner.pilot_band = nominal

    # window ends of every band, and seven control voltages on the kept bands (curve) and on their
    # neighbours (coarse but for vdd/2, as the rest feeds only the overlap)
    curve_bands = sorted({band for chosen in kept + [nominal] for band in (chosen - 1, chosen, chosen + 1)}
                         & set(range(BANDS)))
    runner.run({key(band, vctrl, temp, vdd): SEARCH if vctrl == mid else CURVE if band in kept else COARSE
                for band in range(BANDS) for vctrl in (curve_volts if band in curve_bands else (low, high))})
    mid_frequency = [at_corner(band, mid) for band in range(BANDS)]
    if bandsearch.kept_bands(bandsearch.search(mid_frequency)) != kept:
        raise BandSearchError("the kept bands changed once their neighbours were simulated finely")
    overlaps = []
    for band in range(BANDS - 1):
        step = at_corner(band + 1, mid) - at_corner(band, mid)
        overlaps.append((at_corner(band, high) - at_corner(band + 1, low)) / step)
    span_low, span_high = bandsearch.worst_span(
        kept, [at_corner(band, low) for band in range(BANDS)], [at_corner(band, high) for band in range(BANDS)])
    step_near = 0.5 * (mid_frequency[nominal + 1] - mid_frequency[nominal - 1])
    lock_point = runner.results[key(nominal, mid, temp, vdd)]
    lock_gain = lock_slope(curve_volts, [at_corner(nominal, vctrl) for vctrl in curve_volts], mid)
    figures = {
        "span_low_ghz": span_low / 1e9,
        "span_high_ghz": span_high / 1e9,
        "overlap_steps": min(overlaps),
        "band": nominal,
        "band_outcomes": len(kept),
        "span_below_mhz": (mid_frequency[nominal] - at_corner(nominal, low)) / 1e6,
        "span_above_mhz": (at_corner(nominal, high) - mid_frequency[nominal]) / 1e6,
        "kvco_mhz_per_v": lock_gain / 1e6,
        "step_mhz": step_near / 1e6,
        "f_min_ghz": at_corner(0, low) / 1e9,
        "f_max_ghz": at_corner(BANDS - 1, high) / 1e9,
        "swing_se_v": lock_point["swing"],
        "tank_cm_v": lock_point["common_mode"],
        "power_mw": lock_point["current"] * vdd * 1e3,
    }
    sweep_cpu = runner.cpu

    # The rows at the other temperature and supply extremes need the tank running there. Where it
    # does not, the figures that depend on it are left out and the extreme is counted dead.
    dead = {}

    # drift at vdd/2 and the Kvco spread over the lock point's reach
    try:
        runner.run([key(nominal, mid, COLD_C, vdd), key(nominal, mid, HOT_C, vdd)])
    except NoOscillation as failure:
        dead[(COLD_C, vdd)] = str(failure)
    else:
        drift_hz = runner.frequency(nominal, mid, HOT_C, vdd) - runner.frequency(nominal, mid, COLD_C, vdd)
        reach_hz = 0.5 * step_near + bandsearch.COUNT_HZ + abs(drift_hz)
        gains = {band: gain_figures(curve_volts, [at_corner(band, vctrl) for vctrl in curve_volts], mid,
                                    reach_hz, low, high) for band in kept}
        worst_gain = max(gains.values(), key=lambda gain: gain["spread"])
        figures.update({
            "kvco_mean_mhz_per_v": worst_gain["mean"] / 1e6,
            "kvco_min_mhz_per_v": min(gain["least"] for gain in gains.values()) / 1e6,
            "kvco_max_mhz_per_v": max(gain["largest"] for gain in gains.values()) / 1e6,
            "kvco_spread_pct": worst_gain["spread"] * 100,
            "reach_low_v": worst_gain["reach"][0],
            "reach_high_v": worst_gain["reach"][1],
            "drift_ppm_per_c": drift_hz / mid_frequency[nominal] / (HOT_C - COLD_C) * 1e6,
            "drift_mhz": drift_hz / 1e6,
        })
    drift_cpu = runner.cpu - sweep_cpu

    # held band: chosen at one temperature and supply extreme, held at the other temperature
    conditions = [(COLD_C, SUPPLY_LOW), (COLD_C, SUPPLY_HIGH), (HOT_C, SUPPLY_LOW), (HOT_C, SUPPLY_HIGH)]
    runner.prepare({(hold_temp, supply, round(vctrl, 5)) for hold_temp, supply in conditions
                    for vctrl in (WINDOW_MARGIN_V, supply / 2, supply - WINDOW_MARGIN_V)})
    tables, scales, kept_at = {}, {}, {}
    for condition in conditions:
        hold_temp, supply = condition
        drifted = key(nominal, mid, hold_temp, vdd)
        guide = runner.results[drifted]["frequency"] / mid_frequency[nominal] if drifted in runner.results else 1.0
        try:
            tables[condition], simulated, centre = simulate_choice(runner, hold_temp, supply, mid_frequency, guide)
        except NoOscillation as failure:
            dead[condition] = str(failure)
            continue
        scales[condition] = bandsearch.choice_scales(tables[condition], centre, CHOICE_POINTS)
        kept_at[condition] = bandsearch.held_kept(tables[condition], set(simulated), scales[condition])
    pairs = [(chosen, hold) for chosen in tables for hold in tables if chosen[0] != hold[0]]

    # An end whose margin, estimated from the hold condition's table and the corner's curves,
    # lies over FAR_HZ above the least in its direction runs coarse. One that then comes within
    # both tolerances of the least runs again, fine, so that the figures rest on fine ends.
    def estimate(point):
        band, vctrl, hold_temp, supply = point
        end = low if vctrl == WINDOW_MARGIN_V else high
        return tables[(hold_temp, supply)][band] * at_corner(band, end) / at_corner(band, mid)

    estimated = held_end_margins(pairs, tables, scales, estimate, check=False)
    least = least_by_direction(estimated)
    kinds = {point: COARSE if margin > least[point[2]] + FAR_HZ else FINE for point, margin in estimated.items()}
    ran = set()
    for hold in sorted({hold for _, hold in pairs}):
        try:
            runner.run({point: kind for point, kind in kinds.items() if point[2:] == hold})
        except NoOscillation as failure:
            dead.setdefault(hold, str(failure))
            continue
        ran.add(hold)
    live = [(chosen, hold) for chosen, hold in pairs if hold in ran]
    guard = (COARSE[-1].tolerance + FINE[-1].tolerance) * max([max(scales[chosen]) for chosen, _ in live] or [1.0])
    while True:
        margins = held_end_margins(live, tables, scales, lambda point: runner.frequency(*point))
        least = least_by_direction(margins)
        again = [point for point, margin in margins.items()
                 if runner.results[point]["tolerance"] > FINE[-1].tolerance and margin <= least[point[2]] + guard]
        if not again:
            break
        runner.run(again)
    held = {}
    for chosen, hold in live:
        hold_temp, supply = hold
        low_bands, high_bands = bandsearch.held_ends(tables[chosen], scales[chosen])
        window_low = {band: runner.frequency(band, WINDOW_MARGIN_V, hold_temp, supply) for band in low_bands}
        window_high = {band: runner.frequency(band, supply - WINDOW_MARGIN_V, hold_temp, supply) for band in high_bands}
        held[(chosen, hold)] = bandsearch.held_margin(tables[chosen], window_low, window_high, scales[chosen],
                                                      SPAN_LOW_HZ, SPAN_HIGH_HZ)
    figures.update(held_figures(held, conditions))
    held_cpu = runner.cpu - sweep_cpu - drift_cpu

    # start-up from a small kick in the lowest band that the search can visit, at every extreme
    lowest = {condition: min(bandsearch.visited_bands([value * scale for value in tables[condition]])[0]
                             for scale in scales[condition]) for condition in tables}
    rates = runner.starts([(lowest[condition], condition[1] / 2, *condition) for condition in tables])
    starts = {}
    for (condition, band), rate in zip(lowest.items(), rates):
        if rate <= 0:
            dead.setdefault(condition, f"band {band} at {condition[0]:g} C and {condition[1]:g} V does not start "
                                       f"(envelope falls {-rate * 1e-9:.3f} per ns)")
            continue
        starts[condition] = (rate, band)
    if starts:
        slowest = min(starts.values())
        figures["start_tau_ns"] = 1e9 / slowest[0] if math.isfinite(slowest[0]) else 0.0
        figures["start_band"] = slowest[1]
    for condition, reason in sorted(dead.items()):
        print(f"vco bench: the tank does not run at {condition[0]:g} C and {condition[1]:g} V: {reason}",
              file=sys.stderr)

    fine = [result for result in runner.results.values() if result["tolerance"] <= FINE[-1].tolerance]
    figures.update({
        "dead_extremes": len(dead),
        "settle_mhz": max(result["settle"] for result in fine) / 1e6,
        "settle_coarse_mhz": max(result["settle"] for result in runner.results.values()) / 1e6,
        "steps_per_cycle": min(result["steps_per_cycle"] for result in runner.results.values()),
        "points": len(runner.results),
        "pilots": runner.pilots,
        "long_points": sum(1 for result in runner.results.values() if result.get("rerun")),
        "sessions": runner.sessions,
        "simulated_ns": runner.simulated * 1e9,
        "cpu_sweep_s": sweep_cpu,
        "cpu_drift_s": drift_cpu,
        "cpu_held_s": held_cpu,
        "cpu_start_s": runner.cpu - sweep_cpu - drift_cpu - held_cpu,
        "cpu_s": runner.cpu,
    })

    with open(folder / "vco_sessions.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["session", "kind", "temp_c", "vdd_v", "points", "simulated_ns", "cpu_s"])
        for number, label, point_temp, point_vdd, count, simulated, cpu in sorted(runner.log):
            writer.writerow([number, label, point_temp, point_vdd, count, f"{simulated:.2f}", f"{cpu:.2f}"])
    with open(folder / "vco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "swing_se_v"])
        for (band, vctrl, point_temp, point_vdd), result in sorted(runner.results.items()):
            if point_temp == temp and point_vdd == vdd:
                writer.writerow([band, f"{vctrl:.4f}", f"{result['frequency'] / 1e9:.6f}", f"{result['swing']:.4f}"])
    summary = dict(figures, corner=corner_name, vdd=vdd, temp=temp, window=[low, high], kept=kept,
                   resumed_points=runner.resumes,
                   curve_bands=curve_bands, span_lines_ghz=[SPAN_LOW_HZ / 1e9, SPAN_HIGH_HZ / 1e9],
                   gain_half_span_v=GAIN_HALF_SPAN_V,
                   held_kept=[{"condition": list(condition), "bands": bands} for condition, bands in kept_at.items()],
                   held=[{"chosen": list(chosen), "held": list(hold), "margin_mhz": margin / 1e6, "scale": scale,
                          "band": band} for (chosen, hold), (margin, scale, band) in held.items()],
                   starts=[{"condition": list(condition), "band": band,
                            "tau_ns": 1e9 / rate if math.isfinite(rate) else 0.0}
                           for condition, (rate, band) in starts.items()],
                   dead=[{"condition": list(condition), "reason": reason} for condition, reason in dead.items()])
    (folder / "vco_summary.json").write_text(json.dumps(summary, indent=1) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, BandSearchError, KeyError) as failure:
        print(f"vco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
