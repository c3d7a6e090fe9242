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
``oscillator.py``   settled tuning points and the oscillator's start-up
``bands.py``        band search, tuning over the window, the gain step and the band table
``pump.py``         pulsed gain, mismatch, leakage, headroom, the charge curve and the static phase
``loop_filter.py``  preset taps, filter and preset sweeps and their fits
``dline.py``        delay line over its code
``sampler.py``      offset, trim, regeneration and noise
``pfd.py``          reset width and wide detector, with the PFD and pump lines that the pump shares
``bias.py``         bias start
``divider.py``      divider latency and fb high time
``spread.py``       spread profile from the RTL and its peak through the loop
``parameters.py``   the parameter file and the band position tables
``model_run.py``    Icarus runs of the model with the RTL, lock and monitor figures
==================  ==============================================================================

Gain step and the loop over the reach
-------------------------------------

The search's band is found as the logic finds it, from settled points at vdd/2. The gain step
then counts 512 reference cycles at ratio 16 at the preset's high and low taps, and the bench
takes the taps from their own deck (``taps``: bias, pump at code 3 and held, preset and filter,
one operating point a tap), as the logic has code 3 and hold set while it counts. The count
difference is read from the settled frequencies at the two taps, each count at its nearest
integer, and the trim code is the one whose (20 + 2 code) units times the difference comes
nearest ``GAIN_PRODUCT``, as ``gain_code`` in ``rtl/hydex_search.sv`` does. A test holds the
bench's table to the logic's.

The taps' span is a copy of the pump's current through rppd matched to R1, so the difference
reads Icp R1 Kvco. The product (434) comes from the model bench at typical: it is the product
that puts the lock point's bandwidth at 1.13 MHz, the geometric middle of 0.8 to 1.6 MHz, with
the taps' span ratio to Icp R1 and the ratio of Kvco at the taps to Kvco at the lock point as
measured there. The bench prints the product that its own corner would want as
``gain_product_aim``, beside the span (``cp_tap_span_v``) and its ratio to Icp R1 at code 3
(``cp_tap_span_ratio``).

The lock point's reach is the band's frequency at vdd/2 plus and minus half the spread, the
search's choice error and the drift over temperature (30.8 MHz). Bandwidth and peaking are taken
at the lock point, at both ends of the reach and at the middle of every step of the window's grid
that overlaps the reach, each with Kvco and Icp at its own control voltage. Icp comes from the
pump's pulsed runs at 0.3 V, at the lock voltage and at vdd - 0.3 V, on straight lines between
them. ``bandwidth_margin_pct`` is the least of bandwidth / 0.8 MHz - 1 and 1.6 MHz / bandwidth - 1
over those points. The logic's counts can come out a count away from the nearest ones, and at
ff_1v26_m40C the model's start-up took the next code down, so the margin is taken at
the bench's code and at the code of the model's start-up (``bandwidth_margin_bench_code_pct``,
``bandwidth_margin_model_code_pct``, with Icp scaled by the trim's ratios), and the row reads the
smaller.

Static phase and the sampler trim
---------------------------------

The monitor nulls the sampler with its trim while the loop runs at ratio 25 with the modulator
bypassed, so the trim must cancel the loop's static phase and the sampler's offset. The static
phase is fb's lead on ref_d at the PFD's pins where the PFD and pump leave no net charge. The
``pump_zero`` deck runs the PFD and pump, as the charge curve wires them, from their operating
point through one whole period with ref and fb edges together, at the lock voltage and at both
ends of the reach, at the curve's 10 ps step, and once more at the lock voltage at 5 ps.
The static phase is the cycle's charge over Icp at that voltage, plus the lag of the ref pin
behind the fb pin (the PFD's ref input carries the wide detector's delay chain as well, about 2 to
3 ps). A run whose last 0.5 ns still adds more than 0.01 fC fails the bench, because the pump has
not finished the cycle's charge. The run at the lock voltage is the charge curve's zero point.

``trim_spare_ps`` is, for each side, the trim's reach on that side (trim 16 to 31 delays fb, 16
to 0 advances it, both from the sampler deck) less the largest delay that the null asks of it
there, the static phase less the sampler's offset, over the three points. The smaller side is
printed.

We traced why the charge curve gave less zero-phase charge than the pump bench, on the bench's
decks run outside it at tt_1v20_27C and 0.637 V:

- Settling. After the curve's 1.3 ns points the replica amplifier needs more than ten cycles to
  recover. With the large points first, the zero point read +0.81 fC, and held at zero for six
  cycles it still read +0.93 fC, against +1.09 fC from the operating point, where the first cycle
  is within 0.01 fC of the twelfth. The curve now runs outward from the smallest phases (+0.1,
  -0.1, +0.3, -0.3, +1.3, -1.3 ns), and its zero point is the static run at the lock voltage.
- Step. The zero-phase charge read +1.02, +1.09 and +1.11 fC at 20, 10 and 5 ps (1.5 ps of phase
  from 20 to 5 ps). At ss_1v14_105C it read +0.545, +0.553 and +0.555 fC at 10, 5 and 2.5 ps.
- Drivers and loads. With the kit-cell drivers of the pump bench (a mux behind an inverter) the
  zero-phase charge at 0.6 V and a 20 ps step read +0.55 fC against +0.93 fC with this bench's
  drivers, and a flip-flop's clock on ref as a load took it to -0.94 and +0.21 fC. Referred to the
  pins' crossings the four arrangements give 2.6 to 14.3 ps, because the edges' slopes differ, so
  the figure holds for this bench's drivers only.
- Length. At ss_1v14_105C the UP pulse's charge still came in 1.5 to 2 ns after the edge, and
  with the pump's cascoded DN sources at 0.37 V at typical the charge moved from -0.17 fC at 3 ns
  to +0.18 fC at 8 ns after the edge. So every run takes a whole period.

The bench prints the static phase at each point, the worst with its sign
(``static_phase_worst_ps``), the pin offset, the change of the static phase at the lock voltage
from the 10 ps step to 5 ps (``static_step_change_ps``), and the largest charge of any run's last
0.5 ns (``static_tail_fc``).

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
cp_tap_v_K                           taps         operating point of vcp at taps 00, 01 and 10, pump at code 3
                                                  and held
cp_preset_kohm, lf_rsw_kohm          preset       AC impedance at vcp with preset high, fitted with C1, C2, R3
                                                  and C3 of the filter held
lf_r1_kohm to lf_c3_pf               filter       AC fit of the five-element filter
div_latency_ns, div_high_ns          divider      hydex_div at 3.117 GHz, ratio 25, released from reset. Latency
                                                  of the steady fb train behind the release, modulo one period
cp_q_points, cp_q_ps_K, cp_q_fc_K,  pump_curve,  charge a reference cycle at seven phases of fb against ref
cp_q_code                            pump_zero    (-1.3 to +1.3 ns) at the lock voltage and the chosen code,
                                                  each held two cycles and read in the second, smallest
                                                  first, at a 10 ps step. Each phase is fb less ref at the
                                                  PFD's pins. The zero point is the static run's. vcp is held
                                                  through about 100 ohm and 0.3 pF. The model scales the curve
                                                  by the trim ratio of the code in use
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
Icarus as the logic testbench does, and runs these cases two at a time:

- ``relock``: enable, lock, then eight outages of the reference. Outage k lasts 2 µs plus
  k (1 ns + 40 ps), so the return steps through the reference period and through the VCO cycle.
  ``relock_us`` is the worst time from the first returning edge to lock, with band and trim
  held.
- ``relock_spread``: the same with SPREAD_EN set in the enable write.
- ``position0`` to ``position4``: the relock case with two outages on each band position's table,
  once with the spread off and once (``_spread``) with SPREAD_EN set at enable.
- ``monitor``: enable, lock, spread on, monitor_start at the triangle's trough, and the six
  accumulators read over APB once monitor_done is set.

The sequencer starts the spread only once lock is set, so the runs with the spread on give the
same lock time as those with it off, and they differ from the relocks on. The runs with the
spread on also record the widest UP or DN pulse of the model's PFD, reset included, while lock
is set and the reference runs (from each lock to the low half that starts an outage, and 4 µs
after the last relock), about 1,500 pulses a band position and 4,500 on the measured table.
``wide_margin_ns`` is the transistor PFD's wide delay less the widest of them. ``lock_us`` and
``relock_us`` are the worse of ``lock_us_spread_off`` and ``lock_us_spread_on``, and of the two
relock figures, each the worst over the measured table and the five positions. The runs with the
spread on cost about 14 s of Icarus a corner.

``lock_us`` is the time from the enable write to the lock flag. ``monitor_error_db`` is the
largest difference between the monitor's abs(H) at 0.25, 0.5 and 1.5 MHz, fitted by
``model/fit.py``, and ``model/loop.py``'s abs(H) at that corner's loop: the filter fit, the pump
current at the code that the logic chose, ratio 25, and Kvco as the local slope of the locked
band's curve at 3.125 GHz. A run that fails, a monitor capture refused on a trim rail or a fit that
is refused leaves its figure out, and the bench then exits non-zero after printing the others.

Results
-------

Model bench on the schematic (``signoff sim signoff/hydex.toml model --corner C``) with the gain
product at 434, on the pump with cascoded DN sources and the current-fed preset taps as they stood
in the working tree, two bench runs at a time. Every figure comes from the real-number model with
parameters from schematic decks, with the real RTL.

================================  ==============  ==============  ==============  ===================
Figure                            tt_1v20_27C     ss_1v14_105C    ff_1v26_m40C    Limit
================================  ==============  ==============  ==============  ===================
lock_us, spread off and on        33.56 µs        33.56 µs        33.62 µs        at most 40
relock_us, spread off             3.601 µs        3.601 µs        3.601 µs        at most 5
relock_us, spread on              3.601 µs        3.601 µs        3.601 µs        at most 5
count difference, code            19, 1           21, 0           16, 4
code of the model's start-up      1               0               3
gain_product_aim                  434             457             542
taps' span, ratio to Icp R1       0.483 V, 0.516  0.510 V, 0.516  0.455 V, 0.520
Kvco at lock, taps' mean          147.9, 148.2    149.7, 159.5    109.1, 136.0    MHz/V
bandwidth at the lock point       1.052 MHz       1.027 MHz       0.930 MHz
bandwidth over the reach          0.897 to 1.196  0.979 to 1.080  0.930 to 1.505  0.8 to 1.6 MHz
bandwidth_margin_pct              12.2            22.4            6.3             at least 15
peaking_db                        1.37 dB         1.12 dB         1.60 dB         at most 2
icp_window_low_pct, high_pct      96.5, 99.2      92.5, 97.9      99.4, 99.6      at least 95
static phase at the lock point    +4.7 ps         +10.6 ps        +3.5 ps
static phase at the reach's top   +11.7 ps        +17.2 ps        +10.7 ps
static phase at the reach's foot  fails its tail  fails its tail  fails its tail
static_step_change_ps             0.37            0.04            0.65
trim reach early, late            44.3, 40.9 ps   45.7, 41.9 ps   44.4, 40.2 ps
trim_spare_ps                     no figure       no figure       no figure       at least 5
pfd_wide_ns, wide_pulse_ns        2.32, 1.10      3.24, 1.30      1.70, 1.13
wide_margin_ns                    1.22 ns         1.94 ns         0.57 ns         at least 0.3
monitor_trim, monitor_error_db    18, 0.11 dB     20, 0.24 dB     17, 0.29 dB     at most 1.5
cpu_s                             329 s           354 s           358 s
================================  ==============  ==============  ==============  ===================

Notes on these figures:

- At the foot of the reach (0.37 to 0.38 V) the static run fails its tail check at every corner.
  The UP path's hold switch is a PMOS with its gate at 0 V, which conducts weakly with its source
  near 0.4 V, so the UP charge left between the two UP switches reaches vcp over more than a
  period. At tt_1v20_27C and 0.368 V that node sat at 0.44 V 1.5 ns after the edge and still
  9 mV above vcp 7.4 ns after it, and 30 nA still flowed into vcp at the end of the run. The late
  side of the trim, which the reach's top sets, keeps 30.1, 24.2 and 31.3 ps at tt_1v20_27C,
  ss_1v14_105C and ff_1v26_m40C.
- The count difference read 19 against a continuous 18.3 at tt_1v20_27C, and with the trim's
  2-unit step the lock point landed 7% below the aim.
  With a gain product of 441 on the same cells the step took code 2 and the margin was 20.2%.
- At ff_1v26_m40C Kvco runs from 109 to 177 MHz/V over the reach, 1.6 times, while the window
  with 15% to either edge holds 1.5 times, so no gain product meets the margin there. At
  ss_1v14_105C the taps' mean is 6.6% steeper than the lock point, so the step chose a lower code.
- Lock and relock with the spread on matched the figures with it off within 0.5 ns, because the
  spread starts only once lock is set and the modulator is cleared through the outage.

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
- The bench takes 330 to 460 s of CPU a corner on this machine. The static runs (about 25 s) and
  the runs with the spread on (about 14 s of Icarus) are new, and the charge curve runs two cycles
  fewer.
- The model's pump does not follow vcp inside the window, and the static phase is measured only
  with this bench's drivers of the PFD.
