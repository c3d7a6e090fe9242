import csv
import json
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from hydex import bandsearch, spice  # noqa: E402
from hydex.bandsearch import BANDS, BandSearchError  # noqa: E402
from hydex.edges import WaveformError, crossings, read_wrdata  # noqa: E402

SPAN_LOW_GHZ = 3.103
SPAN_HIGH_GHZ = 3.125

STEP_S = 5.2e-12  # 50 steps a cycle up to 3.85 GHz
STOP_S = 8e-9
SETTLE_S = 4e-9
KVCO_DELTA_V = 0.05
COLD_C, HOT_C = -40.0, 105.0


# DECK

def bench_deck(vdd, points):
    """Deck that runs every (band, vctrl, temp) point as its own transient in one session."""
    lines = [
        "hydex_vco tuning by transient",
        spice.header_and_cells(),
        "* SUPPLIES",
        "vsup vdd 0 {vdd}",
        "vown vdd vdd_vco 0",
        "vbuf vdd vdd_buf 0",
        "vaux vdd aux 0",
        "",
        "* STATIC INPUTS BEHIND 1 KOHM",
        f"ven en_src 0 dc {vdd}",
        "xren en_src en 0 rppd w=1u l=3u b=0",
    ]
    for bit in range(5):
        lines += [f"vb{bit} b{bit}_src 0 dc 0", f"xrb{bit} b{bit}_src band{bit} 0 rppd w=1u l=3u b=0"]
    lines += [
        "",
        "* CONTROL VOLTAGE THROUGH THE LOOP FILTER'S LAST POLE",
        f"vvc vc_src 0 dc {vdd / 2}",
        "xrvc vc_src vctrl 0 rppd w=2u l=45.5u b=0",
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
        "* A small differential start so the symmetric operating point can't hold",
        f".ic v(tp)={vdd / 2 + 0.1:.4f} v(tn)={vdd / 2 - 0.1:.4f}",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "save v(tp) v(tn) i(vown)",
    ]
    temp_now = None
    for index, (band, vctrl, temp) in enumerate(points):
        if temp != temp_now:
            lines.append(f"option temp={temp}")
            temp_now = temp
        for bit in range(5):
            lines.append(f"alter vb{bit} dc={vdd if band >> bit & 1 else 0}")
        lines.append(f"alter vvc dc={vctrl:.5f}")
        lines.append(f"tran {STEP_S} {STOP_S} 0 {STEP_S}")
        lines.append(f"wrdata point{index}.dat v(tp) v(tn) i(vown)")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def measure(path):
    """Frequency, settling, swing and supply current of one point after start-up."""
    wave = read_wrdata(path, ["tp", "tn", "ivco"])
    time = wave["time"]
    late = time >= SETTLE_S
    differential = wave["tp"] - wave["tn"]
    swing = 0.5 * (wave["tp"][late].max() - wave["tp"][late].min())
    if swing < 0.05:
        raise WaveformError(f"{path}: no oscillation ({swing * 1e3:.1f} mV single-ended)")
    edges = crossings(time, differential, 0.0)
    edges = edges[edges >= SETTLE_S]
    if edges.size < 9:
        raise WaveformError(f"{path}: only {edges.size} cycles after start-up")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    half = edges.size // 2
    first = half / (edges[half] - edges[0])
    second = (edges.size - 1 - half) / (edges[-1] - edges[half])
    largest_step = np.diff(time[late]).max()
    return {
        "frequency": frequency,
        "settle": abs(second - first),
        "swing": swing,
        "common_mode": float(np.mean(0.5 * (wave["tp"][late] + wave["tn"][late]))),
        "current": float(np.mean(wave["ivco"][late])),
        "steps_per_cycle": 1.0 / (frequency * largest_step),
    }


def run_points(points, vdd, folder, name):
    spice.run(bench_deck(vdd, points), folder, name=name)
    return [measure(folder / f"point{index}.dat") for index in range(len(points))]


# MAIN

def main():
    corner_name, vdd = spice.corner()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    folder = spice.work_dir()
    low, mid, high = 0.3, vdd / 2, vdd - 0.3

    sweep = [(band, vctrl, temp) for band in range(BANDS) for vctrl in (low, mid, high)]
    results = run_points(sweep, vdd, folder, "sweep")
    table = {(band, round(vctrl, 6)): result for (band, vctrl, _), result in zip(sweep, results)}

    def frequency(band, vctrl):
        return table[(band, round(vctrl, 6))]["frequency"]

    mid_frequency = [frequency(band, mid) for band in range(BANDS)]

    overlaps = []
    for band in range(BANDS - 1):
        step = frequency(band + 1, mid) - frequency(band, mid)
        overlaps.append((frequency(band, high) - frequency(band + 1, low)) / step)

    # A search that can run off the table is a calibration failure, whatever the span.
    kept = bandsearch.kept_bands(bandsearch.search(mid_frequency))
    nominal = bandsearch.nominal_band(mid_frequency)
    span_low, span_high = bandsearch.worst_span(
        kept, [frequency(band, low) for band in range(BANDS)], [frequency(band, high) for band in range(BANDS)])
    step_near = 0.5 * (mid_frequency[min(nominal + 1, BANDS - 1)] - mid_frequency[max(nominal - 1, 0)])

    extra = [(nominal, mid - KVCO_DELTA_V, temp), (nominal, mid + KVCO_DELTA_V, temp),
             (nominal, mid, COLD_C), (nominal, mid, HOT_C)]
    below, above, cold, hot = run_points(extra, vdd, folder, "extra")
    kvco = (above["frequency"] - below["frequency"]) / (2 * KVCO_DELTA_V)
    drift = (hot["frequency"] - cold["frequency"]) / mid_frequency[nominal] / (HOT_C - COLD_C)

    lock_point = table[(nominal, round(mid, 6))]
    every = results + [below, above, cold, hot]
    figures = {
        "span_low_ghz": span_low / 1e9,
        "span_high_ghz": span_high / 1e9,
        "overlap_steps": min(overlaps),
        "band": nominal,
        "band_outcomes": len(kept),
        "kvco_mhz_per_v": kvco / 1e6,
        "step_mhz": step_near / 1e6,
        "f_min_ghz": frequency(0, low) / 1e9,
        "f_max_ghz": frequency(BANDS - 1, high) / 1e9,
        "drift_ppm_per_c": drift * 1e6,
        "swing_se_v": lock_point["swing"],
        "tank_cm_v": lock_point["common_mode"],
        "power_mw": lock_point["current"] * vdd * 1e3,
        "settle_mhz": max(result["settle"] for result in every) / 1e6,
        "steps_per_cycle": min(result["steps_per_cycle"] for result in every),
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    }

    with open(folder / "vco_tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz", "swing_se_v"])
        for (band, vctrl, _), result in zip(sweep, results):
            writer.writerow([band, f"{vctrl:.4f}", f"{result['frequency'] / 1e9:.6f}", f"{result['swing']:.4f}"])
    summary = dict(figures, corner=corner_name, vdd=vdd, temp=temp, window=[low, high], kept=kept,
                   span_lines_ghz=[SPAN_LOW_GHZ, SPAN_HIGH_GHZ])
    (folder / "vco_summary.json").write_text(json.dumps(summary, indent=1) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, WaveformError, BandSearchError, KeyError) as failure:
        print(f"vco bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
