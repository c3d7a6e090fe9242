hydex_div23_cml
===============

The cell is a Vaucher 2/3 cell in CML with rppd loads. Two master-slave flip-flops run from the input clock. The prescaler flop toggles the output and holds it low for one more input period when the swallow is asserted. The end-of-cycle flop samples modin at the edge where the output falls, so modout is high for exactly one input period, and modout together with p is the swallow. Both gates sit in the master latches. A differential pair on the output carries the normal data, and a wider transistor on one side (modout in series with the p switch, or modinn) overrides the pair when its gate is high. This keeps every latch at two levels above the tail, which 1.2 V allows.

The clock input is AC-coupled (216 fF cap_cmim per side, 10 kohm rppd to a 0.8 V divider), so the same cell takes the VCO tank and the first cell's CML output. The tails mirror the current that hydex_bias sinks from ibias through a diode PMOS at four times. The first cell takes 60 uA, so each latch runs at about 240 uA into 2.1 kohm loads and swings about 0.5 V. The second cell runs at half the rate and takes 40 uA, so its latches run at about 160 uA into loads 1.25 times as long (the load_length parameter, 9.25 um instead of 7.4 um) and swing about 0.42 V. rst pulls the two master outputs low. The slaves follow within half an input period while the clock runs. The cell must be restarted by rst after power-up (see Failures met).

The swallow branch is an 8 um modout device over a 16 um program switch, and the modin override is 6 um, twice the 3 um data pair. In the second cell the override is driven rail to rail by hydex_cmos2cml, so it is fully off while modin is high. In the first cell it takes the second cell's modout at CML levels.

Ports
-----

===========  ======  ===============================================
Port         Dir     Function
===========  ======  ===============================================
vdd, vss     supply  1.2 V
inp, inn     in      clock, any common mode (AC-coupled inside)
outp, outn   out     divided clock, CML
modinp/n     in      modulus input from the next cell, CML or CMOS levels (only modinn is used)
modoutp/n    out     modulus output to the previous cell, CML levels
p            in      ratio bit, CMOS, 1 selects /3 in the cycle
rst          in      CMOS, active high
ibias        in      60 uA (first cell) or 40 uA (second) sink from hydex_bias
===========  ======  ===============================================

Timing of p
-----------

p is used only while modout is high, which in the chain falls in the last ck3 period of the fb period. hydex_div retimes p on fb and stretches its edge to about 0.9 ns, because a fast edge on the p switch (24 um at the time) added swallows at 3.54 GHz (see the hydex_div note).

Results
-------

Schematic, tt_1v20_27C. The cml bench drives the cell at tank levels (0.38 V peak a side on 0.46 V, 100 ohm source, 12 fF a side), restarts it with rst through a kit buffer, takes p from a kit buffer and modin from hydex_cmos2cml, and loads it with a second cell. Each point counts 12 output periods after 2 ns.

=====================================  ==========================  ======================================
Figure                                  Value                       Run
=====================================  ==========================  ======================================
Ratio 2, 3.5 to 5 GHz                   correct at every point      cml bench
Ratio 3, 3.5 to 4.25 GHz                correct                     cml bench
Ratio 3, 4.5 GHz and above              fails (11 of 12 periods)    cml bench
f_max_ghz                               4.25                        cml bench
Cell current at 3.5 GHz, ratio 3        1.23 mA (1.48 mW)           cml bench
=====================================  ==========================  ======================================

The first cell now runs at 60 uA from hydex_bias. Before that change it passed ratio 3 only up to 3.75 GHz and drew 1.08 mA (1.30 mW). The cml bench ran once at tt_1v20_27C and its CPU time was not recorded. In the divider both cells draw 2.54 mW at typical, 0.14 mW over the 2.4 mW planned for them (see the hydex_div note). The divider bench (see the hydex_div note) counted every ratio correctly at every corner with this cell in both CML positions, the second at 40 uA with longer loads.

At ss_1v14_105C the cell was run only inside the divider (see the hydex_div note).

Failures met
------------

- With the override gates first built as single-ended gates against a 1.0 V reference, the reference side pulled the common source to 0.23 V and starved the clock pair and tail, so the swing fell to 0.16 V at 3.5 GHz and modout never rose. The differential pair with a wider override transistor replaced them.
- Ratio 3 seemed lost at 3.45 GHz with a 12 um override. The testbench drove 0.2 V a side on 0.55 V and never asserted rst. With that drive no latch regenerates once p is high, and without rst the cell can settle into a small-swing state (about 0.1 V) where the override, four times the pair's width at a 0.84 V low level, conducts as much as the pair. With tank levels and a restart the same cell divided by 3 up to 4.5 GHz alone.
- In the divider the second cell stopped after about 10 ns. Its coupling caps kept the reset state's 0.4 V offset with a 9 ns time constant, and the first cell's output swung only 0.2 V because the tails ran at 150 uA (three times the diode, against the 200 uA intended) with the tail drains near 0.2 V. The bias resistors went from 40 to 10 kohm and the tails to four times the diode, which brought the first cell's output to 0.3 V and the second cell's clock to a balanced 0.25 V peak to peak a side.
- At ss_1v14_105C both swallows were lost at 3.117 GHz. The first cell's output swung about 0.27 V peak to peak a side at 1.56 GHz, which left the second cell's clock pair half steered with its tails at about 0.12 V of drain voltage, so the second cell's end-of-cycle master moved only 0.03 V and its modout never rose. At 3.43 GHz the modulus from cell 3 also reached the second cell as its master opened. Four changes together closed the corner: the first cell at 60 uA from hydex_bias (240 uA a latch), the second at 40 uA on 1.25 times longer loads, hydex_cmos2cml at CMOS levels, and smaller modulus devices (8 um over 16 um, and 6 um), which unload modout. With all latches at 250 uA and no other change, 3.117 GHz passed with one miss in three periods, at an estimated 0.5 mW more. Raising the clock common mode from 0.76 V to 0.89 V or 0.97 V to give the tails room made it worse, because the small clock swing then left both clock devices on. Lower loads at the same swing (1.6 kohm, 260 uA) and smaller latch devices each stopped the second cell.

Not done
--------

- The small-swing state without rst was not removed. The cell relies on the divider restart.
- The tail drains sit at 0.12 to 0.2 V at the slow corner, in the linear region of the tail devices, so the tail current there follows the headroom more than the mirror.
- The second cell's clock input (about 26 fF a side through the coupling caps) still loads the first cell's output.
- The cell was not run alone at ss_1v14_105C or ff_1v26_m40C.
