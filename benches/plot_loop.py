#!/usr/bin/env python3
"""Generates doc/plots/lock_transient.png from a loop bench's loop_trace.csv and loop.json."""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    arguments = sys.argv[1:]
    run = ""
    if len(arguments) == 3 and arguments[1] == "--run":
        run = arguments[2]
    elif len(arguments) != 1:
        raise SystemExit("usage: plot_loop.py RUN_FOLDER [--run NAME]   (the loop bench's folder, holding loop_trace.csv)")
    folder = pathlib.Path(arguments[0])
    trace = np.genfromtxt(folder / "loop_trace.csv", delimiter=",", names=True)
    summary = json.loads((folder / "loop.json").read_text())
    time_us = trace["time_s"] * 1e6

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    upper.plot(time_us, trace["vctrl_v"], color="tab:blue")
    upper.set_ylabel("vctrl (V)")

    # PHASE ERROR
    lower.plot(time_us, trace["offset_ps"], ".", markersize=2, color="0.7", label="fb - ref_d, each cycle")
    if "loop_error_ps" in trace.dtype.names and np.isfinite(trace["loop_error_ps"]).any():
        lower.plot(time_us, trace["loop_error_ps"], color="tab:red", linewidth=1,
                   label="less the modulator's pattern")
        lower.plot(time_us, trace["model_error_ps"], "--", color="black", linewidth=1,
                   label=f"model with the settled error, {summary['step_error'] * 100:.1f}% of the step apart at most")
    else:
        window = 32
        means = np.convolve(np.nan_to_num(trace["offset_ps"]), np.ones(window) / window, mode="valid")
        lower.plot(time_us[window - 1:], means, color="black", label="mean of 32 cycles")
    lower.axhline(0, color="grey", linewidth=0.5)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    lower.legend(loc="upper right", fontsize=8)

    if summary["form"] == "two runs":
        source = ("settling run: transistor bias, delay line, sampler, PFD, pump and filter;"
                  f" oscillator and divider fitted in band {summary['band']}")
    else:
        source = "whole transistor loop"
    upper.set_title(f"HYDEX lock transient, {summary['corner']}, schematic{', ' + run if run else ''}\n{source}",
                    fontsize=9)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    out = ROOT / "doc/plots/lock_transient.png"
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
