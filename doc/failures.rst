Design failures
===============

Each entry is a failure met while building the first closed loop, with its cause and fix. Block notes in
``doc/blocks`` keep the longer story.

Bias generator
--------------

- **i_cp 4% high.** The first amplifier for the V/R copy had 17 mV of systematic offset because its output and
  diode sides sat 0.45 V apart. A 2 µm pair with 4 µm loads brought it to 6 mV.
- **Sinks in triode.** The first cascode left 74 mV across the mirror devices. A narrower cascode bias diode gives
  about 0.17 V.

Output buffer
-------------

- **Tails 30% short.** A 2 µm tail reference ran at 0.63 V of Vgs and pushed the tails into triode. A 6 µm
  reference lowers the gate to 0.49 V.
- **Starved at the slow corner.** A resistor-fed sink in the testbench tracked rppd instead of the constant-gm law.
  The testbench now feeds the buffer from hydex_bias.
- **Swing 268 mV at cold and 1.14 V.** 20 tail units were too few. 24 units give 317 mV there.

VCO
---

- **No start-up.** A 12 µm NMOS and 30 µm PMOS pair needed 0.55 V of Vgs each at 2 mA and left the tail in
  triode. Pairs four to five times wider start reliably.
- **Weak oscillation in the low bands.** 4 µm LSB switches held the bank's Q near 12. 12 µm switches raise it to
  about 40.
- **Kvco peaked at mid-window.** Three varactor groups on equal bias steps gave 225 MHz/V in the middle and 130 MHz/V
  at the top. Wider spacing, a smaller middle group and a long-channel top group flattened it.

Delay line
----------

- **Delay drifting with time after a code change.** A cleared bit left its capacitor node floating, so it pumped
  and moved the delay by 0.5 ps over four cycles. A PMOS that holds the node at vdd removed the drift.

Sampler
-------

- **Slow decision at mid-rail.** A 1.5 µm input pair took over 200 ps to resolve a low fb against the 0.6 V
  reference. Wider pair, tail and latch devices commit in about 115 ps, and a four-inverter fb buffer cancels the
  rest, leaving -2.9 ps of offset.

Modulator co-simulation
-----------------------

- **Comparisons empty in the mash testbench.** ngspice read ``>`` in a ``let`` expression as an output redirect.
  The testbench uses ``gt`` and ``lt``.
- **Co-simulation image not found.** A path relative to the repository failed from the run folder. Decks name
  ``$ROOT`` and command benches write the full path.

CML divider
-----------

- **Starved latches.** Override gates built as single-ended gates against a 1.0 V reference pulled the common
  source to 0.23 V and left 0.16 V of swing at 3.5 GHz. A differential pair with a wider override transistor
  replaced them.
- **Ratio 3 apparently lost at 3.45 GHz.** The cell testbench drove 0.2 V a side and never asserted rst, so the
  cell could sit in a small-swing state where the override conducts as much as the pair. Tank-level drive and a
  restart through rst fixed the testbench, and the cell divides by 3 alone up to 4.5 GHz.
- **Second cell stopping after 10 ns.** Its coupling capacitors kept the reset offset with a 9 ns time constant,
  and the tails ran at 150 µA. 10 kΩ bias resistors and tails at four times the diode fixed both.

TSPC divider
------------

- **First fb period one count short after a restart.** The reset state left cell 4's modout low in the first
  period. The reset state now passes modin to mod on the first edge.

Charge pump and PFD
-------------------

- **Mismatch far over 3%.** A plain replica buffer left the 17% output-resistance change of a single source over
  the window. The amplifier now sets the UP gate, so it matches the currents as well as holding the dummy.
- **Amplifier balance lost at high vcp.** A tail-less pair ran a hundredfold current change. A unit tail and a
  one-unit load fixed it.
- **Singular operating point.** The preset ladder floated outside preset. Its bottom switch is now always on.
- **Wide pulses of 2.0 to 2.6 ns missed.** The flag register sampled on ref, which cleared the flag as it rose. It
  now samples on ref delayed by about 0.85 ns.

Closed loop
-----------

- **Settling run stopped in its pre-run.** The counting divider first counts a whole period of 16 after its
  release, so fb had not risen in the 12 ns pre-run that suits the transistor divider. The settling run's pre-run is
  now 24 ns.
- **Kit cells missing in the loop decks.** signoff's netlist holds only the kit cells that the listed blocks use,
  so the loop's own drivers (sg13g2_buf_1 and others) were unknown. Command benches that drive kit cells now include
  the kit's library after the netlist.
- **Transistor run stuck at ratio 24.** The ratio word reached the divider about 60 ps after fb's edge, inside the
  CML cells' swallow window, so every period ran at 24 and the pump pulled vctrl down by 190 mV in ten cycles. The
  divider takes a new word from 0.3 ns after fb on, so each bit now passes a kit delay cell (about 0.4 ns) before
  its buffer, as the logic's output path will. The second cell then took its bits, but the run still missed words.
- **Divider missing ratio words at the lock frequency.** The divider alone at 3.117 GHz counted 19 of 24 periods
  wrong while it counted every ratio at 3.54 GHz. The ratio bits were not the cause. Cell 3's modulus reached
  cell 2 about 0.67 ns after cell 2's output rose, through the converters, and cell 2 samples it two input
  periods after that rise, 0.55 to 0.72 ns over the band, so near 3.1 GHz cell 2 lost the modulus and with it
  the swallows of both CML cells. A flip-flop now takes the modulus on the falling edge of ck3, so cell 2 samples
  it a whole output period later at every frequency. The divider bench now runs the lowest band, the lock
  frequency and the highest band.
- **Extra swallows at 3.54 GHz from the retimed bits.** Once the divider took the ratio bits on fb (see the
  hydex_div note), cell 2 added a swallow in two periods at 3.54 GHz, both where its bit fell 0.36 ns after fb,
  and the bench counted 6 of 23 periods wrong as its schedule slipped after them. The bit drives a 24 um switch
  whose gate couples into the master latch's tail. 20 kohm of rppd in the CML bits stretches the edge to about
  0.9 ns and removed the misses.

- **Transistor loop far too slow for CI.** The kit's PSP devices cost about 10 µs a device and Newton iteration
  here, so 2 µs of the whole deck at 50 steps a VCO cycle needs hours of CPU. CI runs the specification's two-run
  form, and the whole deck is ``make loop-whole``, with its output kept in ``runs/``.

Model bench
-----------

- **Bench hid the model package.** Run as a script, ``benches/model.py`` was found as ``model`` ahead of the
  ``model/`` folder, so ``from model import loop`` failed. ``model/__init__.py`` makes the models a regular
  package, which is found before a module of the same name later on the path.
- **Pump gain through the PFD took minutes.** Two PFD and pump copies over 12 reference cycles needed about
  7 minutes of CPU for each trim code. The pump is now driven with the PFD's pulse pattern from kit inverters
  over 6 cycles, which takes 83 s for two codes.
- **Filter fit 2% off in bandwidth.** The varactors load vctrl through their channels, so a five-element
  network fitted up to 300 MHz gave 2.1% less bandwidth than the measured sweep. The network is now fitted up
  to 20 MHz and must give the sweep's bandwidth within 2% and its peaking within 0.1 dB.

Control logic
-------------

- **Every output unknown in the reset test.** presetn started low at time zero, so no falling edge reached the
  asynchronous resets and every flip-flop stayed x. The testbench now drives presetn high and then low.
- **Tone steps lost in Icarus.** An unpacked array parameter for the three phase steps drew only a "sorry" from
  Icarus, which a filtered compile log hid. A function gives the steps, and compile logs are read whole.
- **Loss of reference seen after every reset.** The ref_d pair that ref_lost clears also starts cleared, so the
  sequencer saw a loss and restarted the divider two cycles after reset. A flag set once the pair has been
  released qualifies the loss.
- **Correlator path of 17 ns.** The cosine phase was formed by an adder ahead of the fold, the table, the
  negation and the 32-bit accumulator, all in one ref_d cycle. Cosine phases now have counters of their own,
  the table values are registered, and the accumulators are 26 bits, which meets 8 ns at the slow library.
- **Modulator 2.7 ns over the 4.4 ns fb period.** Three 20-bit carry chains ran in series. The running totals
  are now formed side by side by carry-save reduction, with the overflow bits registered and the carries taken
  after the register, and p is unchanged over 2,000,000 random cycles. A rough check still finds the modulator
  about 0.4 ns short at the slow library before placement.
- **Top trim code out of reach at its own Kvco.** A Kvco that icp 7 matches exactly reads 14.8 counts, so half
  the readings were 14 and raised cal_fail. Readings of 14 to 26 are now taken.
- **Lock flag before the phase had settled.** The 256 clean cycles started at the loop-close restart, and the
  phase stays under the 1.9 ns wide threshold long before it settles, so in the logic bench the flag rose
  2.1 µs after the close with the phase still drifting 12 to 70 ps between 32-cycle windows. The count now
  starts 5 µs after the close and 1.5 µs after a relock restart, as the plan's lock and relock budgets have it.

Real-number model and logic testbench
-------------------------------------

- **Sampler trim acting the wrong way.** ``trim - 16`` was evaluated as an unsigned number, so every
  trim below 16 moved fb by milliseconds and the monitor's null ran the trim to 0 and refused the
  capture. The model takes ``int'(trim) - 16``, and a test checks the direction of the trim.
- **Trough of the spread taken at the wrong time.** The testbench read the fb count in the same time
  step as the process that raises it, so a 250-cycle block could read empty and the trough was found
  at a block mean of 0. The block means are now read just after each fb edge.

Noise bench
-----------

- **A constant phase step in every kick.** The first impulse-sensitivity fit gave every kick about -0.02 rad
  whatever its phase. The varactor gates are AC-coupled through 20 kΩ and still settle tens of nanoseconds after
  start-up, so the period drifted by 0.1% over the run, and one common period turned that drift into a step.
  Each window between kicks now gets its own line, and the sensitivity became the expected curve through zero.
- **Pump rails with both currents on.** With up and down both steered to vcp the dummy node takes nothing, and
  the DC solution put the replica amplifier on its rail and 404 µA into vcp. The noise run with both currents
  on holds vgp at the value that the amplifier sets with both currents off.
- **Lock point read from a kicked tank.** Each frequency was read 3 to 6 ns after a kick from the operating point,
  while the AC-coupled varactor gates and vctrl, which the varactors' channel charge steps by about 5 mV, were
  still settling. At typical band 16 at vdd/2 read 2.9 MHz fast, the lock voltage came out 23 mV low and Kvco 17%
  high, and at ss_1v14_105C the search kept band 21 instead of 22. Each point now starts at the tank's running
  levels, with the gates and vctrl held against their kick offset, and is checked on its settling estimate,
  amplitude and common mode. The chosen band is piloted itself. Runs of 120 ns agree within 0.2 MHz.
- **Pushing from the wrong start.** Pushed points started at the unpushed amplitude, or at a common mode scaled
  from the pilot, and read a third less pushing at typical. Each pushed point now starts at the amplitude that its
  tail current leaves and at its own levels.
- **Buffer slope without samples.** With the tank at the lock frequency its crossings stay at one place on the
  100-step grid, and at ss_1v14_105C a ±4 ps window held two samples every time and the bench stopped. The slope
  is now taken from the three nearest samples.

Model bench
-----------

- **Pump trim and mismatch from held currents.** The first parameter run took the trim and the mismatch from
  operating points with one current held on, and read 150% of mismatch and a trim from 0.87 to 1.14 times,
  against 0.77 to 1.30 pulsed. A held current puts the replica amplifier off its pulsed balance. Trim,
  mismatch and the check at the window's ends now come from pulsed runs, and only the leakage from operating
  points.
- **Spread profile under ratio 16.** hydex_spread now resets its ratio to 16 and loads the ratio word only
  with spread off, so the spread testbench, which held spread on from reset, printed a triangle below 16 and a
  peak of 40%. It now holds spread off for four fb cycles first, as the sequencer does.
- **Oscillator start cut short.** At ss_1v14_105C the tank's swing grows with a 2.9 ns time constant from the
  start run's kick, so it had not settled within 15 ns. The start run is 30 ns long.
- **Oscillator points read from an unsettled tank.** The band table and Kvco came from edges 4 to 8 ns after a
  0.2 V kick, while the varactor gate biases and the swing settle over about 100 ns, so the chosen band read 2 to
  6.5 MHz fast at vdd/2 and 5 to 7.5 MHz fast at 0.3 V. Each point now starts at its running levels with the
  varactor gates held against their offset, its three windows must agree within 1 MHz and a Kvco pair's difference
  within 1%, and a point that has not settled runs 14 ns. At ss_1v14_105C the search now keeps band 22 instead of
  21, and the gain step takes code 3 at every corner.
- **Band table stopped on settled points.** At ss_1v14_105C the tank fit left the varactor part free to the
  neighbours' points at the window's ends, which gave a neighbouring band a falling step between the chosen band's
  points at 0.8075 and 0.84 V, and the bench stopped. The chosen band's measured curve now gives the varactor part
  and only the five bank-bit weights are fitted, so every band rises as the chosen band does.

Divider at the slow corner
--------------------------

- **Both CML swallows lost at the slow corner.** At ss_1v14_105C and 3.117 GHz the modout of cell 2 rose only
  0.11 V above its complement and that of cell 1 never crossed, so 20 of 52 periods miscounted. The first
  cell's output swung about 0.27 V peak to peak a side, too little to steer the second cell's clock pair with
  its tails squeezed to about 0.12 V, and at 3.43 GHz the modulus from cell 3 reached cell 2 just as its master
  opened. The first cell now runs at 240 µA a latch and the second at 160 µA on loads 1.25 times as long,
  hydex_cmos2cml drives modinn rail to rail, and smaller modulus devices lighten modout. Raising the clock
  common mode to give the tails room made it worse, because the small clock swing then left both clock
  devices on.

VCO temperature drift
---------------------

- **Drift blamed on the varactor threshold.** The first cut drifted -59 ppm/C at tt and -100 ppm/C at ff. With a
  fixed 100 µA into ``i_vco`` it drifted about -22 ppm/C at both, and without varactors -71 ppm/C at tt, so the
  cause was the constant-gm tail current rising about 46% over -40 to 105 °C, and the tank's frequency falling
  with current. A redesign with a 0.3 µm NMOS pair, a wider 0.3 µm tail and gate biases from weak-inversion
  diodes that fall faster than the varactor threshold gave -3.7 ppm/C at tt and -5.5 ppm/C at ff on its vco
  bench, but about +41 ppm/C at ss from 40 ns decks. It is kept on the branch vco-threshold-bias and is not in
  ``spice/hydex_vco.sp`` yet.
- **Slow corner read from a start-up transient.** At ss, 1.14 V and -40 °C that redesign's tank settles to a
  0.15 V swing over tens of nanoseconds, and a 4 ns window read it 17 MHz high. Its bench reran a point whose
  half-windows differed by more than 1 MHz for 40 ns, which took the bench past 30 minutes at ss. The supply
  current also creeps for tens of nanoseconds at every corner, which that test does not catch.

Loop bench, second pass
-----------------------

- **Settling run tied to the oscillator's edges.** The fitted d_osc put a time point on every oscillator edge, so
  the settling run took 2226 s of CPU at typical. The oscillator is now a phase node that a B source charges
  with the fitted frequency, and fb's source is a piecewise-linear function of that phase, high between the
  cycles at which the counting divider model raises and drops fb. The run took 988 s at typical on a loaded
  machine.
- **Oscillator fitted on a control ramp.** The varactor gates follow vctrl through their 20 kΩ bias, so a ramp
  of 43 mV/ns put the fitted curve about 16 MHz under the oscillator's own near the lock voltage, and the whole
  deck ran 17 MHz fast there. Each control voltage now starts from its own operating point, and the transistor
  run's pre-run finds the deck within 0.6 MHz of the lock frequency.
- **Band table read while the plates settled.** Bands stepped inside one run read up to 100 MHz high after
  bits 3 and 4 changed, because the band plates settle through 20 kΩ for tens of nanoseconds. Each band now
  starts from its own operating point, and a band may need more than 4 ns to start at the slow corner.
- **Varactor load on vctrl.** The settling run stood in 100 fF for the oscillator's load on vctrl. The gains run
  measures 0.72 to 0.81 pF over the corners, nearly C3 again, and the settling run and the model now take it.
- **fb edges of the settling run on the solver's grid.** The kit's devices hardly bound the time step, so at some
  cycles fb's source rose inside one 100 ps step and its edge came 30 to 45 ps early, at the same places in every
  modulator pattern. The lock figures average these out, but they set the largest difference from the model
  (16% at typical, 22% at fast, against about 10 ps on a five-cycle median). Open: a time point forced at each
  fb edge.

Sampler trim and preset path
----------------------------

- **Trim bank that moved the sampler's offset.** Binary NMOS gate loads on the third inverter of
  the fb buffer gave 1.5 ps steps at typical, but 1.07 ps at ff_1v26_m40C, too small for ±20 ps,
  and code 16 delayed fb by 49 ps more than the untrimmed buffer. Behind an rppd the step spread
  less, but the bank's off-state junctions and overlaps still moved the offset at code 16 to
  +25 ps. The buffer is now one inverter, a 1.2 kΩ rppd and a restoring inverter, and the loads
  are PMOS channels on long narrow fingers, which brought the offset at typical back to -4.9 ps.
- **Negative trim step at the fast corner.** With an sg13g2_inv_1 on every trim gate, the step
  from code 15 to 16 was -0.7 ps at ff_1v26_m40C, because the falling fb_trim edge pulls the
  16-finger gate along through its channel. Bits 3 and 4 now have an inv_2 and an inv_4.
- **Preset taps slow at the slow corner.** A ladder of 7:5:5:7 units of 100 Ω with 8/16 µm tap
  switches and a 16/32 µm switch across R1 took 0.57 µs at ss_1v14_105C to bring a 0.45 V tap
  change within 2 mV, because the body effect leaves the NMOS weak above 0.3 V and a 94 pF C1
  needs under 0.9 kΩ in all. Each switch is now wide on the side that conducts at its tap.

Settling run at the fast corner
-------------------------------

- **Time step too small at the reference driver.** After the divider and preset changes, the settling run at
  ff_1v26_m40C stopped at 1.14 µs with "timestep too small" at refdrv, the node between the bench's 100 Ω
  reference source and the first kit inverter. The same stop was seen once at ss_1v14_105C with a VCO that is not
  in the netlist. A stiff node (100 Ω on a bare gate) next to the settling run's step guard is suspected. Open:
  not mended yet, so the loop rows at ff stand in ``signoff/pending``.

Divider bench run time
----------------------

- **CPU up about 1.7 times with the word path's kit cells.** A profile of the bench's run at 3.117 GHz and
  tt_1v20_27C took every step at the 6.4 ps maximum, rejected none, needed about 3.1 Newton iterations a step
  and spent 90% of its CPU evaluating devices, with KLU's factor and solve under 6%. Each PSP transistor costs
  about 12 µs an iteration here whether it switches or not, so the CPU follows the transistor count. The word
  path's flip-flops, delay chains and muxes, the fb loads and the bench's buffers put about 400 transistors
  beside the divider's 446. A 12 ns slice took about 1.7 times as long as the same deck with the ratio bits
  driven by buffers alone, and 1.9 times as long as the divider alone, with the same steps and iterations.
  Nothing forced a shorter or rejected step, so no stiff node, small capacitance or source is to blame.
- **Settling run longer than needed.** The word schedule needs only the first fb rise after reset, but the
  settling run went on to the third. It now stops after the first, and the schedule follows the ratios from
  there, which saves about 6% of the bench. The main run still leaves three periods at 16 unjudged, because
  fb moved 29 ps and then 23 ps against the input in the first two periods after reset.
- **Ten minutes a corner is out of reach at 50 steps a cycle.** The divider alone needs about half of the
  bench's CPU, so a bench without any kit cells of its own would still take 20 minutes a corner or more. On a
  30 ns slice at the lock frequency, 35 steps a cycle saved 23% and moved fb by 0.5 ps and the ratio bits by
  1.4 ps, and 20 steps a cycle saved half and moved them by 2.5 ps and 7 ps. The bench keeps 50 steps a cycle.
- **CPU seconds follow the machine's load.** At tt_1v20_27C the bench took 2398 s of CPU with a load average
  near 7, and the former bench, whose runs simulate 6% more, took 3471 s near 8.8 with the same figures. CPU
  figures of this bench compare only at the same load.

Sampler commit time over corners
--------------------------------

- **Offset beyond the trim's reach at the slow corner.** The comparator held fb against a
  mid-rail reference and took its strobe straight from ref_d. At 1.14 V and 105 °C the reference
  device had so little overdrive that a low fb committed late, and an fb edge 70 ps after the
  strobe still won. The offset at code 16 ran from -6.4 ps at typical to +13.1 ps at
  ff_1v26_m40C and -38.9 ps at ss_1v14_105C, so the monitor's null ended on the trim's rail at
  ss. The reference now sits at 0.75 vdd, the strobe reaches the tail through a copy of the fb
  path's inverter, rppd and code-16 load, and two more inverters in the fb path cancel the
  commit time. The sampler testbench gives 0.5, -1.6 and 1.9 ps at tt, ss and ff.
- **Corner temperature lost in the sampler testbench.** A ``.temp 27`` line overrode the
  corner's temperature, so the earlier ff_1v26_m40C figures were taken at 27 °C. It is removed.

VCO temperature drift, fourth attempt
-------------------------------------

- **Drift from the pairs, not the varactors.** With the tail current held flat, short decks put band 16's drift
  at tt near -4 ppm/°C with a 24 µm by 0.13 µm NMOS pair, -27 ppm/°C at 40 µm by 0.3 µm and -75 ppm/°C at
  60 µm by 0.5 µm. A wide pair near threshold has a gate capacitance that follows its inversion level. The
  0.3 µm pair stays for headroom at ss, 1.14 V and -40 °C, and t0 now falls 1.4 mV/°C on two weak-inversion
  diodes to cancel its drift.
- **Slow corner drifting apart.** With the tail copied from the constant-gm current, the tail runs in triode at
  ss, 1.14 V and -40 °C, and ss drifted about 17 ppm/°C above tt. The tail now adds a Vgs/R current that falls
  with temperature, so it holds within a few percent and the corners drift alike (-6.3, +3.1 and -8.5 ppm/°C).
- **Bias stack out of headroom.** Three weak-inversion diodes under t0 gave +27 ppm/°C at tt but +98 ppm/°C at
  ss, because at 1.14 V and -40 °C the stack came within 0.1 V of vdd and its feed collapsed. Two diodes and a
  1.8 kΩ drop stay under 1.0 V there.
- **Wide single finger.** An sg13_lv_pmos of w=25.6u with ng=1 conducted 3.7 µA where one of w=6.4u conducted
  8.4 µA at the same bias, so a current copy came out five times short. Every device in hydex_vco keeps its
  fingers at 8 µm or less.
- **Bench started from a forced operating point.** With the tank held 50 mV either side of its DC common mode
  while the operating point was found, the AC-coupled varactor gates started up to 70 mV from where the running
  tank keeps them, and points took 10 to 20 ns to come within 1 MHz. The bench now starts each point from a
  pilot point's running common mode and amplitude. Most points still drift 0.1 to 0.4 MHz/ns over their first
  5 ns and run again for 16 ns, so the bench took 2312 s of CPU at tt. Open.
- **Weak low bands at the slow corner.** At ss, 1.14 V and 105 °C bands 0 to 5 swing under 50 mV single-ended in
  the lower half of the window, where the first cut swung 0.11 V on band 0, and at -40 °C band 0 does not start.
  The search picks band 21 there and does not visit them. Open: the bench fails at ss until they have more gain.
- **Not taken into the netlist.** With this VCO the model bench at ss_1v14_105C put the bandwidth at the
  bottom of the lock point's reach at 1.64 MHz (Kvco 181 MHz/V there against a gain-step mean of 161), past the
  1.6 MHz limit, and its swing at ss fell to 0.15 V against 0.29 V for the first cut, which the divider has not
  been run with. The netlist in use stays the first cut, and this attempt is kept on the branch
  vco-drift-attempt4 with its bench.

Loop bench, third pass
----------------------

- **Time step too small at the reference driver.** The log shows trap ringing undamped from step to step at refdrv,
  100 Ω on a bare inv_2 gate (a time constant near 0.5 ps against 100 ps steps). Once a step was cut inside that
  ringing, the truncation error estimate grew as the step shrank, down to 1e-22 s. The stop moves with any change of
  the deck: with 1 ns steps it came at hold or refmid within 160 ns, and with the kit's primary ESD diodes on the pin
  it came at tt_1v20_27C at 1.51 µs and, inside a diode's series-resistance node, at 5.5 ns of the whole transistor
  deck at ss_1v14_105C. The pin now carries an estimated 300 fF of pad, ESD and wire as capacitance alone (a 30 ps
  time constant).
- **fb edges on the solver's grid.** ngspice scales a capacitor's error tolerance with its own current, so a step
  that crosses a source-driven ramp whole passes the check, and neither the exponential guard nor a 1 nF guard on
  a linear ramp stops it. A oneshot code model that sets breakpoints ahead of each ramp, and switches whose controls
  reach their threshold on each ramp, both resolved the edges (fb's delay behind the phase spread 6 ps against 47 to
  82 ps, and the model agreed within 5.1% at ff_1v26_m40C). With either, the run crawled in femtosecond steps when
  an fb ramp came about 0.1 ns after the reference source's rising ramp, at 455 ns or 1.735 µs at tt_1v20_27C and
  ss_1v14_105C, so neither is in the bench. Open: a way to place those time points that does not meet the source's
  breakpoints.
- **Code models cut trtol to 1.** ngspice drops trtol from 7 to 1 wherever an XSPICE instance stands, which held the
  transistor run's steps under their 6.4 ps cap. That deck now sets xtrtol to 7, the value of every deck without a
  code model, and its run took 630 s at ff_1v26_m40C instead of 820 to 1170 s.
- **Step comparison not like for like.** The modulator leaves a settled error that repeats every 32 cycles, which a
  constant settled error left in the difference, and the step was taken as the intended 0.2 ns while the run started
  up to 25 ps away from it. The step is now the run's own first error less the settled error at its place, and the
  settled error is taken at each place of the pattern from the last three patterns, less the model's own tail. Aligning
  the pre-run to the reference edge nearest fb instead of the first one was tried and left out, and the bench's three
  corners were run with the first edge.
- **Co-simulation image not found.** Runs of the loop bench in a scratch folder whose name held capitals counted
  every fb period of the transistor run wrong, because ngspice lowercases the .model line and the modulator's
  d_cosim image was not found, so p stayed at zero and the divider ran at 16. The deck ran on with only a warning.
  ngspice's "Unable to open input file" and a mismatched co-simulator port count are now fatal in every bench.

Logic testbench parameter sets
------------------------------

- **Charge curve without its trim code.** Once the pump model scaled its charge curve by the trim ratio, it read
  cp_q_code whenever a curve was given, and the logic testbench's parameter sets in ``tests/cases`` carried a curve
  but no code, so every case stopped on a missing parameter in CI's run. Their generator now writes code 3, the
  nominal trim code at which its curve is drawn, and the sets are written again.

Model bench, band position
--------------------------

- **Lock time on the search's short path.** At tt_1v20_27C the measured band 16 read exactly the 798-count target in
  its own 512-cycle window, so the search kept it without counting its neighbour, and the model's lock_us of
  29.35 µs was one 4.2 µs count window shorter than at any other place of the band within a step. The bench now
  scales the model's band table so that the search's target sits at five places across one step of the chosen band
  (half a step either way, where the nearer-band counts tie, and zero, where the band's 128-cycle count is half a
  count from the bit threshold), runs the start-up and two relocks at each, and prints the worst. lock_us at
  tt_1v20_27C is now 33.56 µs.

VCO bench with seven control voltages
-------------------------------------

- **Points read off their running levels.** The first cut's bench started each point 0.1 V either side of vdd/2
  and read it after 4 ns. The tank's common mode, the tail node (through the tail device onto pgate, which only
  the pass gate from i_vco restores), the AC-coupled varactor gates and the bias ladder then move for 10 to 40 ns,
  and band 16 at 0.35 V read 5.5 MHz high at tt. The nonlinear varactors also leave each gate's mean off its bias
  once the tank runs (27 mV on group 2 at 0.85 V), which moved band 16 at 0.85 V by 2.4 MHz between 4 and 37 ns.
  The bench now holds all of these at levels from short pilots while the operating point is found, the gates
  against their offset, each scaled by the square of the band's amplitude ratio to the pilot's.
- **Weak band started with a strong band's levels.** Held at the levels of band 22, band 0 at 0.3 V at
  ss_1v14_105C lost its swing (46 mV single-ended), and a long rerun of a coarse point was held to the fine
  1 MHz. The levels are now scaled by amplitude, and a rerun keeps its own tolerance.
- **No oscillation at ss, -40 °C and 1.14 V.** Band 22 at vdd/2 decays from 0.56 V to 0.06 V differential over
  two 6 ns pilots, with a time constant near 5 ns at large and small swing alike, and the tail node rises to
  within 45 mV of vdd, so the pair's two gate-source voltages leave the tail no headroom. The first cut's bench
  ran that extreme only for its ss drift point (+21.9 ppm/°C), from 8 ns points started 0.1 V either side of
  vdd/2. The vco bench now counts that extreme in dead_extremes, leaves out the figures that need it (drift,
  Kvco spread, held band) and keeps the corner's own rows, so vco_extremes misses at ss_1v14_105C. Open.

Divider bench run time, second pass
-----------------------------------

- **fb loaded with two PFD flip-flops and a 5 fF sampler.** The PLL clocks only the PFD's dn flip-flop from fb, and
  fb drives the sampler's first inverter and its trim branch. The bench now loads fb with that flip-flop, the
  sampler cell at trim code 16 with its strobe held low, the modulator's clock buffer and the 8 fF wire. fb's first
  rise came 12 ps later at 3.117 GHz and tt_1v20_27C.
- **Where the steps went.** On a 30 ns slice at 3.117 GHz and tt_1v20_27C ngspice accepted 4810 time points against
  4747 at 50 a cycle, rejected none and took 3.17 Newton iterations a point, and device evaluation took 91% of the
  CPU. The 63 extra points came from the PWL word sources, whose corners are breakpoints after which the step
  restarts at a tenth. The third Newton iteration stays at most points whatever the tolerance, since reltol 1e-2
  alone removed 4% of the iterations.
- **Changes, one after the other on that slice.** The machine was shared with other runs (load average 3 to 6), so
  CPU seconds carry about 10% of noise, and the point and iteration counts are the firmer measure.

  ===========================================================  ======  ======  ==========
  Slice of 30.46 ns at 3.117 GHz, tt_1v20_27C, schematic       CPU s   Points  Iterations
  ===========================================================  ======  ======  ==========
  Bench as it was                                              184     4808    15199
  fb loaded as in the PLL                                      193     4810    15230
  Late path through rppd and cap_cmim, not four delay cells    152     4810    15231
  Data inputs unbuffered, behavioural word sources             166     4756    15101
  reltol 1e-2, vntol 0.1 mV, abstol 0.1 nA                     135     4756    14003
  ===========================================================  ======  ======  ==========

  Run side by side on the same deck, the behavioural sources took 141 s and the PWL sources 154 s. The looser
  Newton tolerances moved fb's edges by under 0.2 ps, but the bench keeps ngspice's default tolerances, because
  7% of the iterations does not pay for a tenfold looser reltol on every other node.
- **Less simulated time.** Each period is now counted from its length in input periods, and a period more than a
  quarter of an input period off a whole count is refused. The settling run stops 12 input periods after reset
  unless fb has not risen by then. Two periods at 16 stay unjudged instead of three. At ss_1v14_105C and 3.43 GHz
  the first period after reset lasted 17.74 input periods, and the second came 0.08 to 0.23 of an input period off
  a whole count, close to the quarter that is refused. The long first period moves every later rise, so the main
  run still ends 2 ns after the last rise is due, and a run that ended 0.5 ns after it left the last word unjudged
  there. At typical the bench simulates about 4% less than before.
- **Whole bench, with the looser tolerances.** At tt_1v20_27C it took 2673 s of CPU (897, 886 and 889 s for the three frequencies side by
  side, load average about 7, with the main run then ending 0.5 ns after the last rise). That is about 4.4 s a
  simulated nanosecond, against 6.0 s for the bench as it was on the slice above in the same session. The 2398 s
  recorded before came from a less loaded session, so the two totals do not compare. The bench took 2646 s at
  ss_1v14_105C (891, 898 and 857 s, load average about 5) and 2692 s at ff_1v26_m40C (890, 920 and 883 s), and
  counted all 72 periods right at each of the three corners. The bench as kept, at default tolerances, was not
  run outside CI.
- **Five minutes a corner is still out of reach.** The divider and bias are 446 of the bench's 718 transistors, and
  the bench simulates about 200 ns at each of three frequencies at 50 steps a cycle.
- **Open: first period after reset at the slow corner.** At ss_1v14_105C and 3.43 GHz the divider's first period
  after its reset lasted 17.74 input periods with 16 commanded, while every later period counted right. Whether it
  miscounts or its delay is still settling is not resolved, and the relock budget assumes a clean restart.

Loop bench, fourth pass
-----------------------

- **Settling run locked a faster oscillator than the product's.** The fit read each control voltage 8 ns after a
  kick from the operating point. The varactor gates, AC-coupled and biased through 20 kΩ from a high-impedance
  ladder, and the swing settle over about 100 ns, so the tank read about 5 MHz fast, and the whole transistor deck,
  run for 2 µs from those presets, was still settling (drift 13.2 ps). Each band and fit point now starts at the
  tank's running levels from two pilots, with the gates held against the kick's offset from a short pilot at the
  point's control voltage, and reads three windows from 4 to 16 ns that must agree within 0.25 MHz. The point sits
  at its mean control voltage, which the tank's rectified pull moves by about 1 mV. At tt_1v20_27C the search
  now keeps band 17 (3.1235 GHz at vdd/2) instead of band 16, and the lock voltage moved from 0.656 to 0.553 V.
- **No check against the whole deck.** The fit was never compared with the deck it stands for. A pre-run of the
  whole transistor deck, pump held, now reads the tank over the same windows at the fit's lock voltage, each window
  against the fit at that window's mean control voltage, because the tank's pull steps vctrl by about 4 mV and R3
  takes about 10 ns to return it. The transistor run starts at the voltage where the whole deck itself runs at the
  lock frequency.
- **Fit 0.48 MHz off at the fast corner.** At ff_1v26_m40C the first such check read the fit 0.48 MHz above the
  whole deck, while a single settled point at the same voltage was within 0.11 MHz of it. The seven points across
  the window are 0.1 V apart, and the curve through them missed the bend of Kvco between them. Three more points
  at the first fit's lock voltage and 30 mV either side now pin it, and the offset is 0.09, 0.10 and 0.12 MHz at
  tt_1v20_27C, ss_1v14_105C and ff_1v26_m40C.
- **Correction sign that could not fail, then one that failed for the wrong reason.** The transistor run started
  fb late from a pre-run several MHz off, so vctrl rose from the frequency error as well as from the phase error.
  Run from the whole deck's own lock voltage with fb early as well, the early run at ff_1v26_m40C still ended
  with vctrl 3.1 mV up. vctrl's last value follows the last few pump pulses, and the modulator's pattern over ten
  periods alone carries more charge than 0.1 ns of phase error, while the error was set on the mean of a whole
  32-period pattern. The run now puts fb late over its first five periods and early over the last five, each half
  aligned on the mean of its own periods, and judges each half on the change of the filter's charge (every
  capacitor of the filter, as the voltage that it settles to). The halves read +0.89 and -0.50 mV at tt_1v20_27C,
  +0.34 and -0.17 mV at ss_1v14_105C and +0.69 and -0.15 mV at ff_1v26_m40C, against about ±0.8 mV for 0.1 ns
  of pump current over five periods; the pump's static phase of 5 to 19 ps takes part of it.
- **Time step collapsed in the settling run.** With the new presets the typical run stopped at 1.03 µs with a time
  step of 1e-22 s, shortly after nearly coincident fb and ref_d edges had clocked the PFD's kit flip-flops. The
  stop moves with any change of the grid (it came at 1.12 µs on a 200 ps grid, with or without 1 TΩ from every
  node to ground and with itl4 at 50), so it is a solver failure rather than a circuit one. A run that stops so is
  run once more on a grid 3% finer, both runs' CPU is counted, and the bench prints the attempts. At
  ff_1v26_m40C the first attempt stopped at 1.19 µs on the delay line's input node in every CI run, after about
  twice the iterations of the typical run. The fitted oscillator's phase was a node of its own, in cycles, which
  reached thousands of volts, where Newton's relative tolerance on it grows to whole cycles. The phase is now a
  clock at the nominal frequency plus a slip node of a few cycles. Run outside the bench on the same deck, the ff run went past 1.3 µs with 129
  thousand iterations against 240 thousand to the stop, and the loop bench at ff_1v26_m40C then ran its
  settling run in one attempt (668 s of CPU, 1297 s for the bench against 1766 s in CI). The repeat stays as a
  guard. At tt_1v20_27C, where no stop came, the change left the iterations the same (194,527 against 195,379).
  The clean-clone CI of that state still stopped twice, at 95 ns at tt_1v20_27C and at 1.94 µs at ss_1v14_105C,
  both on the first reference inverter's output, and the 1.94 µs stop cost about 560 s of CPU before the repeat.
  The first deck stopped after 20 thousand Newton iterations by 95 ns with KLU, and went on to 120 ns in 11
  thousand without it. Both CI decks without KLU then ran the whole 2 µs outside CI (194 and 181 thousand
  iterations). The kit's own notes warn that KLU does not yet work for every simulation, so the settling run now
  leaves it out. The slip node stays, because it keeps Newton's tolerance on the phase at a fraction of a
  cycle, but the ff stop went away with either change alone, so which of the two caused it there is not
  settled. The repeat on a finer grid stays as a guard. In the next clean-clone CI every corner's settling run went
  through in one attempt. The step error against the model moved with the solver alone, from 18.4 to 28.2% at
  ss_1v14_105C and from 20.1 to 19.2% at ff_1v26_m40C, so model_agreement stays open there. The first CI
  run with the repeat voided every loop figure at ff_1v26_m40C although the second attempt went through, because
  the bench's note quoted ngspice's error line, which signoff takes as a failed simulation. The note now names the
  attempt's log only.
- **Open: the other benches' tanks lack the top level's wiring.** hydex_pll adds an estimated 12 fF to each tank
  node, which the loop bench's tank carries and its check against the whole deck confirms (within 0.12 MHz). The
  vco, model and noise benches leave it out, so their bands read about 5 MHz high, and at tt_1v20_27C they keep
  band 16 where the loop bench keeps band 17. It stands in ``signoff/pending`` as tank_wiring.

Divider bench run time, third pass
----------------------------------

- **Every ratio at every frequency.** The bench ran the full sweep of 16 to 31 and the modulator sequence at all
  three frequencies. The row needs them at the highest band's top only, where the cells' windows are tightest, so
  the lowest band's bottom now runs the search's ratio 16 alone with the word held, and the lock frequency the
  search's 16, the monitor's 25 and the modulator's 21 to 29. The bench took 624 s of CPU at tt_1v20_27C against
  1190 s for the old bench in the same session, with 0 miscounts at every corner.
- **Stopping the settling run at the first rise.** ``stop when`` cut the 3.117 GHz settling run from 14.3 to 10.1 s,
  but ngspice 45 then reports "Too many iterations without convergence", which is rightly fatal, so the settling
  run keeps its fixed stop. The single run a frequency that later replaced the settling run stops on time
  (``stop when time > t``) and resumes, which has not shown that error at any corner.
- **Looser Newton tolerances.** On a 30 ns slice at 3.54 GHz every step ran at the 50-a-cycle maximum with none
  rejected, and reltol 1e-2 saved 3 to 6% of the iterations without saving CPU, so the defaults stay.

VCO bench run time, second pass
-------------------------------

- **A resume that ngspice cannot make.** With stops from 1.9 ns, the ff_1v26_m40C run failed on resuming from the
  1.9 ns stop, with "Timestep too small" 0.52 ps past the stop's breakpoint and a step of 6.5e-24 s. It is a
  solver failure at one stop, not the circuit, and it never came at the old stops. Such a point now runs once more
  from its start with the stops from the one it was heading for, and a second failure still fails the bench.
- **Kvco figures moved by earlier fine stops.** Reading the kept band's curve points from 3 ns moved each by at
  most 0.3 MHz, but kvco_spread_pct went from 15.67 to 16.91 at tt_1v20_27C, because a 50 mV segment turns
  0.1 MHz into 2 MHz/V. The kept bands' curves keep their first stop at 5 ns.
- **Short pilots would miss the dead extreme.** At ss_1v14_105C, -40 °C and 1.14 V, the dying tank swings 55.9 mV
  single-ended over the second half of a 4 ns pilot and 50.4 mV over that of 5 ns, and only falls under 50 mV
  (45.8 mV) at 6 ns. A pilot therefore ends early only where its envelope holds within 2%.
- **Gate pilots in the level pilot's session.** Held at the levels before refinement, the gate pilots set the
  varactor gates 5 to 6 mV off their values at -40 °C and at 105 °C, both at 1.14 V, so they keep their own
  session.
- **KLU.** Device evaluation takes about 85% of a point's CPU, so KLU saved nothing. It also refused the operating
  point's nodesets on the resistors' thermal nodes ("KLU mode cannot create a new element"). The bench keeps the
  default solver.

Model bench run time, second pass
---------------------------------

- **A coarser step in the pump's charge curve.** The charge curve is the model bench's largest deck, and a 20 ps
  fixed step in place of 10 ps would have cut about a tenth of the bench. It moved the zero-phase charge from 0.81
  to 0.74 fC, the monitor's trim from 22 to 21 and monitor_error_db from 0.932 to 0.883 dB at tt_1v20_27C, about
  ten times the scatter of four sampler seeds, so the curve keeps its 10 ps step. A 20 ps run with three cycles a
  phase also wrote repeated time points at 134 ns, because ngspice cut its step below the nine digits that wrdata
  prints, and the waveform reader refused it.
- **One cycle a phase point.** The pump remembers the previous cycle's pulse (the +1.3 ns point went from 122 to
  107 fC), so each phase keeps its cycles.

Noise bench run time, second pass
---------------------------------

- **Short kick slots.** Six-cycle slots with a two-cycle wait read the tank jitter 2.2% low at ff_1v26_m40C, where
  the old form's own scatter is 0.9%, so the slots stay at nine cycles. The same state started the window before
  the kicks at 1.1 ns, while the tank at ss_1v14_105C was still moving by 1 MHz (isf_drift 0.53 MHz), and that
  window came back with the nine-cycle slots.
- **Open: the pump's charge curve is not settled.** Run alone at tt_1v20_27C and folded through the bench's loop,
  the curve deck gave jitter_mash_ps 0.98 at the bench's two cycles a point and 50 ps step, 1.27 at three cycles a
  point, and 1.11 at a 25 ps step. A point's first cycle lies 4 to 7% from its second, so the pump remembers
  earlier cycles, and 0.3 fC at the zero point alone moves jitter_mash by 10%. The bench is unchanged. With
  jitter_mash 30% higher at ff_1v26_m40C, jitter_ps would be about 2.2 ps, under its limit of 2.5.

Shared run folder
-----------------

- **A run that started without the kit's devices.** The clean-clone CI of a13f012 failed the loop bench at
  ss_1v14_105C: one of its tank sessions reported "Unknown model type psp103va" and stopped. Every run writes the
  kit's .spiceinit into its folder, and the loop bench's two tank workers, like its settling and transistor runs,
  share one folder, so an ngspice started while the other worker was rewriting the file read it cut short and
  loaded no OSDI models. The file is now written only when it differs, and then whole by a rename. The bench's
  note also quoted an empty line, because the error pattern let leading whitespace run over a blank line; it now
  quotes "Error on line ...".

Settling run time, third pass
-----------------------------

- **A longer time step.** The settling run's 2 µs decks of the clean-clone CI of f517ee3 were run again here with
  the step cap raised from 100 ps. At 200, 300 and 500 ps ngspice stopped on a collapsed step in the PFD
  (xpfd.up_q at 228 ns, xpfd.det at 924 ns). At 125 and 150 ps every corner ran, for 8 to 13% less CPU, but the
  spread of fb's delay behind the fitted phase grew from 39 to 62 and 65 ps at tt_1v20_27C and from 60 to 84 and
  109 ps at ff_1v26_m40C, so fb's edges are placed by the cap more than by the guard node. The run keeps 100 ps.
- **Where the deck's time goes.** 300 ns of the tt deck took 90 s of CPU. With the bias, the delay line or the
  sampler left out in turn it took 71, 77 and 79 s, so the static bias alone costs about a fifth of every step.
  These were measurements only, and every block stays in the deck.

Settling run time, fourth pass
------------------------------

- **KLU, measured again on a quiet machine.** With KLU the unchanged tt_1v20_27C settling deck still stopped on a
  collapsed step at refmid at 95.4 ns, as in CI. With gmin set to 1e-15 as well it ran through, and 150 ns took
  40.1 s of CPU against 38.8 s for the unchanged deck with the default solver, run one after the other with nothing
  else on the machine, with about the same Newton iterations (14,177 and 14,119). The factor and solve take under
  7% of this small deck's CPU, so KLU has nothing to save here, and the deck keeps the default solver.
- **A reference source without breakpoints.** The reference pulse places four breakpoints a cycle, and the solver
  restarts with a short step after each. Written as a periodic B source, the same 150 ns took 18% fewer time
  points and 9% fewer iterations, but ref_d's rising edges moved by up to 44 ps, because the solver stepped over
  the ramp's corners. The pulse source stays.
- **Where the iterations go.** Held static (reference held, fb's source fixed) the deck converges in 2.1 Newton
  iterations a point. With the reference held and fb running, each fb period added about 130 iterations, and in
  the running deck the edges of the reference, fb and the PFD take about three quarters of the iterations. The
  PSP evaluations take about 70% of the CPU (perf, 60 ns at tt_1v20_27C).

Controller and monitor, third review
------------------------------------

- **Divider never restarted before the band search.** div_rst first rose when the loop closed, so a CML cell that
  came up in a small-swing state would have been counted by the search. div_rst is now high from reset and through
  the 250 start-up cycles, and falls one cycle into the preset settle, before the first count.
- **fb domain left unknown in simulation.** With presetn low from time zero and fb still under div_rst, the fb
  domain's reset synchroniser never resolved and start-up ended in cal_fail. presetn now reaches the fb reset only
  through en, whose flop it clears.
- **Decision register raced the sampler.** The monitor took q on the same rising edge of ref_d that strobes the
  sampler, so a clock insertion longer than the sampler's 0.2 to 0.4 ns clock-to-q took the new decision. q is now
  taken on the falling edge and moved into the rising-edge pipeline. With 0.4 ns of insertion the old register got
  60,418 of 129,030 decisions wrong in the logic testbench.
- **Bad register values wrapped silently.** A RATIO outside the divider's reach wrapped p (ratio 0 read as 16),
  and a large MON_AMP clipped the delay line's code. Such writes are now refused, the last legal value is kept and
  STATUS.refused is set.
- **Second-order monitor fit.** The fit divided the tones by a gain fitted to a second-order error transfer, while
  C2 and the varactors' load on C3 (third pole near 17 MHz) make the loop third-order. From exact tone vectors it
  read the jitter transfer 0.22, 0.34 and 0.81 to 1.21 dB low at 0.25, 0.5 and 1.5 MHz. The fit now uses the loop's
  own form with the filter's ratios fixed from the design and the typical load on vctrl, and reads within 0.08 dB
  from exact vectors at every corner.

Start-up bench run time
-----------------------

- **Too long for CI.** The transistor start-up bench (bias, VCO and divider from en rising) costs 228 to 264 s of
  CPU a corner against the 60 s aimed at. The tank only starts to grow after about 34 ns at tt_1v20_27C and 70 ns
  at ss_1v14_105C, while the bias starts and the VCO's tail gate falls, and the divider with its fb loads takes
  about 85% of every nanosecond. A coarse step over the quiet start would need two runs with the state passed
  between them. The bench runs by ``make blocks`` and its figures are recorded in ``runs/blocks.txt``.

Sampler and PFD, before the drawn pump
--------------------------------------

- **Sampler trim short of the static phase.** With 1.2 kΩ in the fb branch the trim reached only 22.5 to 25.0 ps
  late of code 16, short of the pump's static phase at ss_1v14_105C (about +24 ps near the window's top) with the
  offset and 5 ps to spare. Wider trim fingers on the old resistor gave uneven steps at ss (3.26 down to 2.76 ps)
  and 38.2 ps at ff, so both paths now carry 2.5 kΩ, which gives at least 40.4 ps each side with steps of 2.64 to
  2.91 ps at three corners.
- **Wide flag blind just over its delay.** The wide register, clocked about 0.85 ns after ref, sampled before seen
  was set by a DN pulse 0.15 ns over the delay, and the clear that followed removed it (slack -182 ps at
  tt_1v20_27C). The register now clocks about 1.3 ns after ref, and the pfd bench checks UP and DN pulses 0.15 ns
  over and under the delay at every corner.
- **Sampler bench supply.** ``.param vdd=1.2`` came after the corner's own supply. signoff's runs kept the corner's
  value, but a plain ngspice run took the later line, so the line is gone.

Loop bench, fourth review
-------------------------

- **Corrections read on ripple.** The transistor run read the filter's charge at single instants while vctrl
  carried 16 mV of ripple at twice the oscillator's frequency, so late less early read 1.6 times the pump's charge
  at tt_1v20_27C. The charge is now averaged over the 2 ns before each bound, and CI's three recorded runs then
  read 1.01 to 1.15 times the charge that their measured phase errors give.
- **First fb period after release.** The divider's first period after its release runs 48, -6 and 28 ps longer
  than its count at tt, ss and ff, and the run aligned the reference on that edge, so the intended ±100 ps came
  out as +149 and -66 ps at tt. The reference is now aligned on the second edge.
- **Settling run's static phase.** The settling run settles about 34 ps away from the whole deck at tt. Open-loop
  hand runs of its deck put about 22 ps on its 100 ps step cap (the error-independent charge converges only at a
  6.4 ps step), about 18 ps on its fb edge (a buf_4 rising in 44 ps against the TSPC divider's 85 ps) and about
  -5 ps on the 8 fF of ref_d wiring that hydex_pll carries and the deck leaves out. A 25 ps cap would cost about
  1.35 times the CPU, so the deck is unchanged for now and the difference stands in ``signoff/pending``.

Model bench, before the drawn pump
----------------------------------

- **Pump curve's zero point unsettled.** The charge curve read +0.81 fC at zero phase at tt_1v20_27C right after
  its 1.3 ns points, against +1.09 fC started from the operating point, because the replica amplifier takes more
  than ten cycles to recover. The static phase now comes from a zero-phase period started from the operating
  point, at the lock point and at the ends of the lock point's reach, with the step halved from 10 to 5 ps.
- **Band and trim bits floating in the filter deck.** A static level written as ``{vdd}`` in a node's place made a
  floating node named after the supply, so the filter deck's band and trim bits were never tied high. Static
  levels now tie to vdd. The filter's fit moved very little.
- **UP hold switch near the window's foot.** The UP path's hold switch is a PMOS alone, which conducts weakly near
  0.37 V. At tt_1v20_27C and 0.368 V the node between the UP switches was still 9 mV above vcp 7.4 ns after the
  edge, and 30 nA still flowed into vcp at the end of the period, so the static phase at the foot of the reach
  fails the bench's settling check and trim_spare_ps has no figure. Open.
- **Gain step aimed by a quantised trim.** Aimed at 1.13 MHz, the count difference at tt reads 19 for 18.3, and the
  trim's 2-unit step then leaves the lock point 7% under the aim (bandwidth_margin_pct 12.2). A product of 441 took
  code 2 and gave 20.2% on the same cells, by the luck of the quantisation, so the aim stays at 434 and the row
  stands open.

Pump and preset, before the drawn pump
--------------------------------------

- **Preset taps as ratios of vdd.** The ladder's span was 0.489, 0.463 and 0.516 V at tt, ss and ff, so the gain
  step read Kvco 7.5% low at ss, and from a rail the mid tap took over 1 µs at ss. hydex_preset now feeds an rppd
  string of R1's kind from a mirror of the pump's reference and regulates its middle to vdd/2, so the span over
  Icp·R1 is 0.538 within 0.23% at three corners and every tap settles within 385 ns of the 504 allowed.
- **DN droop at the bottom of the window.** Idn lost 7.6 to 10.3% at 0.3 V because the units' current follows their
  drain voltage (about 2% per 50 mV), not because they left saturation, so wider units did not help. A shared
  cascode, with a matched cascode on the reference diode, holds 97 to 98.4% in the cp bench.
- **First preset regulator.** With diode loads alone the high tap saw about 1 kΩ and took 504 ns at ss. The gain was
  raised, which left 30° of margin at ff with ringing near 125 MHz, and a 1 kΩ and 2 pF network on the sink's gate
  restored at least 69° at every tap and corner.
