import math
import pathlib
import re

import numpy as np

from benches.model.common import F_TARGET, BenchError
from benches.model.loop_filter import PRESET_TAPS


# PARAMETER FILE
# Names as the models read them through hydex_param_pkg.

def model_parameters(vdd, blocks, parts, volts, table):
    values = {
        "vdd": vdd,
        "bias_start_ns": blocks["bias_start"] * 1e9,
        "dline_delay0_ps": blocks["dline"]["delay0"] * 1e12,
        "dline_lsb_ps": blocks["dline"]["lsb"] * 1e12,
        "dline_inl_lsb": blocks["dline"]["inl_lsb"],
        "sampler_offset_ps": blocks["sampler"]["offset"] * 1e12,
        "sampler_trim_ps": blocks["sampler"]["trim"] * 1e12,
        "sampler_aperture_ps": blocks["sampler"]["aperture"] * 1e12,
        "sampler_sigma_ps": blocks["sampler"]["sigma"] * 1e12,
        "sampler_clk_q_ps": blocks["sampler"]["clk_q"] * 1e12,
        "sampler_seed": 1,
        "pfd_reset_ps": blocks["pfd"]["reset"] * 1e12,
        "pfd_wide_ns": blocks["pfd"]["wide"] * 1e9,
        "pfd_wide_sample_ns": blocks["pfd"]["wide_sample"] * 1e9,
        "icp_ua": blocks["icp"] * 1e6,
    }
    values.update({f"icp_trim_{code}": ratio for code, ratio in blocks["pump"]["trims"].items()})
    values.update({
        "cp_mismatch_pct": blocks["pump"]["mismatch_pct"],
        "cp_leak_na": blocks["pump"]["leak"] * 1e9,
    })
    values.update({f"cp_tap_v_{index}": blocks["taps"][index] for index in sorted(PRESET_TAPS)})
    values.update({f"cp_q_ps_{k}": float(phase) for k, phase in enumerate(blocks["pump"]["curve_ps"])})
    values.update({f"cp_q_fc_{k}": float(charge) for k, charge in enumerate(blocks["pump"]["curve_fc"])})
    values.update({
        "cp_preset_kohm": blocks["ladder"] / 1e3,
        "cp_headroom_v": blocks["headroom"],
        "cp_q_points": len(blocks["pump"]["curve_ps"]),
        "cp_q_code": blocks["pump"]["curve_code"],
        "lf_r1_kohm": parts["r1"] / 1e3,
        "lf_c1_pf": parts["c1"] * 1e12,
        "lf_c2_pf": parts["c2"] * 1e12,
        "lf_r3_kohm": parts["r3"] / 1e3,
        "lf_c3_pf": parts["c3"] * 1e12,
        "lf_rsw_kohm": blocks["switch"] / 1e3,
        "vco_start_ns": blocks["vco_start"] * 1e9,
        "vco_points": len(volts),
    })
    values.update({f"vco_v_{k}": float(vctrl) for k, vctrl in enumerate(volts)})
    values.update({f"vco_ghz_{band}_{k}": float(table[band, k]) / 1e9
                   for band in range(table.shape[0]) for k in range(len(volts))})
    values.update({"div_latency_ns": blocks["divider"]["latency"] * 1e9, "div_high_ns": blocks["divider"]["high"] * 1e9})
    return values


def write_parameters(path, values, notes=()):
    lines = [f"# {note}" for note in notes]
    for name, value in values.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not math.isfinite(value):
            raise BenchError(f"model parameter {name} = {value} can't be written")
        lines.append(f"{name} {value:.9g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# BAND POSITION
# Every band of the table is scaled by one factor, so that the search's target sits a fraction of a
# step above the chosen band at the preset tap. Half a step either way ties the nearer-band counts,
# and zero puts the band's 128-cycle count at 199.5, half a count from the bit threshold. Each
# position runs the relock case, whose start-up gives the lock time.
BAND_POSITIONS = (-0.5, -0.25, 0.0, 0.25, 0.5)


def position_scale(volts, table, band, tap_v, position):
    """Factor on every frequency of TABLE that puts F_TARGET POSITION steps above BAND at TAP_V.

    A step is the distance at TAP_V to the next band on the target's side, or to the other
    neighbour at the end of the table.
    """
    volts, table = np.asarray(volts, dtype=float), np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != volts.size or not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise BenchError(f"the band table is not one positive row of {volts.size} frequencies a band")
    if not 0 <= band < table.shape[0] or table.shape[0] < 2:
        raise BenchError(f"band {band} is not in a table of {table.shape[0]} bands")
    if not volts[0] <= tap_v <= volts[-1]:
        raise BenchError(f"the preset tap at {tap_v:.3f} V lies outside the table's control voltages")
    if not -1 < position < 1:
        raise BenchError(f"a band position of {position} steps is not within one step")
    at_tap = np.array([np.interp(tap_v, volts, row) for row in table])
    if np.any(np.diff(at_tap) <= 0):
        raise BenchError("the bands of the table do not rise at the preset tap")
    upward = (position >= 0 and band + 1 < at_tap.size) or band == 0
    neighbour = band + 1 if upward else band - 1
    step = abs(at_tap[neighbour] - at_tap[band])
    return float(F_TARGET / (at_tap[band] + position * step))


def scaled_parameters(values, scale):
    """Model parameters with every band's tuning curve multiplied by SCALE."""
    return {name: value * scale if name.startswith("vco_ghz_") else value for name, value in values.items()}
