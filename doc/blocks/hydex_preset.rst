hydex_preset
============

Design
------

The cell ties ``vcp`` to one of three taps while ``preset`` is high, for the band search (mid tap)
and the gain step (high and low taps). The gain step reads Kvco as the difference of two counts
over the span between the high and the low tap, and takes that span as a fixed fraction of Icp
times R1. The taps are therefore made from a copy of the pump's current through rppd of R1's own
kind, so that the span over Icp·R1 is set by device ratios alone.

A PMOS source of 207 units of the pump's reference device (2 µm by 1 µm), with its gate on the
``i_cp`` net that the pump's diode sets, feeds the top of an rppd string. Each half of the string
is fourteen units of R1's width and half its length in parallel, so the string is R1/14 and the
span is the source current times R1/14. The bottom of the string goes to an NMOS sink, and the
middle is the mid tap.

A regulator holds the middle at vdd/2. An NMOS pair compares it with a 2 × 100 kΩ divider and,
through a PMOS mirror and an NMOS diode, sets the sink. Because nothing but the source feeds the
string, the span does not depend on the regulator at all. The sink's ratio to the pair's tail puts
the pair near balance when the sink carries the string current, so the mid tap's error stays
within 3 mV. A cross-coupled pair of 0.4 of the load diodes lifts the regulator's gain. The low
and mid taps see little more than the regulator's output resistance (at 100 kHz, ``vcp`` reads
259, 427 and 159 Ω in preset on the mid tap at tt, ss and ff, hand runs of the model bench's
preset deck), while the high tap sees half the string besides.

With the high tap selected, C1 grounds the top of the string, and the regulator's loop keeps a
gain of about 4 up to its parasitic poles. A 1 kΩ and 2 pF network on the sink's gate rolls it off.
With the loop broken at the pair's input (AC, loaded filter, hand run) the phase margin is at least
69° with any tap selected at the three corners.

Outside preset the source's drain switch, the divider's switches and the tail's feed open and the
sink's gate is pulled low, so the cell draws only leakage. The tap switches are as in the earlier
ladder, wide on the side that conducts at their own tap, with a 96 µm PMOS at the high tap.

Ports
-----

=======  =========  ==========================================================
Port     Direction  Function
=======  =========  ==========================================================
vdd      supply     1.2 V
vss      supply     ground
i_cp     input      gate of the pump's reference PMOS, from hydex_cp
vcp      output     pump output node, tied to the selected tap in preset
preset   input      high turns the cell on and selects a tap
tap0     input      tap select, with tap1: 00 vdd/2, 01 high, 10 low, 11 vdd/2
tap1     input
=======  =========  ==========================================================

Results
-------

Testbench ``preset`` (signoff sim, schematic). hydex_bias feeds ``i_cp``, hydex_cp sits on
``vcp`` with hold high at trim code 3, hydex_lf shorts R1 with the same ``preset``, and hydex_vco
with its coil and en low loads ``vctrl`` (band 17). The cell has a supply of its own. The tap
voltages are operating points at ``vctrl``. Icp is the DN current of a second bias and pump at trim
code 3 with ``vcp`` held at vdd/2, and R1 is a copy of R1's rppd in the same deck. The transient
clamps ``vcp`` to 0 V, or to vdd in a second run, releases it, raises ``preset`` on the mid tap at
50 ns, then selects the high tap at 1050 ns and the low tap at 2050 ns through kit buffers. A
settling time is the time from the step to the last point outside 2 mV of the tap's operating
point, at ``vctrl``. The idle current is the cell's supply current after ``preset`` falls.

===============================  =============  =============  =============
Figure                           tt_1v20_27C    ss_1v14_105C   ff_1v26_m40C
===============================  =============  =============  =============
tap_mid_v                        0.6001 V       0.5728 V       0.6279 V
tap_high_v                       0.8416 V       0.8277 V       0.8556 V
tap_low_v                        0.3586 V       0.3178 V       0.4003 V
span_v                           0.4830 V       0.5099 V       0.4552 V
icp_ua                           76.70          72.85          81.32
r1_ohm                           11665          13026          10404
span_ratio                       0.5398         0.5374         0.5381
tap_settle_ns, mid from 0 V      213            333            156
tap_settle_ns, mid from vdd      234            382            153
tap_settle_ns, mid to high       297            385            229
tap_settle_ns, high to low       129            168            111
tap_allowance_ns                 504            504            504
preset_mw                        0.77           0.69           0.85
idle_na                          86             133            60
CPU time of the testbench        35 s           30 s           35 s
===============================  =============  =============  =============

The span ratio moves by ±0.23% over the corners, while the span itself follows Icp·R1 by ±6%.
The gain step should take 0.538 for the span over Icp·R1 at trim code 3. At 150 MHz/V the span
gives 18.5 counts at tt_1v20_27C, 19.6 at ss_1v14_105C and 17.5 at ff_1v26_m40C, each in step
with that corner's Icp·R1.

The cell adds 114 fF to ``vcp`` with ``preset`` low (AC at 500 MHz, hand run at tt_1v20_27C),
against 65 fF for the ladder that it replaces.

Not done
--------

- Mismatch samples have not been run. The span depends on the match of the source to the pump's
  diode and of the string to R1.
- The kick that the source's drain switch gives ``i_cp`` when ``preset`` changes has not been
  measured on its own.
- The oscillator is off in the testbench. The running tank's rectified ripple on ``vctrl`` is not
  included.

Failures met
------------

- The earlier ladder's taps were ratios of vdd less its end switches, so the span was 0.489,
  0.463 and 0.516 V at tt, ss and ff (span ratio 0.539, 0.498 and 0.578 in this testbench). From a
  rail, its mid tap took 658 to 688 ns at tt_1v20_27C and more than 1 µs at ss_1v14_105C, outside
  the sequencer's 63 cycles. The current-fed string with a regulated middle replaced it.
- A first regulator with plain diode loads had a gain of about 3.4 mS, so the high tap saw about
  1 kΩ and settled in 504 ns at ss_1v14_105C. A wider pair, a cross-coupled load and a string of
  fourteen units per half brought it to 385 ns.
- The higher gain left 30° of phase margin at ff_1v26_m40C with the high tap selected, and the
  high step rang at about 125 MHz. The network on the sink's gate fixed it.
- At 0.53 V of span the high tap sat at 0.8395 V at ss_1v14_105C, within 1 mV of vdd - 0.3 V.
  The source has 207 units instead of 217 for that reason.
