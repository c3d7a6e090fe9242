#!/usr/bin/env python3
"""Output phase noise by source from the noise bench's summary (noise_summary.json)."""

import argparse
import json
import math
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_SUMMARY = ROOT / "build/signoff/hydex.sim.noise/spec/noise/tt_1v20_27C/noise_summary.json"
LABELS = {
    "vco": "VCO tank", "bias_ivco": "bias, i_vco", "pump": "pump", "bias_icp": "bias, i_cp",
    "filter": "filter R1, R3", "dline": "delay line", "obuf": "output buffer", "mash": "MASH, folded",
    "ref": "reference",
}
F_VCO = 24.9375 * 125e6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("summary", nargs="?", default=str(DEFAULT_SUMMARY))
    parser.add_argument("--out", default=str(ROOT / "doc/plots/phase_noise.png"))
    parser.add_argument("--run", default="", help="the run that made the summary, for the title")
    args = parser.parse_args()
    summary = json.loads(pathlib.Path(args.summary).read_text())
    frequency = np.array(summary["frequency_hz"])
    scale = (2 * math.pi * F_VCO) ** 2

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    total = np.zeros(frequency.shape)
    for name, label in LABELS.items():
        timing = np.array(summary["timing_s2_per_hz"][name])
        total += timing
        jitter = summary["figures"][f"jitter_{name}_ps"]
        axes.semilogx(frequency, 10 * np.log10(timing * scale / 2), lw=1.2, label=f"{label} ({jitter:.2f} ps)")
    axes.semilogx(frequency, 10 * np.log10(total * scale / 2), "k", lw=2,
                  label=f"total ({summary['figures']['jitter_ps']:.2f} ps rms)")
    axes.semilogx(frequency, summary["vco_free_running_dbc"], "k:", lw=1, label="VCO free-running")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -60)
    axes.set_xlabel("offset from 3.117 GHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    run = f", {args.run}" if args.run else ""
    axes.set_title(f"Phase noise by source, noise bench at {summary['corner']} (schematic, estimate){run}", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=6.5, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
