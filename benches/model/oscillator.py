import dataclasses
import math

import numpy as np

from hydex import spice
from hydex.edges import WaveformError, crossings, read_wrdata
from hydex.tank import (Start, Timing, bias_nodes, gate_nodes, gate_offsets, kick_source, measure, settling_error,
                        window_frequencies)
from benches.model.common import BenchError, controls, simulate

# POINTS
# Every point starts at the tank's running levels, taken from two pilots in the pilot band at vdd/2,
# with the varactor gates held against the offset that a gate pilot at its control voltage shows.
# Its frequency comes from the last two of three windows, and their settling estimate must be
# within the point's tolerance, or the point runs again, long.
STEP_S = 5.2e-12  # 50 steps a cycle up to 3.85 GHz
TANK_F = 1.7e-12  # differential tank capacitance at TANK_HZ, sizes the kicks
TANK_HZ = 3.1e9
PILOT_KICK_V = 0.6  # differential, near the running amplitude
POINT = Timing(stop=6e-9, start=1.5e-9, tolerance=1e6)
LONG = Timing(stop=14e-9, start=5e-9, tolerance=1e6)  # tolerance and noise: those of the point's own kind
PILOT = Timing(stop=6e-9, start=3e-9, tolerance=math.inf)  # only its levels and amplitude are used
GATE_PILOT = Timing(stop=1.6e-9, start=0.3e-9, tolerance=math.inf)  # the gates' offset, before it decays
KVCO_TOLERANCE = 0.01  # settling of a slope pair's difference, as a share of that difference
WAVES = ["tp", "tn", "tail"]
HELD = gate_nodes() + bias_nodes()


# DECKS

def circuit_lines(vdd, band):
    """Tank with its bias and loads, the band and the control voltage on sources of their own."""
    lines = [
        "vsup vdd 0 {vdd}",
        "vaux vdd aux 0",
    ]
    lines += controls(["en"] + [f"band{bit}" for bit in range(5)],
                      dict({"en": 1}, **{f"band{bit}": band >> bit & 1 for bit in range(5)}), vdd)
    return lines + [
        "* control voltage behind about 1 kohm and the filter's third-pole capacitor",
        f"vvc vc_src 0 dc {vdd / 2}",
        "xrvc vc_src vctrl 0 rppd w=1u l=3u b=0",
        "xcvc vctrl 0 cap_cmim w=24.4u l=24.4u",
        "xbias vdd 0 en aux i_vco i_cml1 aux i_buf hydex_bias",
        "xcoil tp tn 0 hydex_coil",
        "xvco vdd 0 tp tn vctrl band0 band1 band2 band3 band4 i_vco en hydex_vco",
        "xobuf vdd 0 tp tn bufp bufn i_buf hydex_obuf",
        "xclp bufp 0 cap_cmim w=8.1u l=8.1u",
        "xcln bufn 0 cap_cmim w=8.1u l=8.1u",
        "xdiv1 vdd 0 tp tn div1p div1n 0 vdd div1mp div1mn 0 0 i_cml1 hydex_div23_cml",
        "xcdiv1p div1p 0 cparasitic c=26f",
        "xcdiv1n div1n 0 cparasitic c=26f",
    ]


def start_levels(start):
    """Nodes that START holds while the operating point is found, with their levels."""
    levels = []
    if start.common_mode is not None:
        levels += [("tp", start.common_mode), ("tn", start.common_mode)]
    if start.tail is not None:
        levels.append(("xvco.tail", start.tail))
    return levels + list(start.held)


def points_deck(vdd, points, timing, probes=()):
    """Every (band, vctrl, start) of POINTS as its own transient, in one session.

    The held levels are parameters of the .ic lines. A point whose levels differ from the point
    before sets its own and re-parses the circuit, which costs about a fifth of a 6 ns point.
    Every start must hold the same nodes, and every start but the first pilot's kicks the tank.
    """
    if not points:
        raise BenchError("the oscillator deck needs at least one point")
    nodes = {tuple(node for node, _ in start_levels(start)) for _, _, start in points}
    if len(nodes) != 1 or len({bool(start.charge) for _, _, start in points}) != 1:
        raise BenchError("the points of one oscillator session start from different sets of held nodes")
    band, _, first = points[0]
    waves = " ".join(["v(tp) v(tn) v(xvco.tail)"] + [f"v({node})" for node in probes])
    lines = ["hydex_vco tuning points for the loop model", spice.header_and_cells()] + circuit_lines(vdd, band)
    levels = start_levels(first)
    lines += [f".param hold{k}={volts:.5f}" for k, (_, volts) in enumerate(levels)]
    lines += [f".ic v({node})={{hold{k}}}" for k, (node, _) in enumerate(levels)]
    if first.charge:
        lines.append(f"ikick tn tp {kick_source(first.charge)}")
    lines += [".options method=trap", ".control", "set num_threads=1", "option klu", "save " + waves]
    held = [f"{volts:.5f}" for _, volts in levels]
    for index, (band, vctrl, start) in enumerate(points):
        wanted = [f"{volts:.5f}" for _, volts in start_levels(start)]
        if wanted != held:
            lines += [f"alterparam hold{k}={volts}" for k, volts in enumerate(wanted)]
            lines += ["reset", "option klu"]
            held = wanted
        lines += [f"alter vband{bit} dc={vdd if band >> bit & 1 else 0}" for bit in range(5)]
        lines.append(f"alter vvc dc={vctrl:.5f}")
        if start.charge:
            lines.append("alter @ikick[pulse] = [ " + kick_source(start.charge)[6:-1] + " ]")
        lines += [f"tran {STEP_S} {timing.stop} 0 {STEP_S}", f"wrdata point{index}.dat {waves}", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


# SETTLED POINTS

def windows(path, timing):
    """Frequency in each of TIMING's three windows, from both directions of the differential crossings."""
    wave = read_wrdata(path, WAVES)
    differential = wave["tp"] - wave["tn"]
    both = np.sort(np.concatenate([crossings(wave["time"], differential, 0.0),
                                   crossings(wave["time"], differential, 0.0, rising=False)]))
    return window_frequencies(both, timing.start, timing.stop)


class Oscillator:
    """Frequencies of the transistor VCO, each from a settled tank, simulated as they are asked for."""

    def __init__(self, vdd, folder, pilot_band=16):
        self.vdd = vdd
        self.folder = folder
        self.pilot_band = pilot_band
        self.cpu = 0.0
        self.runs = 0
        self.pilots = 0
        self.results = {}
        self.levels = None
        self.warm = {}
        self.slope_settle = 0.0

    @property
    def table(self):
        return {point: result["frequency"] for point, result in self.results.items()}

    def session(self, points, timing, probes=()):
        folder = self.folder / f"vco{self.runs}"
        self.runs += 1
        self.cpu += simulate(points_deck(self.vdd, points, timing, probes), folder, name="vco")
        return [folder / f"point{index}.dat" for index in range(len(points))]

    def level_start(self):
        """Start at the tank's running common mode, tail level and amplitude, from two pilots.

        The first pilot leaves the free operating point with a large kick and gives rough levels.
        The second starts from those, so it settles within a few nanoseconds, and its levels start
        every other point.
        """
        if self.levels is None:
            start = Start(charge=TANK_F * PILOT_KICK_V)
            for _ in range(2):
                path, = self.session([(self.pilot_band, self.vdd / 2, start)], PILOT)
                result = measure(path, PILOT, WAVES)
                self.pilots += 1
                if start.common_mode is None:
                    operating_point = result["initial_common_mode"], result["initial_tail"]
                start = Start(result["common_mode"], result["tail"], charge=TANK_F * result["amplitude"])
            self.levels = start, operating_point, result["amplitude"]
        return self.levels[0]

    def repilot(self, band):
        """Take the running levels and gate offsets from BAND from now on, and measure it again.

        The gates' offset grows with the tank's amplitude, which differs from band to band, so the
        points of the chosen band all start from pilots in that band.
        """
        self.pilot_band = band
        self.levels = None
        self.warm.clear()
        self.results = {point: result for point, result in self.results.items() if point[0] != band}

    def warm_starts(self, requests):
        """Level start with the varactor gates held against their offset, for each (vctrl, scale).

        The offsets come from short pilots of the pilot band at each control voltage. Every level's
        distance from the operating point comes from the tank's swing and is taken times SCALE, the
        square of the amplitude ratio to the pilot's.
        """
        levels = self.level_start()
        _, (common_mode, tail), _ = self.levels
        new = sorted({vctrl for vctrl, _ in requests} - set(self.warm))
        if new:
            paths = self.session([(self.pilot_band, vctrl, levels) for vctrl in new], GATE_PILOT, HELD)
            self.pilots += len(new)
            self.warm.update(zip(new, paths))
        return {(vctrl, scale): dataclasses.replace(
                    levels, common_mode=common_mode + scale * (levels.common_mode - common_mode),
                    tail=tail + scale * (levels.tail - tail),
                    held=gate_offsets(self.warm[vctrl], GATE_PILOT.start, GATE_PILOT.stop, scale, columns=WAVES))
                for vctrl, scale in requests}

    def expected(self, band, vctrl):
        """Amplitude and frequency that BAND should run at near VCTRL, or None before any point.

        A band seen before gives its point nearest VCTRL. Any other band is placed on the line
        through the two nearest bands seen, each at its point nearest VCTRL, because the swing and
        the frequency both grow steadily from band to band.
        """
        nearest = {}
        for (other, volts), result in self.results.items():
            if other not in nearest or abs(volts - vctrl) < nearest[other][0]:
                nearest[other] = (abs(volts - vctrl), result["amplitude"], result["frequency"])
        if band in nearest:
            return nearest[band][1:]
        if not nearest:
            return None
        near = sorted(nearest, key=lambda other: (abs(other - band), other))[:2]
        if len(near) == 1:
            return nearest[near[0]][1:]
        (first, second) = near
        share = (band - first) / (second - first)
        amplitude, frequency = (nearest[first][k] + share * (nearest[second][k] - nearest[first][k]) for k in (1, 2))
        return max(amplitude, 0.05), frequency

    def scale(self, band, vctrl):
        """Square of the amplitude ratio of BAND near VCTRL to the pilot's, in quarters."""
        self.level_start()
        seen = self.expected(band, vctrl)
        if seen is None:
            return 1.0
        return min(8, round(4 * (seen[0] / self.levels[2]) ** 2)) / 4

    def kick(self, band, vctrl, start):
        """START with a kick that brings the tank to the amplitude expected of BAND near VCTRL. The
        tank's capacitance goes as 1/f**2."""
        seen = self.expected(band, vctrl)
        if seen is None:
            return start
        amplitude, frequency = seen
        return dataclasses.replace(start, charge=TANK_F * (TANK_HZ / frequency) ** 2 * amplitude)

    def run(self, points, timing):
        """Simulate every (band, vctrl) of POINTS once with TIMING, and return their results."""
        requests = {point: self.scale(*point) for point in points}
        starts = self.warm_starts({(vctrl, scale) for (_, vctrl), scale in requests.items()})
        specs = [(band, vctrl, self.kick(band, vctrl, starts[(vctrl, requests[(band, vctrl)])]))
                 for band, vctrl in points]
        paths = self.session(specs, timing)
        return {point: dict(measure(path, timing, WAVES), windows=windows(path, timing))
                for point, path in zip(points, paths)}

    def frequencies(self, band, points, tolerance=POINT.tolerance):
        """Frequency of BAND at each control voltage of POINTS, settled within TOLERANCE (Hz)."""
        return self.band_points({band: points}, tolerance)[band]

    def band_points(self, points, tolerance=POINT.tolerance):
        """Frequencies of every band of POINTS at its control voltages, the missing ones in one session."""
        wanted = [(band, round(vctrl, 5)) for band, volts in points.items() for vctrl in volts]
        missing = sorted({point for point in wanted
                          if point not in self.results or self.results[point]["tolerance"] > tolerance})
        if missing:
            timing = dataclasses.replace(POINT, tolerance=tolerance)
            found = self.run(missing, timing)
            slow = [point for point, result in found.items() if not result["settled"]]
            self.results.update({point: dict(result, tolerance=tolerance) for point, result in found.items()})

            # A point far from the pilot's amplitude settles more slowly, so it runs again, long,
            # kicked to its own amplitude and held to its own tolerance.
            if slow:
                timing = dataclasses.replace(LONG, tolerance=tolerance)
                for point, result in self.run(slow, timing).items():
                    if not result["settled"]:
                        raise WaveformError(f"band {point[0]} at {point[1]:.3f} V still settling by "
                                            f"{result['settle'] / 1e6:.2f} MHz after {LONG.stop * 1e9:.0f} ns")
                    self.results[point] = dict(result, tolerance=tolerance, rerun=True)
        return {band: np.array([self.results[(band, round(vctrl, 5))]["frequency"] for vctrl in volts])
                for band, volts in points.items()}

    def slopes(self, band, pairs):
        """Slope of BAND between each (below, above) control voltage of PAIRS, Hz/V.

        The two points of a pair start alike, so what is left of their settling largely cancels in
        the difference. That difference is held to its own settling estimate over the three
        windows, within KVCO_TOLERANCE of itself, or the pair runs again, long.
        """
        self.frequencies(band, [vctrl for pair in pairs for vctrl in pair])
        found = []
        for below, above in pairs:
            points = [(band, round(below, 5)), (band, round(above, 5))]
            for attempt in range(2):
                low, high = (self.results[point] for point in points)
                difference = np.subtract(high["windows"], low["windows"])
                share = settling_error(list(difference)) / abs(high["frequency"] - low["frequency"])
                if share <= KVCO_TOLERANCE:
                    break
                if attempt:
                    raise WaveformError(f"band {band} from {below:.3f} to {above:.3f} V: the slope still settles "
                                        f"by {share:.1%} after {LONG.stop * 1e9:.0f} ns")
                timing = dataclasses.replace(LONG, tolerance=POINT.tolerance)
                for point, result in self.run(points, timing).items():
                    if not result["settled"]:
                        raise WaveformError(f"band {band} at {point[1]:.3f} V still settling by "
                                            f"{result['settle'] / 1e6:.2f} MHz after {LONG.stop * 1e9:.0f} ns")
                    self.results[point] = dict(result, tolerance=POINT.tolerance, rerun=True)
            self.slope_settle = max(self.slope_settle, share)
            found.append((high["frequency"] - low["frequency"]) / (above - below))
        return found

    def at_mid(self, band):
        return float(self.frequencies(band, [self.vdd / 2])[0])

    def figures(self):
        """Largest settling estimate, fewest steps a cycle and the count of each kind of run."""
        results = self.results.values()
        return {"vco_settle_mhz": max(result["settle"] for result in results) / 1e6,
                "vco_slope_settle_pct": 100 * self.slope_settle,
                "vco_steps_per_cycle": min(result["steps_per_cycle"] for result in results),
                "vco_points_measured": len(self.results),
                "vco_long_points": sum(1 for result in results if result.get("rerun")),
                "vco_pilots": self.pilots}


# OSCILLATOR START
# The tank starts from a 1 mV kick. Its growth rate carries the start back to the thermal level,
# because a noiseless run would otherwise start only from the kick.
START_KICK_V = 1e-3
START_STOP_S = 30e-9  # the swing grows with a 2.8 ns time constant at ss_1v14_105C
COIL_H = 1.5e-9
BOLTZMANN = 1.380649e-23


def vco_start_deck(vdd, band):
    """BAND at vdd/2 from its operating point with the tank split by START_KICK_V."""
    lines = ["hydex_vco start from a small kick", spice.header_and_cells()] + circuit_lines(vdd, band)
    lines += [
        f".ic v(tp)={vdd / 2 + START_KICK_V / 2:.5f} v(tn)={vdd / 2 - START_KICK_V / 2:.5f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "option klu",
        "save v(tp) v(tn)",
        f"alter vvc dc={vdd / 2:.5f}",
        f"tran {STEP_S} {START_STOP_S} 0 {STEP_S}",
        "wrdata start.dat v(tp) v(tn)",
        "destroy all",
        "quit", ".endc", ".end", "",
    ]
    return "\n".join(lines)


def envelope(time, difference):
    """Peak of |difference| in each half cycle, at the time of the peak."""
    magnitude = np.abs(difference)
    inner = (magnitude[1:-1] >= magnitude[:-2]) & (magnitude[1:-1] > magnitude[2:])
    index = np.nonzero(inner)[0] + 1
    return time[index], magnitude[index]


def start_time(time, difference, frequency, temperature_c):
    """Start time from thermal noise to 90% of the final swing, and the growth time constant."""
    times, peaks = envelope(time, difference)
    if peaks.size < 20:
        raise WaveformError("the tank did not oscillate in the start run")
    final = float(np.median(peaks[times > times[-1] - 3e-9]))
    reached = np.nonzero(peaks >= 0.9 * final)[0]
    if reached.size == 0 or times[reached[0]] > times[-1] - 3e-9:
        raise WaveformError("the tank did not settle in the start run")
    growing = (peaks > 2 * peaks[0]) & (peaks < 0.3 * final) & (times < times[reached[0]])
    if np.count_nonzero(growing) < 4:
        raise WaveformError("too few cycles of exponential growth in the start run")
    rate, log_start = np.polyfit(times[growing], np.log(peaks[growing]), 1)
    if not rate > 0:
        raise WaveformError("the tank swing does not grow in the start run")
    capacitance = 1 / ((2 * math.pi * frequency) ** 2 * COIL_H)
    thermal = math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)
    return float(times[reached[0]] + math.log(math.exp(log_start) / thermal) / rate), float(1 / rate)
