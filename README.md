# HYDEX

HYDEX is a spread-spectrum clock generator IP for the SG13G2 1.2 V CMOS process. An LC fractional-N PLL turns a
125 MHz reference into the 3.125 GHz clock of a 6.25 Gb/s half-rate serializer, with a triangular down-spread of
0.5% at 31.25 kHz. A jitter-transfer monitor (a delay line in the reference path, a sampler on the divided clock,
a tone correlator and a Levenberg-Marquardt fit) lets production test check the loop's dynamics on chip.

```
 refin ──► DLINE ──► ref_d ──┬──────────────► PFD ──► CP ──► LF ──► vctrl ──► VCO ══► OBUF ══► serializer
           ▲ code[5:0]       │                 ▲ wide ▲ icp[2:0]              ▲ band[4:0] ║
           │                 └─► SAMPLER ◄─ fb ┤      │ hold, preset, tap     │  coil (pi) ║
           │                      │ decision   │      BIAS ───────────────────┘            ▼
           │                      ▼            └───────── fb ◄── DIV (CML, CML, TSPC, TSPC) ◄══ tank
      ┌────┴──────────────────────────────────────────────────────┐      ▲ p[4:0] from the MASH
      │ LOGIC: MASH 1-1-1 (built); sequencer, search, lock, monitor (later) │
      └────────────────────────────────────────────────────────────┘
```

The analog blocks are hand-written SPICE subcircuits on the kit's devices, one a file in `spice/`. The levels
above them are `spice/hydex_div.sp` and `spice/hydex_pll.sp`, and the coil is a pi model in `spice/coil.lib`. The
modulator is SystemVerilog in `rtl/`, and runs inside ngspice through d_cosim and Icarus.

## Results

Every figure below comes from the schematic, since no block is drawn yet. Each names the run that made it.

| Figure | Value | Limit | Corner | Run |
|---|---|---|---|---|
| span_low_ghz, band 16 chosen by the search | 3.0764 GHz | at most 3.103 | tt_1v20_27C | vco bench |
| span_high_ghz, band 16 | 3.1581 GHz | at least 3.125 | tt_1v20_27C | vco bench |
| overlap_steps | 2.75 | at least 0.333 | tt_1v20_27C | vco bench |
| span_low_ghz / span_high_ghz, band 21 | 3.0700 / 3.1507 GHz | as above | ss_1v14_105C | vco bench |
| span_low_ghz / span_high_ghz, band 10 | 3.0810 / 3.1656 GHz | as above | ff_1v26_m40C | vco bench |
| Kvco at the lock point | 154 MHz/V | | tt_1v20_27C | vco bench |
| divider miscounts at 2.784, 3.117 and 3.54 GHz | 0 of 72 periods | 0 | tt_1v20_27C | divider bench |
| divider miscounts at 2.898, 3.117 and 3.65 GHz | 0 of 72 periods | 0 | ff_1v26_m40C | divider bench |
| divider miscounts at 2.67, 3.117 and 3.43 GHz | 20 of 52 periods (unmet) | 0 | ss_1v14_105C | divider bench |
| count_error | 0 cycles | at most 1 | tt_1v20_27C | loop bench, settling run |
| phase_error_ps | 16.4 ps | at most 100 | tt_1v20_27C | loop bench, settling run |
| phase_drift_ps | 4.23 ps | at most 10 | tt_1v20_27C | loop bench, settling run |
| short_miscounts | 0 cycles | 0 | tt_1v20_27C | loop bench, transistor run |
| short_correction_mv, fb started 0.1 ns late | +17.4 mV | rising | tt_1v20_27C | loop bench, transistor run |

The vco and divider benches are `signoff sim signoff/hydex.toml vco` (or `divider`) at the corner named. The loop
bench is `make loop`, and took 3397 s of CPU at the typical corner: 149 s for the fit, 2226 s for the settling run
and 1022 s for the transistor run, which runs beside the settling run, so the bench took 40 minutes. It has two
runs, because the whole transistor deck costs about 10 s of CPU for each nanosecond here (its 12 ns slice took
126 s), so 2 µs would need over five hours a corner:

- The settling run has the transistor bias, delay line, sampler, PFD, charge pump and filter around an oscillator
  and a counting divider fitted at the same corner. It starts with fb 0.2 ns late and runs 2 µs. The lock figures
  come from this run. The lock transient is `doc/plots/lock_transient.png`.
- The transistor run starts at the fit's lock voltage with fb 0.1 ns late, and runs ten reference cycles with every
  analog block as transistors, the coil and the modulator acting through d_cosim. It checks the count of VCO cycles
  in each fb period against the modulator's ratios (24 27 24 24 26 25 24 26 24 counted), and that the pump moves
  vctrl the way that removes the phase error.

The divider takes its ratio word on the fb edge after the modulator presents it, and retimes the modulus between
its TSPC and CML cells, so it counts every ratio from the lowest band to the highest at the typical and fast
corners. At the slow corner the CML cells' modulus outputs reach only about 0.1 V of differential swing at
3.117 GHz, so the CML swallows are lost there. Rows that are not met yet, and parts not built yet, stand in
`signoff/pending`, which CI prints.

## Sign-off

The project needs the `signoff` command, which holds every figure to the specification's locked limits
(`signoff/hydex.limits.toml`, included by `signoff/hydex.toml`). Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that all that failed is on the pending list.

## Set-up

On a fresh machine with the kit under `$PDK_ROOT`, ngspice, Icarus and `signoff`:

- `make loop` runs the main job, the closed loop at the typical corner.
- `make check` runs the tests: pytest, then `signoff run` on every configuration in `signoff/`, then it prints the
  pending list. CI runs `bash .ci/run`, which installs the Python packages first and then calls `make check`.

`make loop-whole` runs the whole transistor deck for 2 µs. It needs hours of CPU a corner, so it stays out of CI.
`make plots` remakes the tuning and lock plots in `doc/plots/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | block subcircuits, the two levels above them, the coil model |
| `rtl/` | synthesisable SystemVerilog |
| `benches/` | ngspice decks and Python command benches, the co-simulation wrappers, plot generators |
| `hydex/` | measurement code used by the benches (edge times, lock figures, modulator model) |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | block notes, design review, design failures, plots |

Python packages: numpy, scipy, matplotlib and pytest, installed by `.ci/run` from PyPI.
