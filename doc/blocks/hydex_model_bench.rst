Model bench
===========

Design
------

The model bench (``python3 benches/model.py``, bench ``model``) measures every parameter of the
real-number models on transistor decks at the corner, writes them to ``model_params.txt`` in the
run folder, closes the models around the real RTL in Icarus and prints the model rows. Every deck
includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. At most two ngspice runs go at once, each
with one thread, and the bench prints its whole CPU time (ngspice, Icarus and its own) as
``cpu_s``.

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
vco_points, vco_v_K, vco_ghz_B_K     vco          tuning points and the tank fit below
dline_delay0_ps, dline_lsb_ps,       dline        codes 0, 8, 16, 24, 31, 32, 33, 40, 48, 56 and 63 from the pad
dline_inl_lsb                                     buffer, loaded by the sampler and the PFD's ref pin. End-point
                                                  LSB, and the parabolic bow fitted to the other codes
sampler_offset_ps                    sampler      lead of fb at which the decision flips at trim 16, by nine
                                                  bisection runs over ±100 ps (0.4 ps bracket)
sampler_trim_ps                      sampler      delay of the fb edge buffer at trims 0, 16 and 31, (d31 - d0)/31
sampler_clk_q_ps                     sampler      strobe to q at a lead of 100 ps
sampler_aperture_ps                  sampler      lead window in which regeneration (time constant from the
                                                  bisection runs) outlasts one reference period less clk_q
sampler_sigma_ps                     sampler      .noise of the sampler's reference node over the fb slope at
                                                  the comparator input
pfd_reset_ps                         pfd          UP and DN width with coincident ref and fb
pfd_wide_ns, pfd_wide_sample_ns      pfd          delay chain of the wide detector, ref to the wide register's
                                                  clock, with the seen latch set by a 3 ns pulse
icp_ua, icp_trim_K                   pump         fb 0.2 ns early and late at codes 0, 3, 7 and the chosen code.
                                                  The other codes lie on straight lines between those
cp_mismatch_pct                      pump         sum of the early and late charges less the leakage
cp_leak_na                           pump_static  the larger of idle and hold, with vcp at the lock voltage
cp_headroom_v                        pump_low,    pulsed Icp at the chosen code with vcp at 0.3 V and at
                                     pump_high    vdd - 0.3 V. The window's margin (0.3 V) is written, and
                                                  the droop at both ends is printed, not modelled
cp_tap_v_K                           preset       operating point of vcp at taps 00, 01 and 10
cp_preset_kohm, lf_rsw_kohm          preset       AC impedance at vcp with preset high, fitted with C1, C2, R3
                                                  and C3 of the filter held
lf_r1_kohm to lf_c3_pf               filter       AC fit of the five-element filter
div_latency_ns, div_high_ns          divider      hydex_div at 3.117 GHz, ratio 25, released from reset. Latency
                                                  of the steady fb train behind the release, modulo one period
cp_q_points                          none         0, the pump's own pulses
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
bank bit b_k and the varactors' part g. g is free at every control voltage of the chosen band and
zero at vdd/2, and the whole set is one linear least-squares fit in 1/f^2. The chosen band's row
of the table is its measurement, and the fit's largest error over every measured point is printed
as ``vco_table_fit_error_mhz``. The table's control voltages are those of the chosen band, so the
model's Kvco is the slope between measured points there.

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

Model bench on the schematic (``signoff sim signoff/hydex.toml model --corner C``), so every
figure below comes from the real-number model with parameters from schematic decks. The model
runs the real RTL of this landing.

=============================  ====================  ====================  ==========================
Figure                         tt_1v20_27C           ff_1v26_m40C          Limit
=============================  ====================  ====================  ==========================
lock_us                        29.35 µs              29.35 µs              at most 40
relock_us (worst of 8)         3.601 µs              3.601 µs              at most 5
bandwidth_mhz                  1.528 MHz             0.918 MHz             0.8 to 1.6
peaking_db                     1.18 dB               1.61 dB               at most 2
monitor_error_db               1.35 dB               0.54 dB               at most 1.5
spread_peak_pct                0.502%                0.503%                0.45 to 0.55 (stretch)
band, icp code (bench, logic)  16, 4 and 16, 4       10, 4 and 10, 5
cpu_s                          810 s                 683 s
=============================  ====================  ====================  ==========================

Parameters measured at the two corners:

===========================  ============  ============
Parameter                    tt_1v20_27C   ff_1v26_m40C
===========================  ============  ============
dline_lsb_ps                 2.356         1.845
dline_inl_lsb                0.007         0.246
sampler_offset_ps            -5.3          14.3
sampler_trim_ps              1.58          1.43
sampler_clk_q_ps             131           91
pfd_reset_ps                 431           314
pfd_wide_ns                  1.92          1.40
icp_ua (code 3)              81.8          89.3
cp_mismatch_pct              0.38          0.42
Icp at 0.3 V, vdd - 0.3 V    90%, 100%     89%, 101%
div_latency_ns               1.08          0.89
vco_start_ns                 10.2          6.3
vco_table_fit_error_mhz      2.9           0.9
===========================  ============  ============

At ss_1v14_105C the bench stops at the divider deck: hydex_div counts 24 input cycles, not 25, at
3.117 GHz, which is the loss of the CML cells' modulus that the divider bench shows at that
corner. So no parameter file and no model figure exist for ss yet. The decks that ran there gave an
LSB of 3.18 ps, a PFD reset of 613 ps, a wide threshold of 2.69 ns, an oscillator start of 29 ns and
a sampler offset of -38.9 ps against a trim of 1.77 ps a step. The trim reaches about 27 ps each way
from code 16, so the monitor's null would end on a rail at ss.

Notes on these figures:

- lock_us and relock_us are the same at both corners because the sequencer's fixed waits and the
  lock detector's counts set them. Every return phase relocked within 1 ns of the others.
- At ff the logic's gain step chose icp code 5 where the bench's own emulation of it chose 4. The
  monitor's model loop takes the logic's code. Bandwidth and peaking take the bench's code.
- monitor_error_db comes mostly from the 1.5 MHz tone (measured -4.21 dB against -2.86 dB at
  typical). The fitted C3 is 1.64 pF against the plan's 0.9 pF, so the loop is further from the
  second-order form that model/fit.py fits than the monitor's own notes assumed.
- The CPU time is over the 10 minutes aimed at. At typical the pulsed pump runs took 154 s (four
  codes) and 74 s (window ends), the sampler 97 s, the divider 77 s, the oscillator points about
  200 s and the two Icarus runs about 100 s, with eight helpers sharing the machine.

Not done
--------

- The band's position is not swept across one step, so lock and relock are run at the band
  and lock point of this corner only.
- The pump's charge-versus-phase curve is not measured, so the model uses the pump's own pulses
  (``cp_q_points 0``).
- sampler_sigma_ps holds the noise of the sampler's reference node only, not the comparator's own
  noise during regeneration. ngspice has no noise in transient, so this is an estimate.
- The monitor's figure is one capture with one sampler seed.
