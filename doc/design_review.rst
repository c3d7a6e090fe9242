Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan, each
working concrete cases through it with numbers and no circuit simulation. A second reading of the plan added six more cases (R2-1 to R2-6), and a
review of the revised plan after the first loop added DR-11 to DR-16. A third review, of the built design at three
corners, found R3-1 to R3-8, and a fourth, of the pump before it is drawn and of the two-run form's checks, found R4-1
to R4-5. The table keeps each finding that held, its severity, the fix now in the design, and the test or run that
covers it. Figures called hand runs come from ``signoff sim`` of one bench at one corner on the schematic. Where a
row is not met yet, the item stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 256-cycle count at ratio 25 aimed at the top of the spread keeps a band that bottoms out at 3.110 GHz, so
       range_low fails in a quarter of landings at typical.
     - Blocks the design
     - Search at ratio 16 aimed at the spread centre, 128 reference cycles for every bit (R2-2), then keep the
       nearer of the two bracketing bands after 512-cycle counts. Range 2.85 to 3.45 GHz in 32 bands.
     - The vco bench picks the band with the search's own rule (``hydex/bandsearch.py``, unit-tested) and
       evaluates every outcome that count quantisation allows. The logic bench's band_edge case puts a band half a
       count from a threshold. The model bench sweeps the band's position across one step (five places: the
       nearer-band tie half a step either way, and the bit threshold at zero) and prints the worst lock and relock
       times.
   * - DR-2
     - Bandwidth and peaking leave their window at crossed R and C corners with Icp·Kvco 11 to 15% low.
     - Misses binding rows
     - Re-centred loop (C1 93 pF, R1 11.7 kΩ, C2 1.2 pF, third pole at 30 MHz), Icp as a voltage over an rppd
       matched to R1, gain step with a 3-bit pump trim at every start-up.
     - The model bench prints bandwidth and peaking at every corner, worst over the lock point's reach, and the
       logic bench's gain_step_top_code and gain_step_bottom_code cases make the gain step pick each end code. The
       make target that sweeps the loop model over the benches' extremes is not built yet.
   * - DR-3
     - Entered after spread, the MASH keeps its residues, fb edges cluster 320 ps apart and the monitor misreads by
       up to 16.7 dB.
     - Misses the monitor row
     - With spread off at an integer ratio the MASH is bypassed, cleared and holds p.
     - The logic bench's monitor case enters the monitor from spread at the trough and checks that p stays constant
       through the capture. The model bench runs the same entry at every corner.
   * - DR-4
     - A VCO railed 6 MHz short slips a cycle every 4.2 µs while a count-based lock flag stays high.
     - Blocks the design
     - Lock on 256 clean cycles (no slip, no PFD pulse over 2 ns, R2-5), the PFD's wide output, loss of lock on a
       slip or four wide cycles.
     - The pfd bench checks the wide output. The logic bench's railed and railed_trough cases hold a band 0.2%
       short at ratio 25 and at the spread's trough and require lock to stay low or drop at every slip.
   * - DR-5
     - With the reference stopped, registers, status and enable freeze on ref_d.
     - Blocks the design
     - Registers on pclk, lock gated by ref_lost, enable acting asynchronously.
     - The logic bench's ref_never case reads STATUS and writes enable low over APB while the reference is stopped,
       and the lock_ungated fault (lock no longer gated by ref_lost) must make that bench fail.
   * - DR-6
     - With the LSB dither on, two 32-cycle windows differ by about 10 ps rms, the size of the drift limit.
     - Misses lock rows
     - A mash_dither bit. The transistor loop clears the accumulators and turns dither off, so the sequence repeats
       every 32 cycles.
     - The loop bench runs with dither off from a cleared state. The lock measurement's unit test feeds the 15/16
       sequence and requires zero drift.
   * - DR-7
     - Sampler offset of 20 to 25 ps uses up the dither's linear range.
     - Misses the monitor row
     - Offset nulled before each capture, delay-line LSB at least 1.5 ps. Note R2-1: the null must act in the
       sampler's branch only.
     - The model bench measures the sampler offset and the delay-line LSB at every corner and runs the monitor.
       At ss_1v14_105C the offset (-38.9 ps) is beyond the trim's reach, so the monitor row stands in
       ``signoff/pending``.
   * - DR-8
     - A 3 µs transistor loop needs 49 to 90 minutes a corner.
     - Degrades margin
     - Time a 20 ns slice first, run 2 µs from a 0.2 ns phase error, and use the specification's two-run form in CI
       if the whole deck needs over 30 minutes.
     - The loop bench prints the CPU time of every run, its 12 ns slice of the whole deck included. A 24 ns slice
       at typical took 190 s (hand run of the loop bench's deck, schematic), so 2 µs would need about 4.4 hours.
       CI runs the two-run form, and ``make loop-whole`` keeps the whole deck.
   * - DR-9
     - Kind models runs no DRC or LVS, so a drawn pump with a short would pass.
     - Blocks the design
     - The drawn pump gets signoff/hydex_cp.toml of kind analog.
     - Not built yet (layout).
   * - DR-10
     - A reference returning at the worst phase needs 2.5 µs to settle, and a 1-bit crossing trips ref_lost
       thousands of times a millisecond under spread.
     - Misses relock_time
     - Divider restart on the first returning reference edge, reference edges as a 2-bit Gray count.
     - The model bench's relock_us is the worst of eight return phases at every corner, and the logic bench's
       spread case runs a whole triangle and requires ref_lost never to set.
   * - R2-1
     - The loop follows ref_d, so moving the delay line's mean code moves fb by the same amount within a few
       microseconds and the sampler offset returns. The search walks the code to its end and clips the tones.
     - Misses the monitor row
     - Null with a small trim delay in the sampler's branch only, after the PFD's tap, with range both ways, and
       keep the delay line's mean code at mid-range.
     - hydex_sampler has trim[4:0] in its fb branch (sampler bench: 1.58 ps a step and about ±23 ps at tt and ff),
       and the monitor nulls with it while the delay line rests at code 32 (logic bench, monitor case). The trim
       does not reach the offset at ss, which stands in ``signoff/pending``.
   * - R2-2
     - A 32-cycle first window at ratio 16 is worth 62.5 MHz a count, so a band two steps off can lose its top bit
       and the neighbour check cannot repair it.
     - Misses range rows
     - Every bit is decided on 128 reference cycles (5.1 µs for five bits, within the 7 µs budget).
     - The vco bench applies the 128-cycle rule with both quantisation outcomes, and hydex_search counts 128
       reference cycles for every bit (logic bench, startup cases).
   * - R2-3
     - The band is chosen once, and a span with 7 MHz a side cannot absorb the oscillator's drift from -40 to
       105 °C with the code held.
     - Misses range rows in use
     - Measure the drift and carry it in the span budget.
     - The vco bench prints the drift at the corner's process and supply, and the held_band row chooses a band at
       each temperature and supply extreme and holds it at the other temperature, both directions. It misses at
       tt and ff (``signoff/pending``).
   * - R2-4
     - A 2 µs reference gap during a search window reads a count eight times too high and leaves a band over
       100 MHz low, with nothing restarting the search.
     - Blocks lock
     - If ref_lost rises before the loop is closed, drop the counts and restart calibration from the first bit when
       the reference returns.
     - The logic bench's ref_loss_search case stops the reference during the search and requires calibration to
       restart from the first bit and end on the right band.
   * - R2-5
     - A loop stuck 5 MHz low slips 12.8 ps a cycle and shows 156 clean cycles after each slip, so a 64-cycle lock
       flag rises and falls every 5 µs.
     - Blocks the design
     - Require 256 clean cycles, and after a loss of lock with the reference present keep lock low until a new band
       search succeeds.
     - The logic bench's slip case forces a slip while locked and requires lock to drop, lock_lost to set and a new
       band search to run. The model's lock_time requires the phase to have settled when the flag rises.
   * - R2-6
     - The plan judged the spur on the schematic pump, so a layout coupling UP and DN unequally into vcp would pass.
     - Misses reference_spur
     - The pump and loop benches include the extracted pump and fail if it is missing, and reference_spur stays
       pending until then.
     - reference_spur stands in ``signoff/pending`` until the pump is drawn and extracted.
   * - DR-11
     - After a tap change the preset ladder reaches C1 through R1 (τ 1.7 µs), so the gain step reads Kvco 19 to
       22% low and asks the trim for 1.51 times the current at ss.
     - Misses lock_time
     - A switch across R1 in hydex_lf while preset is high, a ladder of about 1.5 kΩ Thevenin, and 0.5 µs of
       settling before each count.
     - The cp bench measures a 0.5 V tap change settling to 2 mV in 0.35, 0.46 and 0.28 µs at tt, ss and ff (a
       ladder of 2.4 kΩ in all, about 0.5 kΩ Thevenin at the taps, because 1.5 kΩ could not reach 2 mV in time).
       The gain step waits 63 reference cycles after each tap, and the logic bench's gain_step cases and the model
       bench's lock_us at every corner cover it.
   * - DR-12
     - A band chosen hot and cooled to -40 °C bottoms out above the spread's trough, and one chosen cold needs
       49 MHz above its centre with 43 MHz available.
     - Blocks the design
     - Varactor biases that follow the threshold (drift within 20 ppm/°C) and a span budget for each side apart.
     - Not met yet: the vco bench prints the drift (-43.6 and -99.0 ppm/°C at tt and ff) and the held band
       (-10.6 and -37.3 MHz), and at ss the first cut does not oscillate at -40 °C and 1.14 V. Four redesigns are
       recorded in the design failures, none in the netlist. vco_drift, held_band, kvco_spread and vco_extremes
       stand in ``signoff/pending``.
   * - DR-13
     - The first CI took 60 minutes, the loop bench alone 59 at typical as one process.
     - Degrades margin
     - Start the transistor run from the fit's lock voltage beside the settling run, list the loop bench first, run
       transient decks with KLU, and give the settling run an oscillator that does not place a time point at
       every edge.
     - The settling run's oscillator is a phase node charged by a B source, so its CPU time fell from 2226 s to
       about 1000 s at typical. Every bench prints its CPU time, and CI prints its wall time. The loop bench still
       takes about 33 CPU minutes a corner, so ci_time stands in ``signoff/pending``.
   * - DR-14
     - During a 2 µs outage the held VCO keeps fb running, so the lock detector sees a slip when the reference
       returns and forces a band search of about 29 µs.
     - Misses relock_time
     - Freeze the detector while ref_lost is set, re-base it at the divider restart, and requalify lock on 256
       clean cycles with band and trim held.
     - The logic bench's ref_loss_locked case stops the reference for 2 µs while locked and requires the codes held,
       no band search and relock within 5 µs, and its slip case forces the new search only after lock has
       qualified. The model bench's relock_us covers every corner.
   * - DR-15
     - Entered at the triangle's trough, the phase error stays above 20 ps for 3.7 µs, so an immediate null runs
       the trim to its rail.
     - Misses the monitor row
     - Wait 6 µs at ratio 25 before the null, and refuse a capture whose trim sits on a rail.
     - The logic bench's monitor case enters from spread at the trough and requires the trim off its rails, and its
       monitor_rail case requires a capture to be refused when the null ends on a rail. The model bench's monitor
       run at ss_1v14_105C is refused in exactly this way.
   * - DR-16
     - Band 16 rises 95 MHz/V around 0.53 V and 161 MHz/V around 0.73 V, so a lock point pushed to either end
       leaves Icp·Kvco 25 to 35% off the gain step's mean.
     - Misses bandwidth rows
     - Flatten the varactor groups over the reachable window, and run bandwidth and peaking at the local slope at
       both ends.
     - The model bench measures the chosen band at 13 control voltages and runs bandwidth and peaking at the local
       slope over the lock point's reach (1.52, 1.59 and 1.48 MHz at tt, ss and ff). The slope still spans -12% to
       +17% of the mean there. The vco bench samples seven control voltages on the kept bands and their neighbours,
       and its kvco_spread row reads 15.7% and 27.4% at tt and ff, where the drift widens the reach, so the row
       stands in ``signoff/pending``.
   * - R3-8
     - The settling run's oscillator was fitted from points read 8 ns after a kick, before the varactor gates and the
       swing had settled, so it ran about 5.5 MHz faster than the whole transistor deck, whose 2 µs run from those
       presets was still settling (drift 13.2 ps). The transistor run started fb late from that frequency error, so
       its correction could not come out with the wrong sign.
     - Can void the lock rows' evidence
     - Every point of the loop bench's band table and fit starts at the tank's running levels and must settle within
       0.25 MHz. A pre-run of the whole deck at the fit's lock voltage checks the fit, and the transistor runs start
       where the whole deck itself runs at the lock frequency, with fb late and then early. The noise and model
       benches read their oscillator points in the same way.
     - The loop bench's project row loop_fit_offset holds the fit within 0.5 MHz of the whole deck (0.09, 0.10 and
       0.12 MHz at tt, ss and ff on the schematic), and lock_transistor_correction requires both halves of the
       transistor run, fb late and fb early, to correct with their own sign at every corner. ``make loop-whole`` at
       tt_1v20_27C on the mended fit is recorded in ``runs/``.

   * - R3-1
     - After enable the divider's first restart came only when the loop closed, after the band search and the gain
       step, so a CML cell that came up in a small-swing state would stop calibration or be counted by the search.
     - Can stop calibration
     - div_rst is high from reset and through the 250 start-up cycles on every enable, and falls one cycle into the
       preset settle, while the tank runs and about 81 cycles before the first count.
     - The logic bench checks div_rst through start-up. The start-up bench (bias, VCO and divider on transistors
       from en rising, div_rst released once the tank has settled) prints fb_ready_ns and the miscounts after it at
       three corners by ``make blocks``, outside CI for its cost. Its figures are in ``runs/blocks.txt``.
   * - R3-3
     - The decision register took the sampler's q on the same rising edge of ref_d that strobes the sampler, while q
       moves 0.2 to 0.4 ns later, so behind a clock tree of that delay it took the new decision.
     - Costs the monitor row
     - q is taken on the falling edge of ref_d and moved into the rising-edge pipeline.
     - The logic bench feeds the logic's ref_d 0.4 ns after the sampler's strobe and checks every decision of the
       monitor case (the old register got 60,418 of 129,030 wrong). A capture slipped by one cycle is a fit test:
       the fit accepts it within 1.5 dB (0.56 to 1.15 dB off at 1.5 MHz), so that case is a listed miss, and only
       the RTL test's exact comparison of the accumulators with the correlator catches a slip.
   * - R3-5
     - The fit divided the tones by a gain fitted to a second-order error transfer, while the loop is third-order
       (C2, and R3 with C3 and the VCO's load near 17 MHz). From exact tone vectors it read the jitter transfer
       0.81 to 1.21 dB low at 1.5 MHz.
     - Costs the monitor row
     - The fit uses the loop's own third-order error transfer with the filter's ratios fixed from the design and
       the typical load on vctrl, and fn, zeta and the gain free.
     - Fit tests on noiseless and seed-1 captures of each corner's loop, from the model bench's printed parameters,
       within 0.2 dB at each tone (at most 0.08 and 0.17 dB). Over 40 seeds 38 to 72% of captures stay within
       0.2 dB at every tone.
   * - Registers
     - RATIO took any value, so a write whose modulator range left 16 to 31 wrapped p silently (ratio 0 read as 16),
       and MON_AMP took tones that with the dither reach code 0 or 63 and were clipped.
     - Degrades margin
     - Such writes, and a CTRL write that turns the spread on at such a ratio, are refused. The register keeps its
       last legal value and the sticky STATUS.refused is set.
     - The logic bench's registers case writes RATIO at 0, 15, 18.99, 19, 27.99, 28 and 31 with the spread on and
       off, and MON_AMP at the largest legal and the first illegal amplitude, with the loop locked, and checks the
       flag, the value read back and that lock survives an illegal write. ``tests/test_logic_registers.py`` checks
       the register block alone.
   * - R4-3
     - The transistor run's right-sign flag read the filter at single instants on 16 mV of ripple, and its
       reference was aligned on the divider's first period after release, which is 48 ps long at tt, so its two
       segments ran at +149 and -66 ps instead of ±100 ps and the flag could fail with no fault.
     - Can fail with no fault
     - The filter's charge is averaged over the 2 ns before each bound, the reference is aligned on the second fb
       edge, and each segment's change is judged against Icp times its measured phase error over the filter's
       capacitance within ±50%, with the part common to both printed as short_offset_mv.
     - lock_transistor_correction at three corners in CI. CI's three recorded runs of the last review read 1.01 to
       1.15 times the expected charge under the new reading.
   * - R4-4
     - The fit and the whole deck's pre-run read the same 4 to 16 ns windows from the same held levels, so a creep
       common to both cancelled.
     - Can pass the R3-8 case
     - Both are read at the mean vctrl of their own window, and the whole deck's pre-run held for 200 ns is recorded
       once at three corners.
     - loop_fit_offset in CI. ``runs/loop_creep_*.txt``: against each window's mean vctrl the held deck moves from
       -0.09, -0.10 and -0.12 MHz at 4 to 16 ns to -0.23, -0.29 and -0.17 MHz at 150 to 200 ns at tt, ss and ff.
   * - R3-2
     - The gain step took its taps as 0.5 V apart while the ladder's taps were fractions of vdd less the switches'
       drops (0.489, 0.463 and 0.516 V at tt, ss and ff), and aimed the product at the top of the window
       (bandwidth 1.46 and 1.59 MHz worst over the reach at tt and ss).
     - Costs the bandwidth row
     - The taps come from a mirror of the pump's reference through a string of rppd units of R1's kind, so the span
       over Icp·R1 is fixed by device ratios (hydex_preset). gain_code aims (20 + 2 icp) times the count difference
       at 434, which puts the lock point near 1.13 MHz at typical.
     - The model bench prints the span and its ratio to Icp·R1 (0.516, 0.516 and 0.520 at tt, ss and ff) and the
       project row bandwidth_margin_pct, at least 15 over the lock point's reach: 12.2, 22.4 and 6.3 in the hand
       runs, so the row stands in ``signoff/pending`` (the trim's 2-unit step at tt, Kvco 1.6 times over the reach
       at ff).
   * - R3-4
     - The cp bench put the pump's static phase at -30.3 ps at ss, beyond the trim's 25 ps, while the model bench's
       pump curve gave almost no charge at zero phase.
     - Can void the monitor row
     - The model bench's curve read its zero point after its 1.3 ns points, before the replica amplifier had
       recovered (+0.81 against +1.09 fC settled at tt), and the two benches' drivers and loads differ. The static
       phase now comes from one period at zero phase started from the operating point, at the lock point and at the
       reach's ends, with the step shown converged. The sampler's trim reaches at least 40.4 ps each side.
     - trim_spare_ps from the model bench at every corner, at least 5 ps. No figure yet, because the static phase
       at the foot of the reach fails the bench's settling check through the UP hold switch, so the row stands in
       ``signoff/pending`` (the late side keeps 24 ps or more).
   * - R3-6
     - Lock and relock were judged with the spread off only.
     - Can cost lock_time and relock_time
     - The model testbench runs lock and relock with the spread on and off at every band position and the bench
       prints the worse.
     - lock_us and relock_us: 33.56, 33.56 and 33.62 µs, and 3.60 µs at every corner in the hand runs, the same
       with the spread on, because the sequencer starts the spread once lock is set.
   * - R3-7
     - At ff the wide delay (1.42 ns) sat about 0.1 ns over the largest normal PFD pulse with the spread on.
     - Can cost lock
     - A longer delay chain (2.39, 3.27 and 1.77 ns at tt, ss and ff), with the wide register moved to about 1.3 ns
       after ref, because at 0.85 ns a DN pulse just over the delay was never flagged.
     - wide_margin_ns from the widest PFD pulse in a locked model run with the spread on, at least 0.3 ns: 1.22,
       1.94 and 0.57 ns in the hand runs. The pfd bench checks pulses 0.15 ns either side of the delay.
   * - R4-1
     - The preset ladder, its end switches and its tap gates sat inside the pump, which is the drawn block, so the
       span's repair would have redrawn it.
     - Forces a redraw
     - hydex_preset holds the taps, their switches and the preset path beside the pump, and carries no current
       outside preset.
     - The preset bench prints each tap's settling to 2 mV against the 63 cycles that the sequencer gives it, and
       the idle current, at three corners by ``make blocks`` (``runs/blocks.txt``).
   * - R4-2
     - The cp bench read the static phase at 0.6 V only and with the other sign from a 20 ps run, and the whole
       deck settled 27.7 ps from ref_d where the settling run reads 5.3 ps.
     - Costs the monitor's trim and the stretch row
     - The cp bench prints the static phase at five control voltages with the step halved until it moves under
       0.5 ps. The 22 ps is traced to the settling run: its 100 ps step cap (about 22 ps), its fb edge (about
       18 ps) and the ref_d wiring it leaves out (about -5 ps).
     - ``runs/blocks.txt`` at three corners. The settling run's own error stands in ``signoff/pending``.
   * - R4-5
     - The DN sources lost 7 to 11% of their current from 0.6 to 0.3 V, and the model took Icp at the lock voltage
       over the whole reach.
     - Costs bandwidth margin
     - DN sources with their headroom, and the model takes Icp at each point's voltage.
     - icp_window_low_pct at least 95 at every corner: 96.5, 92.5 and 99.4 in the hand runs, so the row stands in
       ``signoff/pending`` (ss).
