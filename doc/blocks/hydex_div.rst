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
i_cml1, i_cml2       in      60 uA and 40 uA sinks from hydex_bias
===================  ======  =============================================

Modulus retiming
----------------

Cell 3 raises its modout about 0.22 ns after a rising edge of ck3, and ck3 follows cell 2's output through hydex_cml2cmos about 0.30 ns late. With hydex_cmos2cml the modulus reached cell 2 about 0.67 ns after cell 2's output rose. Cell 2 samples it where its output falls, two input periods after the rise, which is 0.55 to 0.72 ns from the highest band to the lowest. The two instants crossed inside the band, so cell 2 missed or half-took the modulus near 3.1 GHz and the CML bits were lost.

A sg13g2_dfrbpq_1 now takes mod3 on the falling edge of ck3. Its output reaches cell 2 about 0.37 ns after that edge, so cell 2 samples it at the next falling edge of its output, a whole output period (at least four input periods) later. At 3.54 GHz that leaves about 0.46 ns of setup, and the modulus falls long before the following sample. The swallow of cell 2 moves one ck3 period later, which is still the last ck3 period of the fb cycle, so every swallow stays in the period it belongs to. rst clears the flip-flop.

At the slow corner the path from the falling edge of ck3 to cell 2 takes about 0.49 ns, and at 3.43 GHz the modulus reaches cell 2 only 0.29 ns (one input period) before the edge where cell 2 samples it. hydex_cmos2cml therefore drives modinn rail to rail with a single inverter. Its source sits near 0.5 V, so the override device turns off early in the falling edge of modinn, and it is fully off at 0 V, where the former CML low level of about 0.76 V left it partly on against the 3 um data pair.

Ratio retiming
--------------

Each cell uses its bit in a window tied to its own modulus. Cell 3 samples p2 two ck3 periods after fb rises (about 8 input periods less 0.58 ns), and cells 1, 2 and 4 use their bits late in the period, all before the edge of ck3 that ends the count. The fb rising edge follows that edge by about 0.6 ns, so at fb every window of the period has closed and the next one is still about 8 input periods away.

Four sg13g2_dfrbpq_1 clocked by fb through a kit buffer take p0 to p3 at that edge. The logic may therefore move p at any time in the first half of the period, and a word divides the period after the one in which it was presented. A cleared modulator presents its integer part before the first fb edge (see the hydex_mash note), so the first period after a restart divides by the integer part.

The outputs for the CML cells pass 20 kohm of rppd. With fast edges, cell 2 added a swallow in two periods at 3.54 GHz, both where its bit fell 0.36 ns after fb. The bit drives the program switch (24 um at the time, 16 um now), whose gate couples into the master latch's tail, so its edge is stretched to about 0.9 ns, and the bit still settles more than 2 ns before cell 1 or cell 2 uses it.

Converters
----------

hydex_cml2cmos is an NMOS pair on a 50 uA self-biased tail with two PMOS mirrors at 1:2, one of them folded through an NMOS mirror, so the output node swings rail to rail. Two inverters follow. The output follows inp, so cell 3 clocks on the rising edge of cell 2's output.

hydex_cmos2cml drives outn from the CMOS input through one inverter (2 um/4 um) and outp through two, so both outputs swing rail to rail. Only outn (modinn of cell 2) is used by the cell. It draws no static current.

========================  =========================================
Port                      Function
========================  =========================================
inp, inn (cml2cmos)       CML input, about 1.0 V common mode
out (cml2cmos)            CMOS output
in (cmos2cml)             CMOS input
outp, outn (cmos2cml)     CMOS levels, outn inverted from in
========================  =========================================

Testbench
---------

The divider testbench drives the divider at three frequencies at each corner: the lowest band's bottom less 1%, the lock frequency of 3.1171875 GHz, and the highest band's top plus 1% (vco bench, band 0 at 0.3 V and band 31 at vdd - 0.3 V). The input has tank levels, 0.38 V peak a side on 0.46 V, through 100 ohm. hydex_bias feeds i_cml1 and i_cml2. rst comes from a source behind 200 ohm and sg13g2_buf_1. fb is loaded as in the PLL: the PFD's fb flip-flop (sg13g2_dfrbp_1), the monitor's hydex_sampler at trim code 16 with its strobe held low, a sg13g2_buf_1 as the modulator's clock buffer, and 8 fF of wire.

The ratio word arrives as the modulator presents it. Four sg13g2_dfrbpq_1, clocked by that buffer and cleared by rst through a kit inverter, take the next word at each fb edge from sources behind 200 ohm, whose levels move in mid-period. Each bit then passes a sg13g2_mux2_1 that selects either the flip-flop's output or the same output through an rppd into a 10 by 10 um cap_cmim, and it drives 20 fF of route before the divider's pin. The select changes at 75% of a period, where both paths hold the same word, so the word lands early in even periods and late in odd ones. The rppd is 21 um long at tt_1v20_27C, 12 um at ss_1v14_105C and 26 um at ff_1v26_m40C, which puts the late word between 40% and 50% of the shortest period (ratio 16 at the highest frequency). The late words fall in odd periods, whose ratio is 17 or more.

The stimulus sources are behavioural PWL sources, because a PWL voltage source places two breakpoints on every edge and restarts the step from a tenth after each.

Each frequency runs the ratios that the logic uses there:

- The highest band's top, where the cells' windows are tightest, runs one period each of 16 to 20, then 25, 21, 29, 21, 27, 23, 28, 24 with the jumps 21 to 29 and 29 to 21, then 22, 26, 30 and 31. That takes every ratio and every change of word in the sequence in 397 input periods, the fewest that such a walk allows, because 21 is entered from both 25 and 29 and so runs twice. In this order every bit of the word also rises and falls on each of the two paths. The bench used to run 16 to 31 and then the sequence, 574 input periods, which moved bit 0 up only on the late path, for one.
- Near the lock frequency the band search and the gain step count at 16, the monitor runs at 25 and the modulator walks over 21 to 29. That run takes one period at 16, the same sequence, then 22 and 26, which the sequence lacks.
- The band search counts at 16 in every band with the word held, so the lowest band's bottom runs 16 alone and no bit moves.

Each frequency is a single ngspice run, which pauses every two input periods after reset until fb has risen. The word sources count their times from a node that the run then sets to that first rise, at least nine input periods before any source moves, so each word reaches the pins during the period before the one it divides. The run then goes on to the end of the schedule and pauses every two input periods from there, for at most 2 ns, until the rise that closes the last word's period. A separate settling run used to find the first rise before a main run repeated it, each run went on 2 ns past the end of its schedule, and the run at the lowest frequency also went past the bound for the first rise. Every run leaves two periods at 16 after reset unjudged and prints the first of them in input periods. Each fb period is counted by its length in input periods, and compared with the word on p0..p3 just before the edge that opens the period. A period more than a quarter of an input period off a whole count is a miss too. The testbench measures the delay from each fb edge to the first bit that moves, for each path, and prints the longest. It also fails when the words commanded period by period differ from the schedule, when either path carried no word in a run whose words change, or when a word arrived after half its period. The three frequencies run side by side, with trap at 50 steps an input cycle.

Results
-------

Schematic, bench divider at commit 9e14f8b, one `signoff sim` a corner, run one after the other on a machine shared with other runs (load average 4 to 8). The counts are the periods whose length differs from the commanded ratio, out of those judged at that frequency. The word delays are the longest from an fb edge to the first moving bit at the divider's pins, on each path, and the offset is the largest distance of a judged period from a whole count of input periods.

=============  ==================  ===========  ===================  ===============  ===========  ==========  ======  =====
Corner         lowest band         3.117 GHz    highest band         periods checked  early word   late word   offset  CPU
=============  ==================  ===========  ===================  ===============  ===========  ==========  ======  =====
tt_1v20_27C    0 of 3 (2.784 GHz)  0 of 11      0 of 17 (3.54 GHz)   31               0.49 ns      2.15 ns     0.104   667 s
ss_1v14_105C   0 of 3 (2.67 GHz)   0 of 11      0 of 17 (3.43 GHz)   31               0.80 ns      2.18 ns     0.162   611 s
ff_1v26_m40C   0 of 3 (2.898 GHz)  0 of 11      0 of 17 (3.65 GHz)   31               0.34 ns      1.87 ns     0.067   711 s
=============  ==================  ===========  ===================  ===============  ===========  ==========  ======  =====

The late words reached up to 48% (tt_1v20_27C), 47% (ss_1v14_105C) and 43% (ff_1v26_m40C) of their period, all at the highest frequency. The run at the highest frequency took 305 to 369 s of CPU, the one near the lock frequency 227 to 261 s and the one at the lowest 78 to 81 s. The divider and bias are 446 of the bench's 718 transistors, and the CPU follows the simulated input cycles.

Before the highest walk was shortened and each frequency's runs were merged (commit 99687c5), the bench judged 24 periods at the highest band's top and 4 at the lowest, whose run went one period past its three held words, 39 in all, and took 601 to 634 s a corner in an earlier session. The offsets, word delays and first periods were the same as above. The two forms and the walk alone (commit aed7660) ran side by side at ss_1v14_105C, one frequency at a time through the bench's own count_at, so that each saving was measured under the same load. The time points are those of every ngspice run at that frequency and do not depend on the load.

=================  ====================  ===================  ====================
Frequency          99687c5               aed7660, walk only   9e14f8b, one run
=================  ====================  ===================  ====================
3.43 GHz           468 s, 32565 points   341 s, 23716 points  332 s, 22360 points
3.117 GHz          277 s, 16815 points   as 99687c5           259 s, 15537 points
2.67 GHz           95 s, 5743 points     as 99687c5           83 s, 4740 points
=================  ====================  ===================  ====================

The walk saves 177 of the highest run's 606 input periods. The single run saves the settling run (about 1100 time points at each of the two higher frequencies), and each run now ends at the pause that finds its last rise instead of 2 ns past its schedule. At the lowest frequency the run also no longer waits out the bound for the first rise. Each time point of the single runs cost 1 to 5% more CPU than in the separate runs, which was not examined further.

When every frequency ran every ratio and the sequence, the bench took 1190 s at tt_1v20_27C in the same session (397, 399 and 394 s for the three frequencies), and 2673 to 2811 s in earlier, more loaded sessions. At tt_1v20_27C the run at the highest frequency of the form that followed was the same deck as then and gave the same figures, and the runs at the other two frequencies gave the same first three periods. The fb loads as in the PLL, the RC late path in place of four to six delay cells a bit, and sources without breakpoints had already made the bench about a quarter cheaper for each simulated nanosecond (Design failures, divider bench run time).

The first period after reset, which the bench prints and does not judge, lasted these input periods with 16 commanded:

=============  ===========  =========  ============
Corner         lowest band  3.117 GHz  highest band
=============  ===========  =========  ============
tt_1v20_27C    16.15        16.09      16.05
ss_1v14_105C   16.20        15.80      17.75
ff_1v26_m40C   16.21        16.20      16.30
=============  ===========  =========  ============

At ss_1v14_105C the divider's first period after its reset lasted 17.75 input periods at 3.43 GHz and 15.80 at 3.117 GHz with 16 commanded, and every later period counted right. The bench leaves two periods after reset unjudged. Whether the first period miscounts or the divider's delay is still settling is not resolved, and it stands in the pending list, because relock restarts the divider.

Before the changes for the slow corner (cell currents, hydex_cmos2cml at CMOS levels, smaller modulus devices) the bench counted 20 of 52 periods wrong at ss_1v14_105C: 18 of 25 at 3.117 GHz, and 2 at 3.43 GHz before its schedule ran off. Before the modulus retiming it counted 19 of 24 periods wrong at 3.117 GHz at typical. With the modulus retimed and the ratio bits retimed on fast edges it counted 6 of 23 wrong at 3.54 GHz (see Ratio retiming).

Power
-----

Schematic, tt_1v20_27C, 3.117 GHz at ratio 25, averaged from 10 to 28 ns in a short deck of the divider bench's form with the two CML cells and the two converters on their own supply branches. The run is not part of a bench.

=========================  ==========  =============================
Part                       Power       Before the slow-corner change
=========================  ==========  =============================
hydex_div23_cml, both      2.54 mW     2.54 mW
Converters, both           0.26 mW     0.30 mW
=========================  ==========  =============================

The tails draw the same 1.6 mA in all, because the first cell's extra current is the second cell's saving, and hydex_cmos2cml no longer draws 40 uA through its dividers. The same short deck took 911 s of CPU against 306 s for the former design, which was not examined further.

Not done
--------

- The margins at the slow corner are small. In a short run at ratio 31 and 3.43 GHz (ss_1v14_105C, not part of the bench) mod3 crossed at cell 2 just as its master opened, 0.29 ns before the sampling edge, and the second cell's modout crossed about 60 ps before the first cell's master opened. A faster path from ck3 to cell 2 would widen the first.
- The crossings that the specification's ranges allow (slow and cold, fast and hot at low supply) were not run.
