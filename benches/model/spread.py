import pathlib
import shutil
import subprocess

import numpy as np
from scipy import signal

from hydex import spice
from hydex.edges import WaveformError
from model import loop
from benches.model.common import F_REF, NOMINAL_RATIO, BenchError

SPREAD_CYCLES = 6000  # one and a half triangles of the spread logic, as benches/spread_tb.sv prints them


def spread_ratios(folder):
    """Ratio word of hydex_spread for every fb cycle, from Icarus on the RTL."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tools = {name: shutil.which(name) for name in ("iverilog", "vvp")}
    missing = [name for name, path in tools.items() if path is None]
    if missing:
        raise BenchError(f"{', '.join(missing)} not on PATH")
    sources = [spice.ROOT / "benches/spread_tb.sv", spice.ROOT / "rtl/hydex_spread.sv"]
    compiled = subprocess.run([tools["iverilog"], "-g2012", "-o", "spread.vvp"] + [str(path) for path in sources],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the spread logic: {compiled.stderr.strip()}")
    ran = subprocess.run([tools["vvp"], "-n", "spread.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "spread.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on the spread logic, see {folder / 'spread.log'}")
    return read_spread(folder / "spread.log")


def read_spread(path):
    ratios = []
    done = False
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["RATIO"]:
            if len(words) != 4 or not all(word.isdigit() for word in words[1:]):
                raise WaveformError(f"{path}: unreadable line '{line}'")
            ratios.append(int(words[1]) + int(words[2]) / 2**20)
        elif words == ["DONE"]:
            done = True
    if not done or len(ratios) != SPREAD_CYCLES:
        state = "ended" if done else "cut short"
        raise WaveformError(f"{path}: {len(ratios)} ratio words of {SPREAD_CYCLES}, run {state}")
    return np.array(ratios)


def spread_peak_pct(ratios, params):
    """Deepest output frequency below the nominal ratio's, in percent, with the ratio word through H.

    The loop is sampled once a reference cycle. The modulator's own noise is left out, so this is
    the peak of the profile that the output follows.
    """
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < SPREAD_CYCLES or not np.all(np.isfinite(ratios)):
        raise BenchError(f"the spread profile needs {SPREAD_CYCLES} finite ratio words")
    numerator, _, characteristic = loop.closed_loop_polynomials(params)
    b, a = signal.bilinear(numerator, characteristic, fs=F_REF / loop.TIME_SCALE)
    output = signal.lfilter(b, a, ratios - NOMINAL_RATIO)
    return float(-output.min() / NOMINAL_RATIO * 100)
