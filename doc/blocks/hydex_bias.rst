hydex_bias
==========

Design
------

The bias is a constant-gm core. A diode NMOS (m1, 3u/1u) and a four times wider NMOS
(m2) with an 8.9 kΩ rppd in its source sit under a 1:1 PMOS mirror, which sets about 10 µA
a branch with a gm that follows 1/R. A PMOS copy of the core current feeds a cascoded
NMOS reference (wide-swing cascode, mirror devices near 0.17 V of Vds). The outputs are
NMOS mirror and cascode pairs built from repeated units of 10 µA (ten units for i_vco, six for
i_cml1, four for i_cml2 and five for i_buf), and they sink current from the receiving block's
diode PMOS. The first CML cell takes more current than the second, which runs at half its rate
(see the hydex_div23_cml note).

i_cp is made differently, so that the pump current times the loop filter's R1 does not
follow the rppd spread. A PMOS-input amplifier holds the top of a 2 µm wide rppd (rref,
the width and type of R1) at V(ng), the gate voltage of m1, and the output NMOS in that
loop sinks V(ng)/rref. m1 runs near its zero-TC current density when it is fed with the
core's own current, so V(ng) moves little with temperature. Its overdrive still follows
1/R, which is what is left of the resistor spread in Icp·R1.

Start-up uses a weak long PMOS that pulls node s1 high while ng is low. s1 turns on an
NMOS that pulls the PMOS mirror gate down, and the core leaves the zero state. Once ng is
up, s1 falls to about 25 mV and the injecting device is off. With en low, the PMOS gate
is pulled to vdd, ng, the reference gate, the cascode gate and the amplifier output are
pulled to vss, and the start-up pull-up is cut, so no path is left that can keep a
downstream mirror on.

Ports
-----

====== ===== =====================================================================
Port   Dir   Function
====== ===== =====================================================================
vdd    in    1.2 V supply
vss    in    ground
en     in    CMOS enable, low turns every output off
i_cp   out   20 µA sink, V(ng) over a 2 µm rppd, for the charge pump
i_vco  out   100 µA sink for the VCO
i_cml1 out   60 µA sink for the first CML divider cell
i_cml2 out   40 µA sink for the second CML divider cell
i_buf  out   50 µA sink for the output buffer
====== ===== =====================================================================

Each sink expects a diode-connected PMOS with its source at vdd. The 100 µA and 50 µA
outputs hold their current within 2% from 0.3 V to 0.9 V (about 300 kΩ at i_vco). i_cp needs the
port at least 0.1 V above V(rtop), about 0.5 V, and has several MΩ above that.

Results
-------

Testbench bias (benches/bias.sp), corner tt_1v20_27C, schematic. The supply ramps from
0 to 1.2 V in 1 µs through 2 Ω with en following it, en goes low at 4 µs and returns at
7 µs, and the supply then steps to 1.14 V and 1.26 V. Every output drives a diode PMOS. At i_cp and i_vco it has the size of the diode in
hydex_cp and hydex_vco, at the CML and buffer ports it is an estimate (10u/0.5u).
The run takes about 6 s of CPU.

==================================== ===========
Figure                               Value
==================================== ===========
i_cp                                 20.00 µA
i_vco                                100.0 µA
i_cml1                               60.04 µA
i_cml2                               40.09 µA
i_buf                                50.07 µA
Own supply current                   40.8 µA
Power with the output currents       0.373 mW
Start-up, 90% of i_vco from t = 0    0.85 µs
Restart after en rises               17 ns
Output currents with en low          2.1 to 6.1 nA
Own supply current with en low       4.8 nA
i_cp, i_vco, i_buf at 1.14 V         19.83, 96.7, 48.4 µA
i_cp, i_vco, i_buf at 1.26 V         20.15, 103.2, 51.7 µA
==================================== ===========

Icp·R1 against the resistor corners was measured by hand with a DC temperature sweep,
taken here at its 32.5 °C point (mos_tt, and R1 as a separate rppd w=2u l=90u in the same deck):

=========== ========= ============
Corner      Icp·R1    Change
=========== ========= ============
res_typ     0.233 V
res_bcs     0.240 V   +2.9%
res_wcs     0.227 V   -2.5%
=========== ========= ============

So about a quarter of the ±10% rppd spread reaches Icp·R1. Between -40 and 105 °C at
mos_tt it moves by at most 1.3%. Because V(ng) is a threshold-referenced voltage, process
moves it. At ss_1v14_105C with res_wcs Icp·R1 is 6.7% above typical, and at ff_1v26_m40C
with res_bcs it is 6.6% below. The crossed cases are wider, +13% at mos_ss, res_bcs,
-40 °C and 1.14 V, and -14% at mos_ff, res_wcs, 105 °C and 1.14 V. The loop budget has to
carry these, since the gain step measures Kvco only.

Hand runs of the same testbench at crossed corners (schematic) all started from zero
within 0.9 µs and restarted from en within 30 ns. They give the spread of the constant-gm
current itself:

========================= ======= ======= ============== ============
Case                      i_vco   i_cp    i_vco, en low  i_cp port
========================= ======= ======= ============== ============
ss, wcs, 105 °C, 1.14 V   107 µA  19.1 µA 32 nA          0.60 V
ff, bcs, -40 °C, 1.26 V   96 µA   20.9 µA 1.3 nA         0.77 V
ss, bcs, -40 °C, 1.14 V   82 µA   25.3 µA 1.0 nA         0.53 V
ff, wcs, 105 °C, 1.14 V   117 µA  15.4 µA 337 nA         0.73 V
sf, typ, -40 °C, 1.14 V   76 µA   21.1 µA 1.1 nA         0.62 V
fs, typ, 105 °C, 1.26 V   133 µA  18.8 µA 197 nA         0.75 V
========================= ======= ======= ============== ============

The current falls at cold and rises at hot (mobility), and the signoff corners partly
cancel this with their resistor corners. Receiving blocks should be designed for 0.75 to
1.35 times the nominal current. The leakage with en low at fast and hot is subthreshold
current of the off output devices, at most 0.3% of nominal.

Failures met
------------

- The first amplifier for i_cp (PMOS pair l=0.5u, loads l=1u) had 17 mV of systematic
  offset, 4% of Icp, because its output sits near 0.75 V while the diode side sits near
  0.3 V. Lengthening the pair to 2 µm and the loads to 4 µm brought it to about 6 mV,
  which is trimmed out by the length of rref.
- The first cascode gate left the mirror devices with 74 mV of Vds, so the output
  current depended on the mirror's linear region. The cascode bias diode was narrowed to
  0.4 µm, which gives about 0.17 V.
- The start-up time was first measured as a crossing of 90 µA, which i_vco never reaches
  at cold corners. It is now 90% of the settled value.
- With trap integration the port currents alternate by about ±4% from one time point to
  the next, a numerical ringing that Gear integration does not show (Gear settles to the
  same mean with 9% overshoot in i_cp after en rises). The testbench reports window
  averages, which are not affected.

Not done
--------

- No mismatch run. The amplifier offset and the mirror units will add random error to
  i_cp and the sinks.
- No .noise run of the outputs.
- The i_cp port must stay above about 0.5 V. With the pump's present diode it sits at
  0.53 V in the worst case (mos_ss, -40 °C, 1.14 V). A smaller 4u/0.5u diode, tried first,
  left it at 0.45 V and Icp 2% low, so the pump's diode should not be made narrower.
- Only tt_1v20_27C was run through signoff. The other cases above are hand runs.
