# Generates doc/plots/vco_tuning.png from the vco bench's run folder.
import argparse
import csv
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CURVE_POINTS = 7


def load(folder):
    curves = {}
    with open(folder / "vco_tuning.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    summary = json.loads((folder / "vco_summary.json").read_text())
    if len(curves) != 32:
        raise ValueError(f"{folder} holds {len(curves)} bands, expected 32")
    for band in summary["curve_bands"]:
        if len(curves[band]) < CURVE_POINTS:
            raise ValueError(f"band {band} has {len(curves[band])} points, {CURVE_POINTS} at least expected")
    for points in curves.values():
        points.sort()
    return curves, summary


def plot(curves, summary, output, run=""):
    figure, (tuning, gain) = plt.subplots(1, 2, figsize=(10, 4.2), dpi=90, gridspec_kw={"width_ratios": [3, 2]})
    kept = set(summary["kept"])
    detailed = set(summary["curve_bands"])
    low, high = summary["window"]

    # TUNING
    for band, points in sorted(curves.items()):
        volts, gigahertz = zip(*points)
        if band in kept:
            tuning.plot(volts, gigahertz, color="tab:red", linewidth=1.8, marker=".", label=f"band {band} (kept)")
        elif band in detailed:
            tuning.plot(volts, gigahertz, color="tab:orange", linewidth=1.0, marker=".", markersize=4,
                        label=f"band {band}")
        else:
            tuning.plot(volts, gigahertz, color="tab:blue", linewidth=0.6)
    tuning.axvspan(low, high, color="0.92", zorder=0, label="control window")
    for level in summary["span_lines_ghz"]:
        tuning.axhline(level, color="k", linestyle="--", linewidth=0.8)
    tuning.set_xlim(low - 0.1, high + 0.1)
    tuning.set_ylim(summary["span_lines_ghz"][0] - 0.12, summary["span_lines_ghz"][1] + 0.12)
    tuning.set_xlabel("vctrl (V)")
    tuning.set_ylabel("frequency (GHz)")
    tuning.set_title("bands near the target, dashed 3.103 and 3.125 GHz", fontsize=9)
    tuning.grid(True, linewidth=0.3)
    tuning.legend(loc="upper left", fontsize=7)

    # LOCAL KVCO
    for band in sorted(detailed):
        volts, gigahertz = zip(*curves[band])
        for index in range(len(volts) - 1):
            slope = (gigahertz[index + 1] - gigahertz[index]) / (volts[index + 1] - volts[index]) * 1e3
            gain.plot(volts[index:index + 2], [slope, slope], color="tab:red" if band in kept else "tab:orange",
                      linewidth=1.8 if band in kept else 0.8, label=f"band {band}" if index == 0 else None)
    mean = summary["kvco_mean_mhz_per_v"]
    gain.axhspan(0.85 * mean, 1.15 * mean, color="tab:green", alpha=0.15, label="gain step mean +-15%")
    gain.axvspan(summary["reach_low_v"], summary["reach_high_v"], color="0.85", zorder=0, label="lock point reach")
    gain.set_xlim(low - 0.02, high + 0.02)
    gain.set_ylim(0, 1.6 * mean)
    gain.set_xlabel("vctrl (V)")
    gain.set_ylabel("local Kvco (MHz/V)")
    gain.set_title("slope between adjacent points", fontsize=9)
    gain.grid(True, linewidth=0.3)
    gain.legend(loc="lower left", fontsize=7)

    figure.suptitle(f"hydex_vco first cut, schematic, vco bench at {summary['corner']}{', ' + run if run else ''}",
                    fontsize=10)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the vco bench's tuning curves and local gain.")
    parser.add_argument("run_folder", type=pathlib.Path, help="folder where the vco bench wrote vco_tuning.csv")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc/plots/vco_tuning.png")
    parser.add_argument("--run", default="", help="the run that made the folder, for the title")
    arguments = parser.parse_args()
    try:
        curves, summary = load(arguments.run_folder)
    except (OSError, ValueError, KeyError) as failure:
        print(f"plot_vco: {failure}", file=sys.stderr)
        sys.exit(1)
    plot(curves, summary, arguments.output, arguments.run)


if __name__ == "__main__":
    main()
