"""Edge times from sampled waveforms."""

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
