hydex_pfd
=========

Design
------

The detector is the usual tri-state pair of kit flip-flops (sg13g2_dfrbp_1, D tied
high), clocked by ref and fb and reset together through a NAND2 and one sg13g2_buf_1
(about 30 ps). The kit flip-flop needs a delay in its reset, so that both outputs
reach a full pulse before they are cleared. Most of the reset pulse (about 390 ps)
is the flip-flop's own reset-to-output time, so the minimum UP and DN pulses are
about 435 ps.

Each output pair is built from one flip-flop output. The true side passes an inverter
and the complement side passes an always-on transmission gate of similar delay, then
both go through equal drivers. A weak cross-coupled pair across the two outputs pulls
their crossings together for the steering switches of hydex_cp.

The drivers are sized for their loads. up and upb drive 12 um PMOS switches through
sg13g2_inv_2, and their transmission gate is 0.84 um so that upb keeps within 6 ps
of up. dn and dnb drive 4 um NMOS switches through inverters of 0.84/0.56 um (about
0.4 of an inv_2). Larger UP drivers were slower, because the weak flip-flop output
then drives a larger first stage.

The wide flag is raised for a reference cycle in which UP or DN was high for longer than
the wide delay (2.39 ns at typical, 3.27 ns at ss_1v14_105C and 1.77 ns at
ff_1v26_m40C). The OR of the two flip-flop outputs runs through a chain of six
sg13g2_dlygate4sd3_1 and one sg13g2_dlygate4sd2_1, and an AND of the chain's input and
output (det) clocks a flip-flop (seen). An output register clocked by ref delayed by about
1.3 ns takes seen OR det, and seen is cleared just after. The logic samples wide on the
following ref edge, and it clears on the next cycle with no wide pulse. A pulse still
running at the sampling time (a slipping cycle) keeps the flag up through det.

The register's delay is set by DN pulses. A DN pulse ends about 0.8 ns after the ref edge
that resets it (at typical), and one just over the wide delay raises det only at its end,
so seen is set about 0.2 ns later still. The register must come after that. An UP pulse
starts at the ref edge and sets seen one wide delay later, after the clear, so it is taken
one cycle later. The wide delay must therefore outlast the clear at every corner.

Wide delay
----------

The longest normal pulse in lock comes from the modulator. The divider's phase, summed
over the ratio less its mean, is the second difference of the third accumulator's residue,
e3[n] - 2 e3[n-1] + e3[n-2] with e3 between 0 and 1, so it stays within 2 VCO periods of
its mean on either side. The longest VCO period, at the trough of the spread (ratio
24.875), is 8 ns / 24.875 = 321.6 ps, so the excursion is under 643 ps. The RTL's spread
profile and modulator, dither on, ran 40,000 fb cycles in Icarus and reached 1.995 periods
(641.6 ps) from the mean.

The largest normal pulse is that excursion plus the reset pulse, the lag behind the
spread's ramp and the static phase. We size the wide delay to clear it by at least 0.3 ns
at every corner, while staying well inside the reference period at ss_1v14_105C. An earlier
estimate put the excursion at 0.93 ns, and the delay also clears that by about 0.5 ns at
ff_1v26_m40C before the ramp lag.

Ports
-----

=======  =========  ==========================================================
Port     Direction  Function
=======  =========  ==========================================================
vdd      supply     1.2 V
vss      supply     ground
ref      input      delayed reference ref_d, CMOS, 125 MHz
fb       input      divider output, CMOS, high for at least 1 ns
up upb   output     UP pair to hydex_cp, up high while pumping up
dn dnb   output     DN pair to hydex_cp, dn high while pumping down
wide     output     high for the cycle after a pulse over the wide delay
=======  =========  ==========================================================

Results
-------

From the schematic, hand run at tt_1v20_27C with a 20 ps step: ref and fb aligned
through 50 Ohm and sg13g2_inv_2, hydex_pfd into hydex_cp at trim code 3, vcp held at
0.6 V behind 200 Ohm of rppd. These figures are for the present cell.

====================================================  ==================
Figure                                                Value
====================================================  ==================
up/upb crossing after dn/dnb crossing, rise and fall  4.0 ps, -4.1 ps
Minimum UP pulse, minimum DN pulse (vdd/2)            434 ps, 434 ps
Reset pulse (rst_b low)                               392 ps
Charge a cycle at zero phase error                    +0.07 fC
====================================================  ==================

The same run on the earlier cell gave 24.9 ps and 11.5 ps of crossing skew, 494 ps
and 511 ps pulses and a 446 ps reset.

From the schematic, bench pfd (signoff sim). ref and fb come from pulse sources behind
50 Ohm and kit inverters and a kit multiplexer, which shifts fb in a single cycle by
-2.5 ns to +2.5 ns. The outputs drive hydex_cp with hydex_lf, and wide drives a kit
flip-flop clocked by ref. Widths are read at 0.6 V with a 50 ps step, so the widths and
the gains near zero carry a few picoseconds of error.

The wide delay is det's rise after the rise of the flip-flop outputs' OR, in a cycle with
fb 3.4 ns late. Four more cycles put a pulse 0.15 ns over and under the delay on UP and on
DN, each shift set from the OR's width at the ends of the sweep. The DN pulse over the
delay is the latest that can set seen before the register, and its slack to the register's
clock is taken back to a pulse exactly at the delay. The clear margin is the time from the end of seen's clear to det's rise in the
UP pulse over the delay.

==============================================  ============  ============  ============
Figure                                          tt_1v20_27C   ss_1v14_105C  ff_1v26_m40C
==============================================  ============  ============  ============
Reset pulse (rst_b low)                         412 ps        571 ps        307 ps
Minimum UP pulse, minimum DN pulse              442, 464 ps   606, 632 ps   343, 357 ps
UP rises after DN at zero phase error           20 ps         32 ps         17 ps
Crossing skew of up against upb                 2.7 ps        8.3 ps        10.3 ps
Largest error of UP - DN against the shift      19 ps         19 ps         22 ps
Gain at +-10 ps, +-30 ps                        1.00, 1.04    0.77, 0.90    0.67, 1.01
Wide delay, pfd_wide_ns                         2.39 ns       3.27 ns       1.77 ns
UP pulse flagged, passed                        2.55, 2.24    3.42, 3.12    1.92, 1.61
DN pulse flagged, passed                        2.54, 2.24    3.43, 3.12    1.92, 1.63
Register slack at the delay, pfd_wide_slack_ps  349 ps        479 ps        256 ps
Clear margin, pfd_wide_clear_ps                 946 ps        1285 ps       723 ps
wide_ok                                         1             1             1
Wall time of the bench, one thread              5 min 25 s    5 min 47 s    3 min 36 s
==============================================  ============  ============  ============

wide_ok is 1 when the long pulse and both pulses over the delay are flagged, both pulses
under it pass, and the flag is low in the cycle after each of these and after every pulse
of the sweep. The slack leaves out the OR gate before the register and its setup time.

With the mean of the minimum UP and DN pulses as the reset, the delay clears the modulator's
excursion and the reset by 1.30, 2.01 and 0.78 ns at tt_1v20_27C, ss_1v14_105C and
ff_1v26_m40C, before the ramp lag and the static phase. With the earlier chain (five
dlygate4sd3_1 and one dlygate4sd1_1) the model bench read 1.93, 2.69 and 1.42 ns, which
cleared the same sum by 0.85, 1.43 and 0.46 ns on its own reset figures.

At typical the bench on the earlier cell gave a 412 ps reset, 442 and 464 ps pulses and a
50.9 ps linearity error (at a shift of -1 ns). fb was then high for 1.44 ns. It is now high
for 1 ns, so the shifted edge can reach +3.5 ns without a glitch at the multiplexer.

Not done
--------

- The reset keeps a 30 ps buffer. A hand run without any delay also gave full pulses
  at tt, but the margin of the kit flip-flop's reset has not been checked at the fast
  corner, so the buffer stays.
- The gains near zero need a finer time step before they can show the dead zone to
  better than about 20%.
- The wide delay follows the delay cells over the corners. Supply and temperature
  extremes beyond the three corners have not been run.
- The ramp lag and the static phase that complete the largest normal pulse come from the
  model bench, which prints the margin from a locked run with the spread on.

Failures met
------------

- The bench's ref multiplexer had both data inputs switching while the fb multiplexer
  had one, which delayed ref by about 19 ps against fb. Part of the charge at zero
  phase error reported earlier came from this. Both multiplexers now have A1 held low.
- The charge at zero phase error depends on the time step. A 50 ps step gave
  +1.7 fC where 20 ps and 10 ps gave +0.18 fC and +0.21 fC in the same hand run.

- Sampling the wide flag on ref itself lost DN pulses of 2.0 to 2.6 ns. det rose at the
  ref edge, missed the register and was then cleared with seen. The register now
  samples on ref delayed by about 0.85 ns.
- At 0.85 ns the register still came too early for a DN pulse just over the wide delay.
  Such a pulse ends about 0.8 ns after the ref edge and raises det only at its end, so a DN
  pulse 0.15 ns over the delay set seen 35 ps after the register's clock at typical, and
  the clear that follows then removed it. The pulse was never flagged. This does not
  depend on the chain's length, so the earlier cell had the same blind band above its
  delay (by that reasoning, not run). Two more delay cells now put the register at about
  1.3 ns, and the bench checks a DN pulse 0.15 ns over the delay at every corner.
