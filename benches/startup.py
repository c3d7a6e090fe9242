#!/usr/bin/env python3
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hydex import spice
from hydex.edges import WaveformError, crossings, read_wrdata

# TANK AND STEP
# Band 16 at vdd/2 with the top level's 12 fF a node, rounded up: 3.099 GHz was read at
# tt_1v20_27C, and the vco bench puts band 16 about 6 steps below the chosen band at ss_1v14_105C
# and about 6 above it at ff_1v26_m40C. A tank faster than its bound fails the step check.
TANK_BOUND_HZ = {"tt_1v20_27C": 3.15e9, "ss_1v14_105C": 3.05e9, "ff_1v26_m40C": 3.28e9}
STEPS_PER_CYCLE = 50
BAND = 16
RATIO = 16

# Every node of the tank and its loads is symmetric, so without noise the simulated tank stays
# at rest. A seeded differential current stands for the thermal noise of the coil's series loss,
# the smallest of the tank's noise sources, so the start is late rather than early. It is a
# behavioural PWL because a noise source places a breakpoint at every sample.
COIL_H = 1.5e-9
COIL_SERIES_OHM = 2.81
NOISE_STEP = 25e-12
NOISE_SEED = 1

# START-UP AND RELEASE
EN_RISE = 0.5e-9
PAUSE = 2e-9
WINDOW = 1e-9  # swing windows
RUNNING_V = 0.1  # differential swing of a tank that has started
# The swing still creeps up after it has grown, for tens of nanoseconds, while the varactor gates
# settle through 20 kohm. div_rst is released at the first pause at which the swing has moved less
# than RELEASE_SPREAD over RELEASE_HOLD, which leaves it a few percent under its final value, with
# the divider's AC-coupled input (about 3 ns) long settled. The controller releases after 2 us.
RELEASE_HOLD = 4e-9
RELEASE_SPREAD = 0.015
SETTLE_SHARE = 0.05  # vco_start: swing within this share of its final value
FINAL_WINDOWS = 2
START_BOUND = 200e-9  # en to release at the latest

# COUNT
JUDGED_PERIODS = 6
# fb's first rise comes within a period of the release, and a first period after reset may run
# long (17.75 input periods in the divider bench), so fb_ready may wait up to four periods.
READY_PERIODS = 4
OFFSET_LIMIT = 0.25  # share of a tank period by which a period may differ from a whole count

FORMATS = {"vco_start_ns": ".2f", "release_ns": ".2f", "fb_ready_ns": ".2f", "first_period": ".2f",
           "period_offset": ".3f", "swing_v": ".3f", "tank_ghz": ".4f", "steps_per_cycle": ".1f"}

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["tp", "tn", "fb", "en", "div_rst"]


def source(name, points, vdd, origin=None):
    """Behavioural source at NAME_source through POINTS (time, share of vdd), with the times counted
    from the voltage of node ORIGIN in ns if one is given."""
    text = ", ".join(f"{t:.6e}, {v * vdd:.3f}" for t, v in points)
    time = "time" if origin is None else f"time - 1e-9 * v({origin})"
    return f"b{name} {name}_source 0 v=pwl({time}, {text})"


def noise_current(temp_c, frequency, stop):
    """Seeded samples every NOISE_STEP up to STOP whose density matches the coil's loss at FREQUENCY."""
    loss = (2 * math.pi * frequency * COIL_H) ** 2 / COIL_SERIES_OHM  # parallel resistance
    kt = 1.380649e-23 * (temp_c + 273.15)
    # linear interpolation of independent samples: one-sided density 2 sigma^2 NOISE_STEP
    sigma = math.sqrt(2 * kt / (loss * NOISE_STEP))
    rng = np.random.default_rng(NOISE_SEED)
    values = rng.normal(0.0, sigma, int(stop / NOISE_STEP) + 2)
    values[-1] = 0.0
    return values


def deck(vdd, temp_c, frequency, stop):
    noise = noise_current(temp_c, frequency, stop)
    points = ", ".join(f"{index * NOISE_STEP:.4e}, {value:.4e}" for index, value in enumerate(noise))
    bits = " ".join("vdd" if BAND >> bit & 1 else "0" for bit in range(5))
    return f"""* HYDEX start-up from enable
{spice.header_and_cells(kit_cells=True)}.include "{ROOT / 'spice' / 'hydex_div.sp'}"

* SUPPLY
vdd vdd 0 {vdd}

* ENABLE
{source("en", [(0, 0), (EN_RISE - 50e-12, 0), (EN_RISE, 1), (EN_RISE + 1.0, 1)], vdd)}
ren en_source en_r 200
xenbuf en en_r vdd 0 sg13g2_buf_1

* DIVIDER RESET
* High from the start. It falls at release_at in ns, which the run sets once the tank has settled.
vrelease_at release_at 0 1000
{source("rst", [(-1.0, 1), (-50e-12, 1), (0, 0), (1.0, 0)], vdd, origin="release_at")}
rrst rst_source rst_r 200
xrstbuf div_rst rst_r vdd 0 sg13g2_buf_1

* BIAS, PUMP SINK LOADED
xbias vdd 0 en i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias
xcp_load vdd i_cp vdd vdd sg13_lv_pmos w=14u l=1u

* CONTROL VOLTAGE
* vdd/2 from an rppd divider, about 1 kohm, on the filter's last capacitor
xrvtop vdd vctrl 0 rppd w=1u l=7.7u b=0
xrvbot vctrl 0 0 rppd w=1u l=7.7u b=0
xcvc vctrl 0 cap_cmim w=24.4u l=24.4u

* TANK AND ITS LOADS
xvco vdd 0 tp tn vctrl {bits} i_vco en hydex_vco
xcoil tp tn 0 hydex_coil
xcw_tp tp 0 cparasitic c=12f
xcw_tn tn 0 cparasitic c=12f
xobuf vdd 0 tp tn outp outn i_buf hydex_obuf
xloadp outp 0 cap_cmim w=7.99u l=7.99u
xloadn outn 0 cap_cmim w=7.99u l=7.99u
bnoise tp tn i=pwl(time, {points})

* DIVIDER AT THE SEARCH RATIO
xdiv vdd 0 tp tn fb 0 0 0 0 div_rst i_cml1 i_cml2 hydex_div

* FB LOADS
* the PFD's fb flip-flop, the monitor's sampler at trim code 16, the modulator's clock buffer and the wire
xpfd_fb dn dnb fb vdd vdd vdd 0 sg13g2_dfrbp_1
xsampler vdd 0 0 fb sampler_ref sample sampleb 0 0 0 0 vdd hydex_sampler
xmash mash_clk fb vdd 0 sg13g2_buf_1
xcw_fb fb 0 cparasitic c=8f

.control
set num_threads=1
option method=trap
option klu
save {saved(COLUMNS)}
.endc
.end
"""


def saved(columns):
    return " ".join(f"v({column})" for column in columns)


# MEASUREMENT

def differential(waves):
    return waves["tp"] - waves["tn"]


def swings(time, difference, start, stop, window=WINDOW):
    """Window starts and half the peak-to-peak differential swing in each WINDOW from START to STOP."""
    starts = np.arange(start, stop - window * (1 - 1e-9), window)
    if starts.size == 0:
        raise WaveformError(f"no {window * 1e9:g} ns window between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    values = []
    for begin in starts:
        inside = difference[(time >= begin) & (time < begin + window)]
        if inside.size < 2:
            raise WaveformError(f"fewer than two samples in the window at {begin * 1e9:.2f} ns")
        values.append(0.5 * (inside.max() - inside.min()))
    return starts, np.array(values)


def steady(values, windows, spread=RELEASE_SPREAD, floor=RUNNING_V):
    """True when the last WINDOWS swings all exceed FLOOR and lie within SPREAD of their largest."""
    if len(values) < windows:
        return False
    last = np.asarray(values[-windows:])
    return bool(last.min() > floor and last.min() >= (1 - spread) * last.max())


def settled_from(starts, values, share=SETTLE_SHARE, final_windows=FINAL_WINDOWS, floor=RUNNING_V):
    """Start of the window from which every swing lies within SHARE of the final one, which is the
    mean of the last FINAL_WINDOWS, and the final swing."""
    values = np.asarray(values, dtype=float)
    if values.size <= final_windows:
        raise WaveformError(f"{values.size} swing windows leave none before the final {final_windows}")
    final = float(values[-final_windows:].mean())
    if final < floor:
        raise WaveformError(f"the tank ends at {final * 1e3:.1f} mV differential, under {floor * 1e3:.0f} mV")
    outside = np.nonzero(np.abs(values - final) > share * final)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(starts[first]), final


def tank_phase(edges, times):
    """Tank cycles counted from the first rising zero crossing in EDGES up to each of TIMES, with the
    fraction of the cycle in which each time falls."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise WaveformError(f"{edges.size} tank crossings do not make a running tank")
    if times.size and (times.min() < edges[0] or times.max() >= edges[-1]):
        raise WaveformError("an fb edge lies outside the tank crossings")
    index = np.searchsorted(edges, times, side="right") - 1
    return index + (times - edges[index]) / (edges[index + 1] - edges[index])


def period_lengths(edges, rises):
    """Length of each fb period between RISES in tank periods."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 2:
        raise WaveformError(f"no fb period from {rises.size} rises")
    if np.any(np.diff(rises) <= 0):
        raise WaveformError("fb rises out of order")
    return np.diff(tank_phase(edges, rises))


def judge(lengths, ratio=RATIO, limit=OFFSET_LIMIT, judged=JUDGED_PERIODS):
    """Index of the first period of exactly RATIO tank periods, and the periods after it that
    differ from RATIO or lie more than LIMIT of a period off a whole count, out of those checked.

    Raises when no period counts RATIO or fewer than JUDGED periods follow it.
    """
    lengths = np.asarray(lengths, dtype=float)
    counts = np.rint(lengths).astype(int)
    good = (counts == ratio) & (np.abs(lengths - counts) <= limit)
    if not good.any():
        raise WaveformError(f"no fb period of {ratio} tank periods: "
                            + ", ".join(f"{length:.2f}" for length in lengths))
    ready = int(np.argmax(good))
    after = good[ready + 1:]
    if after.size < judged:
        raise WaveformError(f"{after.size} fb periods after the first of {ratio}, {judged} needed")
    return ready, int(np.count_nonzero(~after)), int(after.size)


def edge_time(time, value, level, rising, after=0.0, name="signal"):
    found = crossings(time, value, level, rising=rising)
    found = found[found > after]
    if not found.size:
        raise WaveformError(f"{name} never {'rises' if rising else 'falls'} through {level:.2f} V")
    return float(found[0])


def figures(waves, vdd, step):
    """Printed figures of one run from its waves, times in ns from en rising."""
    time = waves["time"]
    difference = differential(waves)
    enabled = edge_time(time, waves["en"], vdd / 2, True, name="en")
    released = edge_time(time, waves["div_rst"], vdd / 2, False, after=enabled, name="div_rst")

    # SWING
    starts, values = swings(time, difference, enabled, time[-1])
    settled, final = settled_from(starts, values)
    if settled > released:
        raise WaveformError(f"div_rst fell at {(released - enabled) * 1e9:.2f} ns, before the swing came "
                            f"within {SETTLE_SHARE:.0%} of its final {final:.3f} V at {(settled - enabled) * 1e9:.2f} ns")

    # FB PERIODS
    rises = crossings(time, waves["fb"], vdd / 2)
    held = int(np.count_nonzero((rises > enabled) & (rises < released)))
    edges = crossings(time, difference, 0.0)
    rises = rises[(rises > released) & (rises < edges[-1])] if edges.size else rises[:0]
    lengths = period_lengths(edges, rises)
    ready, miscounts, checked = judge(lengths)
    span = edges[(edges >= rises[0]) & (edges <= rises[-1])]
    frequency = (span.size - 1) / (span[-1] - span[0])
    return {
        "vco_start_ns": (settled - enabled) * 1e9,
        "release_ns": (released - enabled) * 1e9,
        "fb_ready_ns": (rises[ready + 1] - enabled) * 1e9,
        "first_period": float(lengths[0]),
        "miscounts": miscounts,
        "periods_checked": checked,
        "period_offset": float(np.max(np.abs(lengths[ready + 1:] - np.rint(lengths[ready + 1:])))),
        "rises_in_reset": held,
        "swing_v": final,
        "tank_ghz": frequency / 1e9,
        "steps_per_cycle": 1 / (frequency * step),
    }, lengths


def read_waves(path):
    return read_wrdata(path, COLUMNS)


# RUN

def pause_and_read(session, stop, columns, first=None):
    """Run SESSION to STOP, starting the transient with the command FIRST if given, and read COLUMNS."""
    if first is None:
        session.command(f"delete all\nsave {saved(COLUMNS)}\nstop when time > {stop:.6e}\nresume")
    else:
        session.command(f"stop when time > {stop:.6e}\n{first}")
    session.command(f"wrdata pause.dat {saved(columns)}")
    return read_wrdata(session.name.parent / "pause.dat", columns)


def counted(waves, released, vdd):
    """True once the run holds fb_ready and the periods to judge after it."""
    time = waves["time"]
    rises = crossings(time, waves["fb"], vdd / 2)
    rises = rises[rises > released]
    if rises.size < JUDGED_PERIODS + 2:
        return False
    edges = crossings(time, differential(waves), 0.0)
    # the last rise needs a tank crossing after it
    rises = rises[rises < edges[-1]] if edges.size else rises[:0]
    try:
        judge(period_lengths(edges, rises))
    except WaveformError:
        return False
    return True


def run(corner, vdd, temp_c, folder):
    frequency = TANK_BOUND_HZ[corner]
    step = 1 / (frequency * STEPS_PER_CYCLE)
    period = RATIO / frequency
    stop = EN_RISE + START_BOUND + (READY_PERIODS + JUDGED_PERIODS + 2) * period * 1.1
    session = spice.Session(deck(vdd, temp_c, frequency, stop), folder, "startup")
    try:
        # START-UP
        now = EN_RISE
        values = []
        first = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}"
        while True:
            now += PAUSE
            if now > EN_RISE + START_BOUND:
                raise spice.SimulationError(f"{corner}: the tank swing has not held within {RELEASE_SPREAD:.1%} "
                                            f"over {RELEASE_HOLD * 1e9:g} ns by {START_BOUND * 1e9:g} ns after en "
                                            f"(last windows {', '.join(f'{value:.3f}' for value in values[-4:])} V)")
            waves = pause_and_read(session, now, ["tp", "tn"], first)
            first = None
            _, values = swings(waves["time"], differential(waves), EN_RISE, now)
            if steady(values, round(RELEASE_HOLD / WINDOW)):
                break
        release = now + 0.1e-9
        session.command(f"alter vrelease_at dc = {release * 1e9:.6f}")

        # COUNT
        bound = release + (READY_PERIODS + JUDGED_PERIODS + 2) * period * 1.1
        while True:
            now += PAUSE
            if now > bound:
                rises = crossings(waves["time"], waves["fb"], vdd / 2)
                rises = rises[rises > release]
                raise spice.SimulationError(
                    f"{corner}: no fb_ready and {JUDGED_PERIODS} periods after it within "
                    f"{(bound - release) * 1e9:.1f} ns of the release; fb rose {rises.size} times after it, "
                    f"periods {', '.join(f'{length:.2f}' for length in period_or_none(waves, rises))} tank periods")
            waves = pause_and_read(session, now, ["tp", "tn", "fb"])
            if counted(waves, release, vdd):
                break
        session.command(f"wrdata waves.dat {saved(COLUMNS)}")
        session.close()
    finally:
        cpu = session.end()
    return read_waves(folder / "waves.dat"), step, cpu


def period_or_none(waves, rises):
    edges = crossings(waves["time"], differential(waves), 0.0)
    try:
        return period_lengths(edges, rises[rises < edges[-1]] if edges.size else rises[:0])
    except WaveformError:
        return []


def main():
    corner, vdd = spice.corner()
    if corner not in TANK_BOUND_HZ:
        raise spice.SimulationError(f"no tank bound for corner {corner}")
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = spice.work_dir()
    waves, step, cpu = run(corner, vdd, temp_c, folder)
    found, lengths = figures(waves, vdd, step)
    print("fb periods after the release, tank periods: " + ", ".join(f"{length:.3f}" for length in lengths),
          file=sys.stderr)
    if found["steps_per_cycle"] < STEPS_PER_CYCLE:
        raise spice.SimulationError(f"the tank ran at {found['tank_ghz']:.4f} GHz, over the step's bound of "
                                    f"{TANK_BOUND_HZ[corner] / 1e9:.2f} GHz")
    for name, value in found.items():
        print(f"{name} = {value:{FORMATS.get(name, 'd')}}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, WaveformError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
