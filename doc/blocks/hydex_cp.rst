hydex_cp
========

Design
------

The pump steers two always-on current sources. The UP source feeds vcp or a dummy
node through PMOS switches driven by upb and up, and the DN source does the same
through NMOS switches driven by dn and dnb. Because the sources never turn off and
their drains never leave the vcp level, they do not collapse between pulses.

The replica amplifier holds the dummy at vcp. While both currents are steered to the
dummy, the dummy takes Iup - Idn, and the amplifier moves the gate of every UP source
(vgp) until the dummy sits at vcp. This sets Iup equal to Idn at the present vcp, so
the channel-length modulation of the sources (about 17% over the window for a single
1 um device) no longer shows up as a mismatch. The amplifier is an NMOS pair with a
PMOS mirror load and a unit tail that runs into triode at the bottom of the window,
so it keeps its sign and most of its gain from 0.3 V to vdd - 0.3 V. Its output is
compensated by 10 kOhm and 8 pF to vdd, and the dummy carries 2 pF.

Note that the amplifier balances the dummy's average charge. In lock the net charge
into vcp is zero, so this is the same as Iup = Idn. During acquisition, long one-sided
pulses pull the dummy and shift Iup for a few hundred nanoseconds in the direction of
the correction.

The 20 uA that hydex_bias sinks from i_cp flows in a diode of 7 PMOS units (2.86 uA
each). A 7-unit copy feeds an NMOS diode that sets vbn for the DN sources. Each side
has a base of 20 units and three trim groups of 2, 4 and 8 units, switched at the gate.
Every switch path has two devices in series (the hold switch, or an always-on match
on the dummy side), so a source sees the same drop whichever way it is steered.

hold opens the series switches to vcp and closes a parallel path to the dummy, so both
currents go to the dummy and vcp only holds.

Preset
------

preset connects vcp through a transmission gate to one tap of a 2.4 kOhm rppd ladder
(7:5:5:7 units of 100 Ohm), and hydex_lf shorts R1 at the same time. C1 therefore sees
the tap through about 0.5 kOhm of ladder (0.6 kOhm at vdd/2) and two switches, and a tap
change settles within 0.5 us. The gain step reads Kvco between the high and the low tap,
so we hold each tap to 2 mV of its final value, which is 0.8% of the 0.5 V span and a
tenth of one pump trim step. The largest step is the 0.5 V from the high to the low tap.

The ladder takes 0.4 mA to 0.6 mA while preset is high, so its top switch (64 um PMOS) opens
outside preset and the idle ladder rests at vss through the bottom switch (32 um NMOS),
which is always on. The end switches are wide because they sit in series with the
ladder and shrink the span between the taps. Each tap switch is wide on the side that
conducts at its own tap: a 48 um PMOS at the high tap, a 32 um NMOS at the low tap, and
8 um with 16 um at vdd/2, where neither side has much overdrive.

Trim code
---------

Icp = (20 + 2 icp) x 2.857 uA, with icp = 4 icp2 + 2 icp1 + icp0.

====  =========  ================
icp   Icp (uA)   ratio to 75 uA
====  =========  ================
0     57.1       0.76
1     62.9       0.84
2     68.6       0.91
3     74.3       0.99 (default)
4     80.0       1.07
5     85.7       1.14
6     91.4       1.22
7     97.1       1.30
====  =========  ================

The figures above are the mirror ratios. The measured current at code 3 is higher
(78.5 uA at vcp = 0.6 V) because the DN sources sit at a larger drain voltage than
their diode.

Ports
-----

=======  =========  ==========================================================
Port     Direction  Function
=======  =========  ==========================================================
vdd      supply     1.2 V
vss      supply     ground
i_cp     input      20 uA sunk by hydex_bias, into a diode-connected PMOS
up upb   input      UP steering pair from hydex_pfd
dn dnb   input      DN steering pair from hydex_pfd
vcp      output     pump output into hydex_lf
hold     input      high steers both currents to the dummy
preset   input      high ties vcp to the selected ladder tap
tap0     input      tap select, with tap1: 00 vdd/2, 01 vdd/2 + 0.25 V,
tap1     input      10 vdd/2 - 0.25 V, 11 vdd/2
icp0-2   input      trim code, icp2 is the MSB
=======  =========  ==========================================================

Results
-------

From the schematic, testbench ``cp`` (signoff sim), trim code 3, pump driven by
hydex_pfd. Up and down currents come from the extra charge of one cycle shifted by
1 ns, with vcp held by a source behind 200 Ohm of rppd. A second pump drives a
hydex_lf with preset high. The preset voltages are its operating points at vctrl,
and the tap run steps the select through kit buffers from vdd/2 to the high tap at
0.1 us and to the low tap at 1.1 us, with the clocks at rest. The settling time is
the last crossing of the operating point less 2 mV (high) or plus 2 mV (low).

==========================================  ====================  ====================  ====================
Figure                                      tt_1v20_27C           ss_1v14_105C          ff_1v26_m40C
==========================================  ====================  ====================  ====================
Tap settling, vdd/2 to high (0.25 V)        0.326 us              0.428 us              0.248 us
Tap settling, high to low (0.5 V)           0.353 us              0.457 us              0.275 us
Preset 00, 01, 10 (V)                       0.597, 0.842, 0.353   0.567, 0.798, 0.336   0.629, 0.886, 0.371
Span between the taps over vdd              0.4077                0.4059                0.4092
Ladder current while preset is high         left out              425 uA                572 uA
Mismatch, worst over 0.3 V to vdd - 0.3 V   1.27%                 1.64%                 2.97%
Iup, Idn at vcp = 0.6 V                     78.7, 79.3 uA         60.3, 60.8 uA         104.4, 103.6 uA
Iup over the window                         71.3 to 79.2 uA       55.5 to 60.5 uA       93.3 to 106.2 uA
Idn over the window                         71.8 to 79.3 uA       56.4 to 60.8 uA       92.3 to 104.9 uA
Charge at zero phase error, 0.6 V           -1.30 fC              -1.83 fC              -0.78 fC
static_phase_ps                             -16.5 ps              -30.3 ps              -7.5 ps
Leakage into vcp in hold, worst of 3        0.31 nA               1.42 nA               3.28 nA
CPU time of the testbench                   12 min 46 s           13 min 53 s           12 min 22 s
==========================================  ====================  ====================  ====================

The figures at the three corners come from three separate runs. The run at
tt_1v20_27C came before C2 in hydex_lf was drawn 75 fF smaller, and with an earlier
form of the testbench whose ladder current compared two operating points in which the
floating vcp moved the pump as well, so that figure is left out.

Not done
--------

- Mismatch samples have not been run.
- The ladder taps are ratios of vdd, so the +-0.25 V steps scale with the supply. The
  end switches shrink the span between the taps by about 2% at every corner, so the
  gain step must take the span from this testbench rather than from the unit count.
- The static phase at 0.6 V is -16.5 ps at tt_1v20_27C and -30.3 ps at ss_1v14_105C, over
  the specification's stretch row of 10 ps. It has not been traced yet.
- The mismatch reaches 2.97% at ff_1v26_m40C, just inside the 3% of cp_mismatch.
- The testbench takes 13 to 14 minutes, far over the 1 minute planned for it. The
  operating point of the full deck needs gmin and source stepping at most levels.
- The loop stability of the replica amplifier has been seen only through the settled
  charge figures, with no step or AC check.
- The charge that preset's falling edge leaves on C1 has not been measured on its own.

Failures met
------------

- A plain replica buffer could not meet 3%, because a single 1 um source changes by
  about 17% over the window. The amplifier was moved to set the UP gate instead, so it
  matches the currents as well as holding the dummy.
- A tail-less amplifier pair lost its balance at high vcp, since its current grew
  about a hundredfold and the mirror's level fell far below vgp. A unit tail from vbn
  and a load of one UP unit keep the mirror level near vgp over the whole window.
- With 4 um PMOS steering switches, sp rose to within 0.1 V of vdd at vcp = 0.9 V.
  The switches are now 12 um wide.
- The ladder left floating outside preset made the operating point singular. Its
  bottom switch is now always on.
- Through a 24 kOhm ladder and R1 a tap crept in with a time constant of 1.7 us. R1 is
  now shorted during preset. A first ladder of 100 Ohm units with 8/16 um tap switches
  and a 16/32 um switch across R1 still took 0.57 us at ss_1v14_105C (hand run), because
  the body effect leaves the NMOS weak above 0.3 V. Each switch is now wide on the side
  that conducts at its tap.
