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
currents go to the dummy and vcp only holds. preset connects vcp through a
transmission gate to one tap of a 24 kOhm rppd ladder (7:5:5:7 units of 1 kOhm). The
ladder's top switch is open outside preset, so it draws nothing and rests at vss.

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

From the schematic, bench cp, corner tt_1v20_27C, trim code 3, pump driven by
hydex_pfd. Up and down currents come from the extra charge of one cycle shifted by
1 ns, with vcp held by a source behind 200 Ohm of rppd. The preset voltages are taken
at vctrl with hydex_lf as the load.

==============================================  ===============
Figure                                          Value
==============================================  ===============
Mismatch, worst over 0.3 V to vdd - 0.3 V       0.85%
Iup, Idn at vcp = 0.6 V                         78.5 uA, 78.6 uA
Iup over the window                             71.1 to 79.4 uA
Idn over the window                             71.7 to 79.6 uA
Charge per cycle at zero phase error, 0.6 V     -2.66 fC
Charge per cycle at zero phase error, worst     3.25 fC
Leakage into vcp in hold, worst of 3 levels     1.75 nA
Preset 00, 01, 10                               0.598, 0.844, 0.352 V
CPU time of the bench                           about 15 min
==============================================  ===============

These figures predate the present hydex_pfd. The charge at zero phase error was the
same as a static phase offset of about 34 ps in a loop at 78 uA. Part of it came
from the bench, whose ref multiplexer was slower than the fb one by about 19 ps, and
part from the 50 ps step, which is too coarse for this figure (see the hydex_pfd
note). The bench now matches the two multiplexers and prints static_phase_ps, the
charge at zero phase error at 0.6 V over the mean of Iup and Idn.

Not done
--------

- Corners, supply and temperature extremes, and mismatch samples have not been run.
- The ladder taps are ratios of vdd, so the +-0.25 V steps scale with the supply.
- The bench has not been rerun with the present hydex_pfd. Hand runs at a 20 ps step
  gave between -0.85 fC and +0.07 fC at 0.6 V depending on the settling and the
  input multiplexers, so the static phase is between about -11 ps and +1 ps and is
  not settled yet.
- The bench takes about 15 minutes, far over the 1 minute planned for it. The
  operating point of the full deck needs gmin and source stepping at most levels.
- The loop stability of the replica amplifier has been seen only through the settled
  charge figures, with no step or AC check.
- Power was not measured. The quiescent supply current of the pump alone was about
  125 uA in a DC check.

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
