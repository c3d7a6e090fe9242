hydex_div
=========

The divider is a Vaucher chain of two hydex_div23_cml cells, hydex_cml2cmos, and two hydex_div23_tspc cells. Its ratio is 16 + p0 + 2 p1 + 4 p2 + 8 p3 (16 to 31). fb is the last TSPC cell's output. The modulus runs back from cell 4 to cell 3 in CMOS, through a retiming flip-flop and hydex_cmos2cml to cell 2, and from cell 2 to cell 1 in CML. The level also retimes the ratio bits, so the logic may change them at any time in the first half of the fb period.

Ports
-----

===================  ======  =============================================
Port                 Dir     Function
===================  ======  =============================================
vdd, vss             supply  1.2 V
inp, inn             in      VCO tank (AC-coupled in cell 1)
fb                   out     divided clock, CMOS, about 125 MHz
p0 .. p3             in      ratio bits, CMOS, taken on the next fb rising edge
rst                  in      restarts every cell together, CMOS, active high
i_cml1, i_cml2       in      50 uA sinks from hydex_bias
===================  ======  =============================================

Modulus retiming
----------------

Cell 3 raises its modout about 0.22 ns after a rising edge of ck3, and ck3 follows cell 2's output through hydex_cml2cmos about 0.30 ns late. With hydex_cmos2cml the modulus reached cell 2 about 0.67 ns after cell 2's output rose. Cell 2 samples it where its output falls, two input periods after the rise, which is 0.55 to 0.72 ns from the highest band to the lowest. The two instants crossed inside the band, so cell 2 missed or half-took the modulus near 3.1 GHz and the CML bits were lost.

A sg13g2_dfrbpq_1 now takes mod3 on the falling edge of ck3. Its output reaches cell 2 about 0.37 ns after that edge, so cell 2 samples it at the next falling edge of its output, a whole output period (at least four input periods) later. At 3.54 GHz that leaves about 0.46 ns of setup, and the modulus falls long before the following sample. The swallow of cell 2 moves one ck3 period later, which is still the last ck3 period of the fb cycle, so every swallow stays in the period it belongs to. rst clears the flip-flop.

Ratio retiming
--------------

Each cell uses its bit in a window tied to its own modulus. Cell 3 samples p2 two ck3 periods after fb rises (about 8 input periods less 0.58 ns), and cells 1, 2 and 4 use their bits late in the period, all before the edge of ck3 that ends the count. The fb rising edge follows that edge by about 0.6 ns, so at fb every window of the period has closed and the next one is still about 8 input periods away.

Four sg13g2_dfrbpq_1 clocked by fb through a kit buffer take p0 to p3 at that edge. The logic may therefore move p at any time in the first half of the period, and a word divides the period after the one in which it was presented. A cleared modulator presents its integer part before the first fb edge (see the hydex_mash note), so the first period after a restart divides by the integer part.

The outputs for the CML cells pass 20 kohm of rppd. With fast edges, cell 2 added a swallow in two periods at 3.54 GHz, both where its bit fell 0.36 ns after fb. The bit drives a 24 um switch whose gate couples into the master latch's tail, so its edge is stretched to about 0.9 ns, and the bit still settles more than 2 ns before cell 1 or cell 2 uses it.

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

The divider testbench drives the divider at three frequencies at each corner: the lowest band's bottom less 1%, the lock frequency of 3.1171875 GHz, and the highest band's top plus 1% (vco bench, band 0 at 0.3 V and band 31 at vdd - 0.3 V). The input has tank levels, 0.38 V peak a side on 0.46 V, through 100 ohm. hydex_bias feeds i_cml1 and i_cml2. rst and p0..p3 come from PWL sources behind 200 ohm and sg13g2_buf_1. fb drives two sg13g2_dfrbp_1 clock pins, a sg13g2_buf_1 for the modulator, and 13 fF for the sampler input and wire.

A short settling run at ratio 16 finds the fb edges after reset. The main run repeats it and presents each word during the period before the one it divides, alternately 0.5 ns after fb and at 45% of the period, so both ends of the logic's output delay are used. It runs one period each of 16 to 31, then 25, 21, 29, 21, 27, 23, 28, 24 with the jumps 21 to 29 and 29 to 21. Input cycles between fb rising edges are counted and compared with the word on p0..p3 just before the edge that opens the period. The testbench also fails when the schedule did not cover every ratio and both jumps. The three frequencies run side by side, each as one ngspice, with trap at 50 steps an input cycle.

Results
-------

Schematic, bench divider. The counts are the periods whose input cycles differ from the commanded ratio.

=============  ==============  ===========  =============  ===============  ========
Corner         lowest band     3.117 GHz    highest band   periods checked  CPU
=============  ==============  ===========  =============  ===============  ========
tt_1v20_27C    0 (2.784 GHz)   0            0 (3.54 GHz)   72               2029 s
ss_1v14_105C   0 (2.67 GHz)    18 of 25     2 (3.43 GHz)   52               1963 s
ff_1v26_m40C   0 (2.898 GHz)   0            0 (3.65 GHz)   72               2078 s
=============  ==============  ===========  =============  ===============  ========

At 3.43 GHz and the slow corner the schedule ran off after two wrong periods, so only those were checked.

Before the modulus retiming the same bench counted 19 of 24 periods wrong at 3.117 GHz. With the modulus retimed and the ratio bits retimed on fast edges it counted 6 of 23 wrong at 3.54 GHz (see Ratio retiming).

Not done
--------

- The slow corner misses. At 3.117 GHz the modulus output of cell 2 rises only 0.11 V above its complement and that of cell 1 never crosses, so neither CML cell swallows. The CML cells need more speed there, as ratio 3 of the first cell already fails from 4 GHz at typical (see the hydex_div23_cml note).
- The converters' and flip-flops' power was not measured on their own.
