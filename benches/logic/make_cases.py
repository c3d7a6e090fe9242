#!/usr/bin/env python3
import math
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
TARGET_HZ = 24.9375 * 125e6
VOLTS = [0.0, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2]
TRIM = [(20 + 2 * k) / 26 for k in range(8)]          # mirror units over the default code 3
BAND_GROWTH = math.log(3.45 / 2.85) / 31               # 2.85 to 3.45 GHz over 32 bands
HEADROOM_V = 0.15                                      # vcp stops this far from either rail


def kvco_shape(u, flat):
    """Local Kvco over its value at mid-window, u = (v - vdd/2) / 0.3 V."""
    if flat:
        return 1.0
    return max(0.15, 1.0 + 0.15 * u - 0.25 * u * u)


def tuning_ghz(centre_hz, kvco_hz, vdd, flat):
    """Frequencies at VOLTS for one band, integrating the local Kvco from vdd/2."""
    values = []
    for v in VOLTS:
        steps = 200
        span = v - vdd / 2
        total = 0.0
        for i in range(steps):
            u = (vdd / 2 + span * (i + 0.5) / steps - vdd / 2) / 0.3
            total += kvco_shape(u, flat) * span / steps
        values.append((centre_hz + kvco_hz * total) / 1e9)
    return values


def band_hz(band, vdd=1.2, kvco=150e6, band16_hz=3.1205e9, scale=1.0, flat=False):
    """Tuning curve of one band at VOLTS, in Hz."""
    centre = band16_hz * math.exp(BAND_GROWTH * (band - 16)) * scale
    gain = kvco * (centre / band16_hz) ** 3
    return [1e9 * f for f in tuning_ghz(centre, gain, vdd, flat)]


def railed_scale(band, wanted_hz, rail_v):
    """Scale of the typical table that puts the band at wanted_hz with vcp stopped at rail_v."""
    k = next(i for i, v in enumerate(VOLTS) if v >= rail_v)
    scale = 1.0
    for _ in range(4):
        curve = band_hz(band, scale=scale)
        at_rail = curve[k - 1] + (curve[k] - curve[k - 1]) * (rail_v - VOLTS[k - 1]) / (VOLTS[k] - VOLTS[k - 1])
        scale *= wanted_hz / at_rail
    return scale


def parameter_set(title, vdd=1.2, kvco=150e6, icp=75.0, r=1.0, c=1.0, band16_hz=3.1205e9,
                  scale=1.0, flat=False, lsb_ps=2.33, offset_ps=5.0, mismatch=0.85,
                  bias_ns=17.0, seed=1):
    lines = [f"# {title}", "# Written by benches/logic/make_cases.py, do not edit by hand", ""]
    add = lambda name, value: lines.append(f"{name} {value:.6g}")

    add("vdd", vdd)
    add("bias_start_ns", bias_ns)

    add("dline_delay0_ps", 138.3 * lsb_ps / 2.33)
    add("dline_lsb_ps", lsb_ps)
    add("dline_inl_lsb", 0.1)

    add("sampler_offset_ps", offset_ps)
    add("sampler_trim_ps", 1.5)
    add("sampler_aperture_ps", 1.0)
    add("sampler_sigma_ps", 0.8)
    add("sampler_clk_q_ps", 200.0)
    add("sampler_seed", seed)

    add("pfd_reset_ps", 435.0)
    add("pfd_wide_ns", 1.9)
    add("pfd_wide_sample_ns", 0.85)

    add("icp_ua", icp)
    for k, ratio in enumerate(TRIM):
        add(f"icp_trim_{k}", ratio / TRIM[3])
    add("cp_mismatch_pct", mismatch)
    add("cp_leak_na", 1.75)
    for k, v in enumerate([vdd / 2, vdd / 2 + 0.25, vdd / 2 - 0.25]):
        add(f"cp_tap_v_{k}", v)
    add("cp_preset_kohm", 1.5)
    add("cp_headroom_v", HEADROOM_V)

    # Charge a cycle against phase: the pump's own rectangular pulses and a small offset
    up_a = icp * 1e-6 * (1 + mismatch / 200)
    dn_a = icp * 1e-6 * (1 - mismatch / 200)
    phases_ps = [-2000.0, -500.0, -100.0, 0.0, 100.0, 500.0, 2000.0]
    add("cp_q_points", len(phases_ps))
    add("cp_q_code", 3)  # icp is the current at the nominal trim code
    for k, phase in enumerate(phases_ps):
        overlap = 435e-12
        charge = up_a * (overlap + max(phase, 0) * 1e-12) - dn_a * (overlap + max(-phase, 0) * 1e-12)
        add(f"cp_q_ps_{k}", phase)
        add(f"cp_q_fc_{k}", charge * 1e15 + 0.07)

    add("lf_r1_kohm", 11.7 * r)
    add("lf_c1_pf", 93.0 * c)
    add("lf_c2_pf", 1.2 * c)
    add("lf_r3_kohm", 5.9 * r)
    add("lf_c3_pf", 0.9 * c)
    add("lf_rsw_kohm", 0.3)

    add("vco_start_ns", 200.0)
    add("vco_points", len(VOLTS))
    for k, v in enumerate(VOLTS):
        add(f"vco_v_{k}", v)
    for band in range(32):
        for k, f in enumerate(band_hz(band, vdd, kvco, band16_hz, scale, flat)):
            add(f"vco_ghz_{band}_{k}", f / 1e9)

    add("div_latency_ns", 0.6)
    add("div_high_ns", 4.0)
    return "\n".join(lines) + "\n"


SETS = {
    "logic_tt": dict(title="Typical: Kvco 150 MHz/V, Icp 75 uA, nominal filter"),
    "logic_low_gain": dict(
        title="Low end of the spread: Kvco 0.85, Icp 0.89, R +11%, C +10%, 1.14 V, bands 3% slow",
        vdd=1.14, kvco=0.85 * 150e6, icp=0.89 * 75, r=1.11, c=1.10, scale=math.exp(-5 * BAND_GROWTH),
        lsb_ps=3.1, offset_ps=9.0, bias_ns=30.0, seed=2),
    "logic_high_gain": dict(
        title="High end of the spread: Kvco 1.15, Icp 1.11, R -11%, C -10%, 1.26 V, bands 4% fast",
        vdd=1.26, kvco=1.15 * 150e6, icp=1.11 * 75, r=0.89, c=0.90, scale=math.exp(6 * BAND_GROWTH),
        lsb_ps=1.8, offset_ps=-7.0, bias_ns=12.0, seed=3),
    # Band 16 reads 200.0 counts in 128 cycles at ratio 16, half a count above the 199.5 threshold
    "logic_band_edge": dict(
        title="Band 16 half a count above the search threshold",
        band16_hz=TARGET_HZ * 200.0 / 199.5, seed=4),
    # The gain step measures the mean slope between the taps, so these curves are flat
    # Each end code's own Kvco: the gain step aims (20 + 2 icp) times the count difference at 434,
    # and 150 MHz/V over 0.5 V gives 19.2 counts, so 22.60 units stand for 150 MHz/V
    "logic_kvco_low": dict(
        title="Kvco 150 MHz/V times 22.60/34, flat: the gain step needs the top trim code",
        kvco=434 * 3.90625e6 / 0.5 / 34, flat=True, seed=5),
    "logic_kvco_high": dict(
        title="Kvco 150 MHz/V times 22.60/20, flat: the gain step needs the bottom trim code",
        kvco=434 * 3.90625e6 / 0.5 / 20, flat=True, seed=6),
    # The trim reaches +-24 ps, so a 40 ps path offset leaves it on a rail
    "logic_offset_rail": dict(
        title="Sampler offset 40 ps, beyond the trim's reach",
        offset_ps=40.0, seed=8),
    # The testbench forces band 14 through CTRL, whose top then sits 0.2% short of 3.125 GHz
    "logic_railed": dict(
        title="Band 14 tops out 0.2% short of 3.125 GHz",
        scale=railed_scale(14, 3.125e9 * 0.998, 1.2 - HEADROOM_V), seed=9),
    # and band 18, whose bottom then sits 0.2% above the spread's trough at 3.1094 GHz
    "logic_railed_trough": dict(
        title="Band 18 bottoms out 0.2% above the spread's trough",
        scale=railed_scale(18, 24.875 * 125e6 * 1.002, HEADROOM_V), seed=10),
    "logic_out_of_range": dict(
        title="Every band 13% slow: the target is out of range",
        scale=0.87, seed=7),
}


def main():
    for name, settings in SETS.items():
        (ROOT / "tests" / "cases" / f"{name}.txt").write_text(parameter_set(**settings))


if __name__ == "__main__":
    main()
