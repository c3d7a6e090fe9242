Model bench
===========

Design
------

The model bench (``python3 benches/model/run.py``, bench ``model``) measures every parameter of the
real-number models on transistor decks at the corner, writes them to ``model_params.txt`` in the
run folder, closes the models around the real RTL in Icarus and prints the model rows. Every deck
includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. At most two ngspice runs go at once, each
with one thread, and the bench prints its whole CPU time (ngspice, Icarus and its own) as
``cpu_s``.

Each block's deck, reading and figures sit in a file of their own in ``benches/model/``:

==================  ==============================================================================
File                Contents
==================  ==============================================================================
``run.py``          the bench: order of the measurements, loop figures, model runs, printed figures
``common.py``       loop plan constants, port wiring, ngspice slots, echoed figures, PFD pin loads
``oscillator.py``   tuning points, band search, gain step, start-up and the band table
``pump.py``         pulsed gain, mismatch, leakage, headroom and the charge curve
``loop_filter.py``  filter and preset sweeps and their fits
``dline.py``        delay line over its code
``sampler.py``      offset, trim, regeneration and noise
``pfd.py``          reset width and wide detector, with the PFD and pump lines that the pump shares
``bias.py``         bias start
``divider.py``      divider latency and fb high time
``spread.py``       spread profile from the RTL and its peak through the loop
``parameters.py``   the parameter file and the band position tables
``model_run.py``    Icarus runs of the model with the RTL, lock and monitor figures
==================  ==============================================================================

The loop figures (band choice, gain step, Kvco over the lock point's reach, pump current,
filter fit, bandwidth, peaking and spread) are made as before and are not repeated here.

Parameters
----------

Each block is driven through a real source impedance with kit-cell edges and loaded by its next
stage. The PFD's ref and fb pins are represented on a clock net by the kit cells behind them
(a flip-flop's clock and, on ref, the first delay cell of the wide register), because the whole
PFD's latches make every operating point go through gmin stepping.

===================================  ===========  ===============================================================
Parameters                           Deck         Measurement
===================================  ===========  ===============================================================
bias_start_ns                        bias         en through two inverters, outputs into diode-connected PMOS
                                                  loads, en to 90% of the final i_vco current
vco_start_ns                         vco_start    chosen band at vdd/2 from a 1 mV kick, 90% of the final swing,
                                                  carried back to the tank's kT/C level by the growth rate
vco_points, vco_v_K, vco_ghz_B_K     vco          settled tuning points and the tank fit below
dline_delay0_ps, dline_lsb_ps,       dline        codes 0, 8, 16, 24, 31, 32, 33, 40, 48, 56 and 63 from the pad
dline_inl_lsb                                     buffer, loaded by the sampler and the PFD's ref pin. End-point
                                                  LSB, and the parabolic bow fitted to the other codes
sampler_offset_ps                    sampler      lead of fb at which the decision flips at trim 16, by nine
                                                  bisection runs over ±100 ps (0.4 ps bracket). The bracket is
                                                  centred by the trim run at trim 16, and only its early end is run
sampler_trim_ps                      sampler      delay of the fb edge buffer at trims 0, 16 and 31, (d31 - d0)/31
sampler_clk_q_ps                     sampler      strobe to q at a lead of 100 ps
sampler_aperture_ps                  sampler      lead window in which regeneration (time constant from the
                                                  bisection runs) outlasts one reference period less clk_q
sampler_sigma_ps                     sampler      .noise of the sampler's reference node over the fb slope at
                                                  the comparator input
pfd_reset_ps                         pfd          UP and DN width with coincident ref and fb
pfd_wide_ns, pfd_wide_sample_ns      pfd          delay chain of the wide detector, ref to the wide register's
                                                  clock, with the seen latch set by a 3 ns pulse
icp_ua, icp_trim_K                   pump         fb 0.2 ns early and late at codes 0, 3, 7 and the chosen code,
                                                  one transient each in one deck. The chosen code runs at a 10 ps
                                                  step, the others at 40 ps. The other codes lie on straight
                                                  lines between those
cp_mismatch_pct                      pump         sum of the early and late charges less the leakage, at the
                                                  chosen code
cp_leak_na                           pump_static  the larger of idle and hold, with vcp at the lock voltage
cp_headroom_v                        pump         pulsed Icp at the chosen code with vcp at 0.3 V and at
                                                  vdd - 0.3 V (40 ps step). The window's margin (0.3 V) is
                                                  written, and the droop at both ends is printed, not modelled
cp_tap_v_K                           preset       operating point of vcp at taps 00, 01 and 10
cp_preset_kohm, lf_rsw_kohm          preset       AC impedance at vcp with preset high, fitted with C1, C2, R3
                                                  and C3 of the filter held
lf_r1_kohm to lf_c3_pf               filter       AC fit of the five-element filter
div_latency_ns, div_high_ns          divider      hydex_div at 3.117 GHz, ratio 25, released from reset. Latency
                                                  of the steady fb train behind the release, modulo one period
cp_q_points, cp_q_ps_K, cp_q_fc_K,  pump_curve   charge a reference cycle at seven phases of fb against ref
cp_q_code                                         (-1.3 to +1.3 ns) at the lock voltage and the chosen code,
                                                  each held two cycles and read in the second, from the
                                                  operating point on, at a 10 ps step. vcp is held through
                                                  about 100 ohm and 0.3 pF. The model scales it by the trim
                                                  ratio of the code in use
===================================  ===========  ===============================================================

Note that the transistor divider gives its first fb edge about 1 ns after the release of
``rst`` and only then counts whole periods. The model counts the first period from the release,
so it has no such early edge. The bench prints the first edge as ``div_first_edge_ns``.

Currents held on for good are used for the leakage only. A held current leaves the replica
amplifier off its pulsed balance, and at typical it read 150% of mismatch and a trim curve much
flatter than the pulsed one.

Band table
----------

The oscillator is measured at few points, because each point is a transient of its own. The
search's own path (about seven bands at vdd/2), the chosen band at 13 control voltages, bands 0
and 31 at vdd/2 and the chosen band's neighbours at 0.3 V and vdd - 0.3 V are simulated. The
other bands come from the tank

    1/f^2 = A + c0 b0 + c1 b1 + c2 b2 + c3 b3 + c4 b4 + g(vctrl)

which is the LC tank's f = 1/(2π sqrt(L C)) with a fixed capacitance, one capacitance for each
bank bit b_k and the varactors' part g. The chosen band's row of the table is its measurement, so
it gives A and g at each of its control voltages. Every other band differs from it in 1/f^2 by
the weights c_k of the bits in which the two bands differ, and the five weights are one linear
least-squares fit to the other measured points. Each band of the table then rises with vctrl as
the chosen band does. The fit's largest error over the other measured points is printed as
``vco_table_fit_error_mhz``. The table's control voltages are those of the chosen band, so the
model's Kvco is the slope between measured points there.

An earlier form of the fit also left g free to the neighbours' points at the window's ends. With
settled points at ss_1v14_105C, where the chosen band has points 33 mV apart near the top of
the window, that gave a neighbouring band a falling step, and the bench stopped.

Settled points
--------------

A tank kicked from its operating point runs several MHz fast for about 100 ns, while the
varactor gate biases charge through their 20 kΩ and the swing falls. Every point is therefore
started at its running levels, as the vco bench does (``hydex/tank.py``):

- Two pilots of the pilot band at vdd/2 give the tank's running common mode, the tail level and
  the amplitude. The second starts from the first one's levels.
- A 1.6 ns gate pilot at each control voltage gives the offset that the kick leaves on the
  AC-coupled varactor gates, and every point at that voltage starts with the gates held that
  offset the other way and the biases at their operating point. A band that runs at another
  amplitude than the pilot takes the offsets times the square of the amplitude ratio, and its
  kick is sized to its own amplitude. A band not measured yet takes the amplitude and frequency
  on the line through the two nearest bands that were.
- A point runs 6 ns, and its frequency is read over the last 3 ns. Three 1.5 ns windows from
  1.5 ns give a settling estimate, which must be within 1 MHz. A point that has not settled runs
  again for 14 ns, with its windows from 5 ns, and fails the bench if it is still settling.
- The search starts with its pilots in band 16. Once it has chosen another band, that band gets
  its own pilots and all of its points are measured again from them.
- Each Kvco comes from two points of the chosen band 0.05 V either side of its place, or from two
  neighbouring points of the grid. Both start alike, so their difference settles faster than
  either point. The settling estimate of the difference over the three windows must be within
  1% of the difference, or both points run long.

The bench prints the largest settling estimate of any point (``vco_settle_mhz``), that of any
Kvco pair (``vco_slope_settle_pct``), the fewest steps a VCO cycle (``vco_steps_per_cycle``), the
points that ran long (``vco_long_points``) and the pilots (``vco_pilots``).

The settling estimate sees a drift over the 4.5 ns of its windows only, and a slower one passes.
We checked that once outside the bench, at tt_1v20_27C in band 16 with the bench's points code:
three points started as above and run for 60 ns, read over their last 20 ns, came out 0.34 to
0.48 MHz below their 6 ns readings, and the Kvco pair around the lock point gave 146.5 MHz/V
against 147.9 MHz/V from 6 ns.

Band position
-------------

The band's place within a step changes the search's path, so the bench runs the start-up and
two relocks again with the model's band table scaled so that the search's target sits at -1/2,
-1/4, 0, +1/4 and +1/2 of a step above the chosen band at the preset tap. Half a step either way
ties the nearer-band counts, and zero puts the band's 128-cycle count half a count from the bit
threshold. ``lock_us`` and ``relock_us`` are the worst over the measured table and the five
places, and the measured table's own figures are printed as ``lock_us_measured_table`` and
``relock_us_measured_table``.

Model run
---------

The bench compiles ``model/*.sv``, ``rtl/*.sv`` and ``benches/model/hydex_model_tb.sv`` with
Icarus as the logic testbench does, and runs two cases side by side with the parameter file:

- ``relock``: enable, lock, then eight outages of the reference. Outage k lasts 2 µs plus
  k (1 ns + 40 ps), so the return steps through the reference period and through the VCO cycle.
  ``relock_us`` is the worst time from the first returning edge to lock, with band and trim
  held.
- ``monitor``: enable, lock, spread on, monitor_start at the triangle's trough, and the six
  accumulators read over APB once monitor_done is set.

``lock_us`` is the time from the enable write to the lock flag. ``monitor_error_db`` is the
largest difference between the monitor's abs(H) at 0.25, 0.5 and 1.5 MHz, fitted by
``model/fit.py``, and ``model/loop.py``'s abs(H) at that corner's loop: the filter fit, the pump
current at the code that the logic chose, ratio 25, and Kvco as the local slope of the locked
band's curve at 3.125 GHz. A run that fails, a monitor capture refused on a trim rail or a fit that
is refused leaves its figure out, and the bench then exits non-zero after printing the others.

Results
-------

Model bench on the schematic (``signoff sim signoff/hydex.toml model --corner C``) at commit 102dfcb,
so every figure below comes from the real-number model with parameters from schematic decks, with
the real RTL. The cpu_s row comes from those runs, with two ngspice runs at a time as CI has them.

=============================  ==============  ==============  ==============  ===================
Figure                         tt_1v20_27C     ss_1v14_105C    ff_1v26_m40C    Limit
=============================  ==============  ==============  ==============  ===================
lock_us (worst of six tables)  33.56 µs        33.56 µs        33.56 µs        at most 40
relock_us                      3.601 µs        3.601 µs        3.601 µs        at most 5
bandwidth_mhz                  1.462 MHz       1.589 MHz       0.914 MHz       0.8 to 1.6
peaking_db                     1.18 dB         0.92 dB         1.61 dB         at most 2
monitor_error_db               0.93 dB         0.87 dB         0.82 dB         at most 1.5
spread_peak_pct                0.503%          0.503%          0.503%          0.45 to 0.55 (stretch)
band, icp code                 16, 3           22, 3           10, 3
Kvco at the lock point         147.9 MHz/V     149.7 MHz/V     109.1 MHz/V
Kvco over the reach            129.9 to 169.5  149.7 to 177.7  109.1 to 176.5
vctrl at lock                  0.637 V         0.518 V         0.643 V
vco_settle_mhz                 0.40 MHz        0.55 MHz        0.27 MHz        at most 1
vco_slope_settle_pct           0.33%           0.51%           0.25%           at most 1
points run long                0 of 23         4 of 23         0 of 23
cpu_s                          402 s           386 s           350 s
=============================  ==============  ==============  ==============  ===================

Parameters measured at the three corners:

===========================  ============  ============  ============
Parameter                    tt_1v20_27C   ss_1v14_105C  ff_1v26_m40C
===========================  ============  ============  ============
dline_lsb_ps                 2.361         3.186         1.853
dline_inl_lsb                -0.001        -0.028        0.205
sampler_offset_ps            0.98          -0.98         2.54
sampler_trim_ps              1.59          1.77          1.55
sampler_clk_q_ps             265           366           198
pfd_reset_ps                 433           615           316
pfd_wide_ns                  1.93          2.69          1.42
icp_ua (code in use)         82.0          74.3          89.6
cp_mismatch_pct              0.35          0.24          0.42
Icp at 0.3 V, vdd - 0.3 V    90%, 100%     91%, 99%      89%, 101%
div_latency_ns               1.10          1.38          0.91
vco_start_ns                 10.2          27.6          6.3
vco_table_fit_error_mhz      3.9           2.9           1.3
===========================  ============  ============  ============

Notes on these figures:

- relock_us is the same at every corner because the sequencer's fixed waits and the lock
  detector's counts set it. lock_us is 33.56 µs wherever the search counts the chosen band's
  neighbour, which every place of the band sweep makes it do.
- sampler_aperture_ps is the fb lead at which regeneration would outlast a whole reference period,
  so it prints as an astronomically small number. The model keeps it to stay exact.
- Against the earlier points, read from 4 to 8 ns after a kick, the settled chosen band reads 5 to
  7.5 MHz lower at 0.3 V and 2 to 6.5 MHz lower at vdd/2. At vdd - 0.3 V it reads 1.6 MHz higher at
  tt_1v20_27C, 0.5 MHz higher at ff_1v26_m40C and 3 MHz lower at ss_1v14_105C. The curves are
  steeper on the whole, the search keeps band 22 rather than 21 at ss_1v14_105C, and the gain step
  takes code 3 at every corner (4, 3 and 5 before).
- At ff_1v26_m40C Kvco at the lock point is 109 MHz/V, 21% below the gain step's mean of 137 MHz/V
  over the taps, so the loop there runs at 0.91 MHz. The vco bench's kvco_spread row holds the
  same spread of the tuning curve.
- Other benches ran on the machine at the same time, and one deck's CPU changed by up to a factor
  of 2 from run to run. For a fair comparison the bench was run once more at each corner beside
  the bench before the split (1465fef), one ngspice run each at a time: 401 s against 418 s at
  tt_1v20_27C, 436 s against 410 s at ss_1v14_105C and 454 s against 478 s at ff_1v26_m40C.
- In those runs the settled oscillator points took 105 to 131 s against 89 to 97 s for the points
  read after a kick. The pilots, the gate pilots, the re-parse before each point with held levels
  of its own and, at ss_1v14_105C, four points that ran long make the difference. The pump charge
  curve runs 2 cycles fewer (about 12% less), the sampler's runs stop sooner (about 12%), the
  delay line takes half the steps and stops sooner (about 55%), and the filter and preset decks
  skip gmin stepping. Together these cuts about pay for the settled points.
- The pump's 10 ps records and charge curve (100 to 145 s), the settled oscillator points and the
  monitor's model run in Icarus (about 30 s) take most of what is left.

Cost of the decks
-----------------

We tried these cuts of the charge curve and the pump at tt_1v20_27C, on the bench's decks run
outside the bench, and kept none of them:

- Holding each curve phase one cycle instead of two moved the +1.3 ns point from 122 to 107 fC
  and the -0.1 ns point by 2.2 fC, because the pump remembers the previous cycle's pulse.
- A 15 ps or 20 ps fixed step moved the zero-phase charge from 0.81 to 0.73 or 0.74 fC and every
  other point by 0.08 fC or less. With the 20 ps curve the monitor's trim turned from 22 to 21 and
  monitor_error_db from 0.93 to 0.88 dB, while four sampler seeds scatter that figure by 0.005 dB. A 20 ps run with
  three cycles a phase also wrote repeated time points, which the waveform reader refuses.
- A 10 ps step with a 50 ps or 100 ps largest step moved the points by about 1 fC.
- Five cycles of the pump deck still drift: the code 7 current falls by 0.9% a cycle and the
  mismatch by about 20%, so its window stays.
- KLU left the pump deck's figures the same to 1e-9 and its CPU within 6%.

Not done
--------

- The model has no supply or temperature drift, and no noise but the sampler's.
- sampler_sigma_ps holds the noise of the sampler's reference node only, not the comparator's own
  noise during regeneration. ngspice has no noise in transient, so this is an estimate.
- The monitor's figure is one capture with one sampler seed.
- The bench takes 350 to 450 s of CPU a corner on this machine, which is about what it took before
  its oscillator points were settled.
