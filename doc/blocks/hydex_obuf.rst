hydex_obuf
==========

Design
------

The output buffer is two CML stages with rppd loads. The tank's common mode (0.4 to
0.7 V) is too low for an NMOS pair, so each input is coupled through 200 fF of cap_cmim
and rebiased through 20 kΩ of rppd to vcm, about 0.88 V from a divider on vdd. The first
stage has 8 tail units into 500 Ω and the second 24 units into 250 Ω, which with the
serializer's 100 fF per side puts the output pole near 5 GHz. The tails are NMOS units
mirrored from a reference unit that carries 100 µA, and they run 0.71 mA and 2.23 mA at
typical because their drains sit lower than the reference's. The reference current is a 2:1 PMOS copy of the 50 µA
that hydex_bias sinks from the diode PMOS at i_buf. Because the tail current comes from
the constant-gm bias and the loads are rppd, the swing changes little between the
signoff corners.

Each input loads the tank with about 24 fF in parallel with about 10 kΩ at 3.125 GHz
(small-signal hand run, schematic).

Ports
-----

====== ===== ==========================================================
Port   Dir   Function
====== ===== ==========================================================
vdd    in    1.2 V supply
vss    in    ground
inp    in    VCO tank, tp
inn    in    VCO tank, tn
outp   out   to the serializer, in phase with inp
outn   out   to the serializer
i_buf  in    diode PMOS, hydex_bias sinks 50 µA from it
====== ===== ==========================================================

Results
-------

Testbench obuf (benches/obuf.sp), corner tt_1v20_27C, schematic. Two buffers run side
by side, each driven by a differential 3.125 GHz sine behind 150 Ω a side and loaded by
100 fF of cap_cmim a side. The first gets the smallest tank swing (0.4 V peak-to-peak a
side at 0.4 V common mode), the second the largest (1.0 V at 0.7 V). Both are biased by
a hydex_bias instance. Figures are taken over the last 16 cycles of 9.6 ns. The run takes
about 5 s of CPU.

========================================= ========= =========
Figure                                    Smallest  Largest
========================================= ========= =========
Output swing, single-ended peak-to-peak   465 mV    536 mV
Duty cycle of the differential output     49.88%    49.89%
Rise, 20 to 80% of the differential swing 60 ps
Fall, 80 to 20%                           60 ps
Power                                     3.77 mW   3.83 mW
========================================= ========= =========

Hand runs of the same testbench with the smallest tank swing (schematic):

============================ ======== ====== ======= ========
Case                         Swing    Duty   Rise    Power
============================ ======== ====== ======= ========
ss, wcs, 105 °C, 1.14 V      455 mV   49.86% 63 ps   3.51 mW
ff, bcs, -40 °C, 1.26 V      458 mV   49.89% 58 ps   4.06 mW
ss, bcs, -40 °C, 1.14 V      317 mV   49.89% 59 ps   2.75 mW
sf, wcs, -40 °C, 1.14 V      317 mV   49.87% 62 ps   2.37 mW
============================ ======== ====== ======= ========

The cold crossings at 1.14 V are the tightest for swing, because the constant-gm current
is lowest at cold. The duty cycle stays within 0.15% of half a period because the drive
is symmetric. Mismatch has not been run.

Failures met
------------

- The first tail reference (2 µm wide at 100 µA) had 0.63 V of Vgs, so the tails sat in
  their linear region and ran 30% short. The reference was widened to 6 µm, which
  lowers the gate to 0.49 V.
- A resistor-fed NMOS sink in place of hydex_bias starved the buffer at the slow corner
  (273 mV at ss, 105 °C, 1.14 V) because its current follows the rppd up instead of the
  constant-gm law. The testbench now uses hydex_bias itself.
- With 20 tail units in the output stage the cold crossings at 1.14 V gave 268 mV. The output
  stage now has 24 tail units (2.23 mA) into 250 Ω, which gives 317 mV there at 3.77 mW typical.

Not done
--------

- No mismatch run, so the duty cycle does not yet include offset.
- No .noise run for the jitter budget.
- The serializer input is modelled as 100 fF of cap_cmim a side and 15 fF of wire.
- Only tt_1v20_27C was run through signoff. The other cases are hand runs.
