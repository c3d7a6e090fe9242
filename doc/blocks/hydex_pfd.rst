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

The wide flag is raised for a reference cycle in which UP or DN was high for more than
about 1.9 ns. The OR of the two flip-flop outputs runs through a 1.9 ns chain of kit
delay cells, and an AND of the chain's input and output (det) clocks a flip-flop
(seen). An output register clocked by ref delayed by about 0.85 ns takes seen OR det,
and seen is cleared just after. The delay gives a DN pulse that ends at the ref edge
time to be judged. The logic samples wide on the following ref edge, and it clears on
the next cycle with no wide pulse. A pulse still running at the sampling time (a
slipping cycle) keeps the flag up through det.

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
wide     output     high for the cycle after a pulse over about 1.9 ns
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

The table below is from the earlier cell (two inv_2 on each side and a
dlygate4sd1_1 in the reset) and has not been rerun for the present one.

From the schematic, bench pfd, corner tt_1v20_27C. ref and fb come from pulse
sources behind 50 Ohm and kit inverters and a kit multiplexer, which shifts fb in a
single cycle by -2.5 ns to +2.5 ns. The outputs drive hydex_cp with hydex_lf, and wide
drives a kit flip-flop clocked by ref. Widths are read at vdd/2 with a 50 ps step, so
the widths and the gains near zero carry a few picoseconds of error.

=================================================  ===========
Figure                                             Value
=================================================  ===========
Reset pulse (rst_b low)                            472 ps
Minimum UP pulse, minimum DN pulse                 506 ps, 546 ps
UP rises after DN at zero phase error              50 ps
Crossing skew of up against upb                    20 ps
Largest error of UP - DN against the shift         26 ps
Gain (UP - DN over shift) at +-10 ps, +-30 ps      0.56, 1.22
UP pulse flagged by wide (shift +2 ns)             2.48 ns
UP pulse not flagged (shift +1 ns)                 1.46 ns
wide_ok (flags 2.5 ns, passes 1.5 ns, both sides)  1
CPU time of the bench                              about 10 min
=================================================  ===========

Not done
--------

- The pfd bench has not been rerun on the present cell, and it still takes about
  10 minutes.
- The reset keeps a 30 ps buffer. A hand run without any delay also gave full pulses
  at tt, but the margin of the kit flip-flop's reset has not been checked at the fast
  corner, so the buffer stays.
- The wide detector is unchanged (six delay cells, three flip-flops).
- The gains near zero need a finer time step before they can show the dead zone to
  better than about 20%.
- The wide threshold follows the delay cells over corners. Corners, supply and
  temperature extremes have not been run.
- The bench takes about 10 minutes.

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
