hydex_lf
========

Design
------

The filter is the usual third-order passive network on ``vcp``: C1 (93 pF, sixteen cap_cmim
plates) in series with R1 (11.7 kΩ rppd, 2 µm wide to match the pump's reference resistor), C2
(1.2 pF with the preset switches' capacitance) across it, then R3 (5.9 kΩ) and C3 (0.9 pF) for the pole at 30 MHz. ``vctrl`` is the
node of C3 and goes to the VCO's varactors.

While ``preset`` is high a transmission gate shorts R1, so the pump's preset ladder reaches C1
directly. Through R1 alone a tap would creep in with τ of 1.7 µs, and the gain step would read
Kvco low. The gate is an NMOS of 32 µm and a PMOS of 48 µm (both 0.13 µm long), driven by
``preset`` and by an sg13g2_inv_1. Both halves are needed, because the counted taps sit near
0.35 V and 0.85 V and the body effect leaves the NMOS weak near vdd/2. Outside preset the gate
is open, and it adds only its junctions and overlaps to ``vcp`` and ``c1top``.

The node ``c1top`` keeps its name, because the loop testbench sets its initial voltage.

Ports
-----

=======  =========  ==========================================================
Port     Direction  Function
=======  =========  ==========================================================
vdd      supply     1.2 V, for the switch driver and the PMOS well
vss      supply     ground
vcp      input      pump output from hydex_cp
vctrl    output     control voltage to hydex_vco
preset   input      high shorts R1, CMOS from the logic
=======  =========  ==========================================================

Results
-------

Testbench ``lf`` (signoff sim, schematic). An AC current drives ``vcp``, which is held at vdd/2
through 10 MΩ, and ``preset`` comes from an sg13g2_inv_1. The zero and the second pole come from
the two -45° crossings of the impedance phase, the capacitances from the imaginary part of the
admittance, and the third pole from the -3 dB point of vctrl
over vcp. The switch resistance follows from the zero with preset high against the zero with
preset low, at vcp of 0.35/1.2, 0.5 and 0.85/1.2 of vdd. The leakage is the DC current that the
filter draws through 10 MΩ with preset low, at vcp of 0.3 V, vdd/2 and vdd - 0.3 V.

=======================  ============  ============  ============  ===============================
Figure                   tt_1v20_27C   ss_1v14_105C  ff_1v26_m40C  Note
=======================  ============  ============  ============  ===============================
lf_zero_hz               147.1 kHz     119.7 kHz     183.3 kHz     preset low
lf_pole2_hz              7.55 MHz      6.17 MHz      9.37 MHz      preset low
lf_pole3_hz              29.5 MHz      24.0 MHz      36.7 MHz
lf_ctotal_pf             95.2 pF       104.7 pF      85.7 pF       at 1 kHz
lf_cvcp_ff               1199 fF       1312 fF       1086 fF       at 500 MHz, C2 and the switch
lf_switch_tap_low_ohm    47 Ω          73 Ω          35 Ω          at 0.35/1.2 of vdd
lf_switch_mid_ohm        158 Ω         290 Ω         89 Ω          at vdd/2
lf_switch_tap_high_ohm   80 Ω          111 Ω         55 Ω          at 0.85/1.2 of vdd
lf_leak_pa               47 pA         1899 pA       101 pA        worst of three levels
=======================  ============  ============  ============  ===============================

With preset low, the pump and the filter together load ``vcp`` with 1301 fF before the preset
changes and 1376 fF after (hand run at tt_1v20_27C, AC at 500 MHz), from the junctions and
overlaps of this switch and of the pump's wider tap switches. C2 is drawn 75 fF smaller to keep
the node at its former value. Without the switch the filter draws 0.04 pA at every corner (hand
run), so the leakage above is the switch's. It is junction leakage to the rails, 1.9 nA at
ss_1v14_105C, which the pump must correct in lock along with its own.

The settling of a tap into this filter is measured with the real ladder in the ``cp``
testbench (see hydex_cp).

Not done
--------

- The wire loads (15 fF on ``vcp``, 10 fF on ``vctrl``) are estimates, and the filter has not
  been drawn.
- The charge that the switch leaves on C1 when preset falls has not been measured on its own. It
  is part of the ``cp`` testbench's tap run.
