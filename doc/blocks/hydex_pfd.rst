hydex_pfd
=========

Design
------

The detector is the usual tri-state pair of kit flip-flops (sg13g2_dfrbp_1, D tied
high), clocked by ref and fb and reset together through a NAND2 and one
sg13g2_dlygate4sd1_1 (about 130 ps, 150 ps with the NAND). The kit flip-flop needs
this delay, so that both outputs reach a full pulse before they are cleared. Its
reset-to-output time adds to it, so the reset pulse is about 470 ps long and the
minimum UP and DN pulses are about 0.5 ns.

Each output pair is built from one flip-flop output. The true side passes an inverter
and the complement side passes an always-on transmission gate of similar delay, then
both go through equal sg13g2_inv_2 drivers. A weak cross-coupled pair across the two
outputs pulls their crossings together for the steering switches of hydex_cp.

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

- UP starts about 50 ps after DN because up and upb drive 12 um PMOS switches and dn
  and dnb 4 um NMOS ones. With the pump this gives -2.7 fC a cycle at zero phase
  error (hydex_cp note). Larger drivers on the UP side should remove most of it. This
  has not been tried yet.
- The gains near zero need a finer time step before they can show the dead zone to
  better than about 20%.
- The wide threshold follows the delay cells over corners. Corners, supply and
  temperature extremes have not been run.
- The bench takes about 10 minutes.

Failures met
------------

- Sampling the wide flag on ref itself lost DN pulses of 2.0 to 2.6 ns. det rose at the
  ref edge, missed the register and was then cleared with seen. The register now
  samples on ref delayed by about 0.85 ns.
