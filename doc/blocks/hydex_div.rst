hydex_div
=========

The divider is a Vaucher chain of two hydex_div23_cml cells, hydex_cml2cmos, and two hydex_div23_tspc cells. Its ratio is 16 + p0 + 2 p1 + 4 p2 + 8 p3 (16 to 31). fb is the last TSPC cell's output. The modulus runs back from cell 4 to cell 3 in CMOS, through hydex_cmos2cml to cell 2, and from cell 2 to cell 1 in CML. Every cell samples its p bit late in the fb period, after the modulator's change at about 0.5 ns.

The CML cells keep the convention of the TSPC cells. The output is held low for the swallowed period, and a cell samples modin once in the modulus window of the next cell. A logic-level model of the mixed chain counts every ratio from 16 to 31 and a modulator-like walk over 21 to 29 with no miscount.

Ports
-----

===================  ======  =============================================
Port                 Dir     Function
===================  ======  =============================================
vdd, vss             supply  1.2 V
inp, inn             in      VCO tank (AC-coupled in cell 1)
fb                   out     divided clock, CMOS, about 125 MHz
p0 .. p3             in      ratio bits, CMOS
rst                  in      restarts every cell, CMOS, active high
i_cml1, i_cml2       in      50 uA sinks from hydex_bias
===================  ======  =============================================

Converters
----------

hydex_cml2cmos is an NMOS pair on a 50 uA self-biased tail with two PMOS mirrors at 1:2, one of them folded through an NMOS mirror, so the output node swings rail to rail. Two inverters follow. The output follows inp, so cell 3 clocks on the rising edge of cell 2's output.

hydex_cmos2cml is two inverters, each driving a 10 kohm and 20 kohm rppd divider from vdd, so a low inverter output gives 0.8 V and a high one 1.2 V, the levels of a CML cell's output. It needs no bias and draws 40 uA.

========================  =========================================
Port                      Function
========================  =========================================
inp, inn (cml2cmos)       CML input, about 1.0 V common mode
out (cml2cmos)            CMOS output
in (cmos2cml)             CMOS input
outp, outn (cmos2cml)     CML levels, 6.7 kohm source
========================  =========================================

Testbench
---------

The divider testbench drives the divider at 3.5 GHz, the highest band's frequency (the vco bench measured band 31 at 3.498 GHz at the top of the control window). The input has tank levels, 0.38 V peak a side on 0.46 V, through 100 ohm. hydex_bias feeds i_cml1 and i_cml2. rst and p0..p3 come from PWL sources behind 200 ohm and sg13g2_buf_1. fb drives two sg13g2_dfrbp_1 clock pins, a sg13g2_buf_1 for the modulator, and 13 fF for the sampler input and wire.

A short settling run at ratio 16 finds the fb edges after reset. The main run repeats it and sets each period's ratio 0.5 ns after its fb rising edge: one period each of 16 to 31, then 25, 21, 29, 21, 27, 23, 28, 24 with the jumps 21 to 29 and 29 to 21. Input cycles between fb rising edges are counted and compared with the ratio read from the p bits 1.5 ns after each edge. The testbench also fails when the schedule did not cover every ratio and both jumps. Both runs use trap with at most 50 steps an input cycle.

Results
-------

Schematic, bench divider, tt_1v20_27C:

====================  =======
Figure                Value
====================  =======
divider.miscounts     0
periods_checked       24
CPU time              556 s
====================  =======

Not done
--------

- Only tt_1v20_27C was run. Ratio 3 of the first CML cell fails from 4 GHz (see the hydex_div23_cml note), so the slow corners may fail at 3.5 GHz.
- The converters' power was not measured on their own.
