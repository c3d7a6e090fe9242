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
each). A 7-unit copy feeds the NMOS reference, which sets vbn for the DN sources. Each side
has a base of 20 units and three trim groups of 2, 4 and 8 units, switched at the gate.
Every switch path has two devices in series (the hold switch, or an always-on match
on the dummy side), so a source sees the same drop whichever way it is steered.

The DN units (2 um by 1 um) share one cascode, and the reference diode has its own cascode
at the same current density, with vbn taken above it. Both cascode gates sit on vcas, which a
long diode (1 um by 8 um) fed by one PMOS unit sets so that the units' drains sit at 0.15 to
0.19 V. The units and the reference therefore sit within 15 mV of each other wherever vcp is,
and Idn keeps the mirror's ratio over the window. The cascode is narrow (15 um by 0.5 um), because its
drain is the node that the DN switches share, and charge held there moves between the dummy
and vcp at every switch. The DN switches are 8 um wide.

hold opens the series switches to vcp and closes a parallel path to the dummy, so both
currents go to the dummy and vcp only holds.

The preset taps are a cell of their own, hydex_preset, placed beside the pump on the same i_cp
and vcp nets.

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

The figures above are the mirror ratios. The measured current at code 3 is 77.8 uA
at vcp = 0.6 V at tt_1v20_27C. Note that the reference's PMOS copy works at 0.87 V from
source to drain, against 0.53 V on the diode that it mirrors.

Ports
-----

=======  =========  ==========================================================
Port     Direction  Function
=======  =========  ==========================================================
vdd      supply     1.2 V
vss      supply     ground
i_cp     input      20 uA sunk by hydex_bias, into a diode-connected PMOS whose gate
                    also sets hydex_preset's source
up upb   input      UP steering pair from hydex_pfd
dn dnb   input      DN steering pair from hydex_pfd
vcp      output     pump output into hydex_lf
hold     input      high steers both currents to the dummy
icp0-2   input      trim code, icp2 is the MSB
=======  =========  ==========================================================

Results
-------

From the schematic, testbench ``cp`` (signoff sim), trim code 3, pump driven by hydex_pfd, vcp
held by a source behind 200 Ohm of rppd. Up and down currents come from the extra charge of one
cycle shifted by 1 ns, late or early, at a 10 ps step. The window figures are the mean of Iup
and Idn at 0.3 V and at vdd - 0.3 V over the same mean at 0.6 V, as the model bench takes them
against its lock voltage. The mismatch is the largest |Iup - Idn| over their mean across the
five levels.

The static phase is the offset of fb from ref, read at the PFD's inputs, at which the pump's
charge in a cycle is zero. fb keeps the same offset in every cycle, as in a settled loop, and the
zero comes from two offsets, none and one guessed from the charge. It is found at a 10 ps step,
and the step is halved until the figure moves by less than 0.5 ps. Every level kept 5 ps. A
positive figure means that the loop settles with fb late. With the sources aligned, the ref input
lags the fb input by 13 ps at tt_1v20_27C (20 ps at ss_1v14_105C, 9 ps at ff_1v26_m40C) because
of its extra load, and the figures include that.

=========================================  ================  ================  ================
Figure                                     tt_1v20_27C       ss_1v14_105C      ff_1v26_m40C
=========================================  ================  ================  ================
Iup, Idn at 0.3 V (uA)                     75.44, 76.99      58.48, 59.71      97.98, 99.81
Iup, Idn at 0.45 V (uA)                    77.11, 77.96      60.32, 61.10      99.81, 100.72
Iup, Idn at 0.6 V (uA)                     77.73, 77.89      60.79, 61.08      100.49, 100.52
Iup, Idn at 0.75 V (uA)                    77.92, 77.41      60.87, 60.64      101.14, 100.06
Iup, Idn at vdd - 0.3 V (uA)               77.78, 77.12      60.82, 60.48      100.90, 99.59
icp_window_low_pct                         97.95             96.98             98.40
icp_window_high_pct                        99.54             99.54             99.74
mismatch_pct                               2.04              2.07              1.85
static_phase_ps at 0.3, 0.45, 0.6 V        +2.8, +5.1, +5.2  -0.6, +2.5, +2.9  +4.6, +4.5, +3.8
static_phase_ps at 0.75 V, vdd - 0.3 V     +0.3, -2.5        -2.6, -5.6        -0.5, -3.1
Leakage into vcp in hold, worst of 3       0.84 nA           3.14 nA           3.26 nA
Wall time of the testbench                 486 s             511 s             398 s
=========================================  ================  ================  ================

The three corners come from three separate runs, each beside one other simulation on the
machine. After the one shifted cycle, the dummy less vcp (read once a cycle) settles within four
cycles at the three corners, as it did before the DN change, with one overshoot of up to 22 mV
at ff_1v26_m40C after a 28 mV step (hand runs).

Not done
--------

- Mismatch samples have not been run.
- The testbench takes 7 to 9 minutes, over the 1 minute planned for it, because the static phase
  needs a 5 ps step at five levels.
- The loop stability of the replica amplifier has been seen only through pulsed runs, with no AC
  check.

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
- The first DN units (1 um by 1 um behind two 4 um switches) gave 90.9, 92.4 and 89.7% of
  their 0.6 V current at 0.3 V at tt, ss and ff in this testbench. The units were still in
  saturation. Their current falls about 2% for every 50 mV of drain voltage, as DC sweeps of
  single units showed, and units twice as wide, or 2 um by 2 um, did no better. A shared cascode
  over 2 um by 1 um units, with a matching cascode over the reference, holds Idn within 2% over
  the window.
- A first cascode of 60 um put enough capacitance on the switches' shared node to shift Iup
  against Idn by 3.1% at 0.3 V at tt_1v20_27C (sweep at 50 ps). At 15 um the same run read 1.8%.
- With the current sweep at a 50 ps step, the mismatch at ff_1v26_m40C read 4.2% against 1.9%
  at 10 ps, so the sweep runs at 10 ps.
- With the 8 um DN switches and the present DN drivers in hydex_pfd, dn crosses dnb 18, 28 and
  11 ps after up crosses upb at the reset edge at tt, ss and ff (hand runs, vcp at 0.6 V), against
  4, 10 and 1 ps with the 4 um switches. DN drivers 1.5 times the present size bring that within
  1.3 ps at the three corners, but the static phase then reads +9.4 to +16.0 ps at
  tt_1v20_27C and +12.5 to +20.7 ps at ss_1v14_105C (hand runs of this testbench). Drivers twice
  the present size gave +7.7 to +12.9 ps at ff_1v26_m40C. The present drivers are kept, because
  they give the smallest static phase.
