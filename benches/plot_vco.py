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


def load(folder):
    curves = {}
    with open(folder / "vco_tuning.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            curves.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    summary = json.loads((folder / "vco_summary.json").read_text())
    if len(curves) != 32:
        raise ValueError(f"{folder} holds {len(curves)} bands, expected 32")
    return curves, summary


def plot(curves, summary, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    kept = set(summary["kept"])
    for band, points in sorted(curves.items()):
        points.sort()
        volts, gigahertz = zip(*points)
        chosen = band in kept
        axes.plot(volts, gigahertz, color="tab:red" if chosen else "tab:blue", linewidth=2.0 if chosen else 0.8,
                  marker="." if chosen else None, label=f"band {band} (search result)" if chosen else None)

    low, high = summary["window"]
    axes.axvspan(low, high, color="0.9", zorder=0, label="control window")
    for level in summary["span_lines_ghz"]:
        axes.axhline(level, color="k", linestyle="--", linewidth=0.8)
    axes.text(low + 0.01, summary["span_lines_ghz"][1] + 0.005, "3.103 to 3.125 GHz", fontsize=8)

    axes.set_xlim(low - 0.1, high + 0.1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"hydex_vco tuning, schematic, {summary['corner']}, all 32 bands")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the vco bench's tuning curves.")
    parser.add_argument("run_folder", type=pathlib.Path, help="folder where the vco bench wrote vco_tuning.csv")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc/plots/vco_tuning.png")
    arguments = parser.parse_args()
    try:
        curves, summary = load(arguments.run_folder)
    except (OSError, ValueError, KeyError) as failure:
        print(f"plot_vco: {failure}", file=sys.stderr)
        sys.exit(1)
    plot(curves, summary, arguments.output)


if __name__ == "__main__":
    main()
