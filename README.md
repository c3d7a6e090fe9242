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
           │                      ▼ trim[4:0]  └───────── fb ◄── DIV (CML, CML, TSPC, TSPC) ◄══ tank
      ┌────┴──────────────────────────────────────────────────────────────────┐  ▲ p[3:0], div_rst
      │ LOGIC: sequencer, band and gain search, lock, watchdog, spread, MASH, monitor, registers │
      └──────────────────────────────────────────────────────────────────────────┘
```

The analog blocks are hand-written SPICE subcircuits on the kit's devices, one a file in `spice/`. The levels
above them are `spice/hydex_div.sp` and `spice/hydex_pll.sp`, and the coil is a pi model in `spice/coil.lib`. The
control logic, hydex_ctrl, is SystemVerilog in `rtl/` on three clocks (ref_d, fb and pclk). Its register map and
programming sequence are in `doc/blocks/hydex_ctrl.rst`. `model/` holds a real-number SystemVerilog model of every
analog block, which closes around the RTL in Icarus, and the Python loop equations, jitter budget, and the
monitor's correlator and fit.

## Results

No block is drawn yet, so every transistor figure comes from the schematic. Model figures come from the real-number
model with its parameters measured on the schematic at the same corner. Every figure below comes from the clean-clone
CI run of 6dac3d6 (`bash .ci/run`, which runs the same benches that `signoff sim signoff/hydex.toml BENCH --corner
CORNER` runs one at a time), and the plots in `doc/plots` are drawn from that run. Every oscillator point is read from
a settled tank.

| Figure | tt_1v20_27C | ss_1v14_105C | ff_1v26_m40C | Limit | Bench (source) |
|---|---|---|---|---|---|
| span_low_ghz of the bands the search can keep (seven control voltages on the kept bands) | 3.0725 (band 16) | 3.0845 (bands 21 and 22) | 3.0758 (band 10) | at most 3.103 | vco (schematic) |
| span_high_ghz of those bands | 3.1595 | 3.1480 | 3.1660 | at least 3.125 | vco (schematic) |
| held_band_margin_mhz, band chosen at one temperature and supply extreme, held at the other, both directions | -9.4 (unmet) | no figure: the tank does not run at -40 °C and 1.14 V (pairs that run: 12.6 or more) | -37.0 (unmet) | at least 0 | vco (schematic) |
| kvco_spread_pct, local Kvco against the gain step's mean over the lock point's reach | 15.7 (unmet) | no figure (drift's cold point does not run) | 27.7 (unmet) | at most 15 | vco (schematic) |
| dead_extremes, temperature and supply extremes where the tank does not run | 0 | 1 (unmet, -40 °C and 1.14 V) | 0 | 0 | vco (schematic) |
| divider miscounts, every ratio and every change of word of a MASH sequence at the highest band's top, the search, monitor and modulator ratios at the other two frequencies | 0 of 31 | 0 of 31 | 0 of 31 | 0 | divider (schematic) |
| jitter_ps, 100 kHz to 50 MHz, MASH at 24.9375 (an estimate) | 1.61 | 1.50 | 2.08 | at most 2.5 | noise (schematic .noise and impulse sensitivity, through the model) |
| lock_us, enable to lock, worse of spread on and off, worst of the measured band table and five band positions | 33.56 | 33.56 | 33.62 | at most 40 | model |
| relock_us after 2 µs without reference, worse of spread on and off, 8 return phases and 2 at each band position | 3.60 | 3.60 | 3.60 | at most 5 | model |
| bandwidth_mhz, worst over the lock point's reach (at the lock point) | 0.90 (1.05) | 0.98 (1.03) | 1.50 (0.93) | 0.8 to 1.6 | model |
| bandwidth_margin_pct, to the nearer edge of 0.8 to 1.6 MHz over the reach | 12.2 (unmet) | 22.4 | 6.3 (unmet) | at least 15 | model |
| icp_window_low_pct, pulsed Icp at 0.3 V against the lock voltage's | 96.5 | 92.5 (unmet) | 99.4 | at least 95 | model |
| wide_margin_ns, wide delay less the widest PFD pulse in lock, spread on | 1.22 | 1.94 | 0.57 | at least 0.3 | model with the schematic PFD |
| trim_spare_ps, sampler trim left after the static phase and offset | no figure (unmet) | no figure | no figure | at least 5 | model |
| peaking_db, worst over the reach | 1.37 | 1.12 | 1.60 | at most 2 | model |
| monitor_error_db, third-order fit | 0.11 | 0.24 | 0.29 | at most 1.5 | model with the schematic sampler, delay line and pump |
| spread_peak_pct (stretch) | 0.503 | 0.503 | 0.503 | 0.45 to 0.55 | model |
| fit_offset_mhz, whole transistor deck less the fitted oscillator, each at its window's mean vctrl | -0.086 (band 17) | -0.103 (band 22) | -0.117 (band 10) | within 0.5 | loop, pre-run on transistors |
| count_error | 0 | 0 | 0 | at most 1 | loop, settling run |
| phase_error_ps | 20.5 | 19.1 | 3.6 | at most 100 | loop, settling run |
| phase_drift_ps | 6.0 | 1.0 | 3.8 | at most 10 | loop, settling run |
| step_error_pct, model against the settling run | 10.5 | 18.0 | 19.8 | at most 20 | loop |
| short_miscounts, ten cycles on transistors | 0 | 0 | 0 | 0 | loop, transistor run |
| correction_mv on the filter's charge, fb late then early, and late less early against Icp times the measured phase errors | +0.48, -0.42 (1.07) | +0.48, -0.32 (1.11) | +0.52, -0.46 (0.99) | ratio within 0.5 to 1.5 | loop, transistor run |
| logic_bench failures | 0 | | | 0 | logic (RTL with the model, no corner) |
| reset_unknowns | 0 | | | 0 | reset (Icarus, no corner) |

The loop bench chooses band 17 at tt_1v20_27C where the vco and model benches choose band 16, because only its
tank carries the 12 fF of wiring that hydex_pll puts on each tank node. That difference stands in `signoff/pending`.
The whole transistor deck run for 2 µs by `make loop-whole` at tt_1v20_27C is recorded in `runs/`: from the loop
bench's presets it counted every fb period right, settled 27.7 ps from ref_d and drifted 3.7 ps over the last two
patterns (schematic, 7628 s of CPU on a shared machine), on the earlier pump and preset. CI's CPU by bench and corner is in `runs/ci_cost.txt`:
1931.0 deck-ns against the budget of 2,000 in the clean-clone CI of da90c29, which took 2458 s. That machine ran at
7.44 s of CPU a deck-ns, so make check took 4.0 CPU-hours, over the 3 it is held to, and this stands in
`signoff/pending`. The same benches read 1835 to 2065 deck-ns from run to run, because the unit is taken from a
slice that runs beside the other benches.

The loop bench runs the specification's two-run form, because the whole transistor deck costs 2 to 10 s of CPU
for each simulated nanosecond (the loop bench's slice in CI runs on the schematic), depending on the machine, so 2 µs would need hours a corner:

- The band table and the fit are read from settled tanks. Each point starts at the tank's running levels, with
  the varactor gates held against the kick's offset, and three windows from 4 to 16 ns must agree within
  0.25 MHz. The band is chosen by the search's own rule.
- A pre-run of the whole transistor deck, pump held, reads the tank at the fit's lock voltage and prints the
  fit's offset from it, each read at the mean vctrl of its own window (row loop_fit_offset, within 0.5 MHz). The
  same pre-run held for 200 ns, recorded by `make loop-creep` in `runs/`, shows how far the held tank creeps after
  the windows that CI reads.
- The settling run has the transistor bias, delay line, sampler, PFD, charge pump and filter around an oscillator
  and a counting divider, both fitted at the same corner. The oscillator's phase is a clock at the nominal
  frequency plus a slip node that integrates the fitted frequency's offset from it. It starts with fb
  0.2 ns late and runs 2 µs. The lock figures come from this run, and the model's response to the same step is
  compared with it. The lock transient is `doc/plots/lock_transient.png`.
- The transistor run starts where the whole deck itself runs at the lock frequency and runs ten reference cycles
  with every analog block as transistors and the modulator acting through d_cosim, fb 0.1 ns late over the first
  five periods and 0.1 ns early over the last five. It checks the count of VCO cycles in each fb period against
  the modulator's ratios, and the sign and gain of the PFD and pump, not the oscillator, because ten cycles move
  the filter by under 1 mV. Each half's change of filter charge is judged against the pump current times that
  half's measured phase error over the filter's capacitance, within ±50% once the charge common to both halves
  (short_offset_mv) is taken out.

Rows that are not met yet, and parts not built yet, stand in `signoff/pending`, which CI prints.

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
`make loop-creep` holds the whole deck's pre-run for 200 ns at one corner (`CORNER=...`). `make -j5 blocks` runs the
pump, preset, PFD, sampler and start-up benches at the three corners and records their figures in
`runs/blocks.txt`. They stay out of CI for their cost (the start-up bench of bias, VCO and divider from en rising
takes about 250 s of CPU a corner).
`make ci-cost`, run by hand after `make check`, prints every bench's CPU at every corner and each fault's reruns
from that run's logs, in seconds and in deck-ns (the CPU of one nanosecond of the whole transistor deck at
typical in the same run, the loop bench's slice), against the budget of 2,000 deck-ns. It gates nothing.
`make plots` remakes the tuning and lock plots in `doc/plots/`, and `python3 benches/plot_noise.py` the phase noise by
source from a noise run at typical.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | block subcircuits, the two levels above them, the coil model |
| `rtl/` | synthesisable SystemVerilog of the control logic, top hydex_ctrl |
| `model/` | real-number SystemVerilog models of the analog blocks (top hydex_pll_model), the loop equations, the jitter budget, the monitor's correlator and fit |
| `benches/` | ngspice decks and Python command benches, the co-simulation wrappers, plot generators |
| `hydex/` | measurement code used by the benches (edge times, settled tank points, lock figures, modulator model, CI cost) |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | block notes, design review, design failures, plots |
| `runs/` | recorded results of runs outside CI (the whole transistor deck, its held creep, the block benches at three corners, CI's cost) |

Python packages: numpy, scipy, matplotlib and pytest, installed by `.ci/run` from PyPI.
