"""Edge times from sampled waveforms."""

import re

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with one vector per name in COLUMNS.

    wrdata writes a time column before every vector. Returns a dict of arrays, 'time' included.
    """
    try:
        with open(path, "rb") as handle:
            text = handle.read()
    except OSError as bad:
        raise WaveformError(f"cannot read {path}: {bad}") from None
    if not text.strip():
        raise WaveformError(f"{path} is empty")
    # A number cut short can still parse, so a last line without its newline is refused.
    if not text.endswith(b"\n"):
        raise WaveformError(f"{path} ends inside a line")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as bad:
        raise WaveformError(f"cannot read {path}: {bad}") from None
    if data.shape[1] != 2 * len(columns):
        raise WaveformError(f"{path} has {data.shape[1]} columns, expected {2 * len(columns)}")
    if data.shape[0] < 2:
        raise WaveformError(f"{path} holds {data.shape[0]} samples")
    out = {"time": data[:, 0]}
    for index, name in enumerate(columns):
        out[name] = data[:, 2 * index + 1]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds non-finite samples")
    if np.any(data[:, 0::2] != data[:, :1]):
        raise WaveformError(f"{path} has time columns that disagree")
    if np.any(np.diff(out["time"]) <= 0):
        raise WaveformError(f"{path} has a time axis that does not rise")
    return out


def crossings(time, value, level, rising=True):
    """Times where VALUE crosses LEVEL, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal-length arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("time and value must be finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time must rise from sample to sample")
    before, after = value[:-1], value[1:]
    if rising:
        hit = (before < 0) & (after >= 0)
    else:
        hit = (before > 0) & (after <= 0)
    index = np.nonzero(hit)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def vcd_rising_edges(path, name):
    """Rising-edge times (s) of the one-bit signal NAME in a VCD file, as ngspice's eprvcd writes it."""
    try:
        text = open(path).read()
    except OSError as bad:
        raise WaveformError(f"cannot read {path}: {bad}") from None
    scale = None
    code = None
    lines = iter(text.split("\n"))
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    for line in lines:
        words = line.split()
        if words[:1] == ["$timescale"]:
            match = re.match(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\b", line.strip())
            if match is None:
                raise WaveformError(f"{path}: unreadable timescale '{line.strip()}'")
            scale = int(match.group(1)) * units[match.group(2)]
        elif words[:2] == ["$var", "wire"] and len(words) >= 5 and words[4] == name:
            code = words[3]
        elif words[:1] == ["$enddefinitions"]:
            break
    if scale is None or code is None:
        raise WaveformError(f"{path}: no timescale or no signal named {name}")
    now = None
    level = None
    rising = []
    ended = False
    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                stamp = int(line[1:])
            except ValueError:
                raise WaveformError(f"{path}: unreadable time '{line}'") from None
            if now is not None and stamp < now:
                raise WaveformError(f"{path}: time runs backwards at '{line}'")
            now = stamp
            ended = True
            continue
        if line[1:] != code:
            continue
        value = line[0]
        if value not in "01xzXZ":
            raise WaveformError(f"{path}: unreadable value '{line}'")
        if value == "1" and level == "0" and now is not None:
            rising.append(now * scale)
        level = value
    if not ended:
        raise WaveformError(f"{path}: no time stamps")
    return np.array(rising)


def cycle_edges(time, phase):
    """Times where PHASE, a count of cycles that never falls, passes each whole number, interpolated.

    A behavioural oscillator keeps its phase as a node, so its rising edges are these passes.
    """
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 2:
        raise WaveformError("time and phase must be equal-length arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise WaveformError("time and phase must be finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time must rise from sample to sample")
    # Solver noise may move a held phase by far less than a cycle, so only a real fall is refused.
    if np.any(np.diff(phase) < -1e-6):
        raise WaveformError("phase falls")
    phase = np.maximum.accumulate(phase)
    whole = np.arange(np.floor(phase[0]) + 1, np.floor(phase[-1]) + 1)
    after = np.searchsorted(phase, whole, "left")
    before = after - 1
    share = (whole - phase[before]) / (phase[after] - phase[before])
    return time[before] + share * (time[after] - time[before])
