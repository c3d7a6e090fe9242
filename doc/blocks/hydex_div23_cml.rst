hydex_div23_cml
===============

The cell is a Vaucher 2/3 cell in CML with rppd loads. Two master-slave flip-flops run from the input clock. The prescaler flop toggles the output and holds it low for one more input period when the swallow is asserted. The end-of-cycle flop samples modin at the edge where the output falls, so modout is high for exactly one input period, and modout together with p is the swallow. Both gates sit in the master latches. A differential pair on the output carries the normal data, and a wider transistor on one side (modout in series with the p switch, or modinn) overrides the pair when its gate is high. This keeps every latch at two levels above the tail, which 1.2 V allows.

The clock input is AC-coupled (216 fF cap_cmim per side, 10 kohm rppd to a 0.8 V divider), so the same cell takes the VCO tank and the first cell's CML output. The tails mirror the 50 uA that hydex_bias sinks from ibias through a diode PMOS at four times, so each latch runs at about 200 uA into 2.1 kohm loads. rst pulls the two master outputs low. The slaves follow within half an input period while the clock runs. The cell must be restarted by rst after power-up (see Failures met).

Ports
-----

===========  ======  ===============================================
Port         Dir     Function
===========  ======  ===============================================
vdd, vss     supply  1.2 V
inp, inn     in      clock, any common mode (AC-coupled inside)
outp, outn   out     divided clock, CML
modinp/n     in      modulus input from the next cell, CML levels
modoutp/n    out     modulus output to the previous cell, CML levels
p            in      ratio bit, CMOS, 1 selects /3 in the cycle
rst          in      CMOS, active high
ibias        in      50 uA sink from hydex_bias
===========  ======  ===============================================

Timing of p
-----------

p is used only while modout is high, which in the chain falls in the last ck3 period of the fb period. hydex_div retimes p on fb and stretches its edge to about 0.9 ns, because a fast edge on the 24 um p switch added swallows at 3.54 GHz (see the hydex_div note).

Results
-------

Schematic, tt_1v20_27C. The cml bench drives the cell at tank levels (0.38 V peak a side on 0.46 V, 100 ohm source, 12 fF a side), restarts it with rst through a kit buffer, takes p from a kit buffer and modin from hydex_cmos2cml, and loads it with a second cell. Each point counts 12 output periods after 2 ns.

=====================================  ==========================  ======================================
Figure                                  Value                       Run
=====================================  ==========================  ======================================
Ratio 2, 3.5 to 5 GHz                   correct at every point      cml bench
Ratio 3, 3.5 and 3.75 GHz               correct                     cml bench
Ratio 3, 4 GHz and above                fails (2 and 3 mixed)       cml bench
f_max_ghz                               3.75                        cml bench
Cell current at 3.5 GHz, ratio 3        1.08 mA (1.30 mW)           cml bench
=====================================  ==========================  ======================================

The cml bench took 138 s of CPU. Both cells together draw about 2.6 mW, about 0.2 mW over the 2.4 mW planned for them. The divider bench (see the hydex_div note) counted every ratio correctly at 3.5 GHz with this cell in both CML positions.

Failures met
------------

- With the override gates first built as single-ended gates against a 1.0 V reference, the reference side pulled the common source to 0.23 V and starved the clock pair and tail, so the swing fell to 0.16 V at 3.5 GHz and modout never rose. The differential pair with a wider override transistor replaced them.
- Ratio 3 seemed lost at 3.45 GHz with a 12 um override. The testbench drove 0.2 V a side on 0.55 V and never asserted rst. With that drive no latch regenerates once p is high, and without rst the cell can settle into a small-swing state (about 0.1 V) where the override, four times the pair's width at a 0.84 V low level, conducts as much as the pair. With tank levels and a restart the same cell divided by 3 up to 4.5 GHz alone.
- In the divider the second cell stopped after about 10 ns. Its coupling caps kept the reset state's 0.4 V offset with a 9 ns time constant, and the first cell's output swung only 0.2 V because the tails ran at 150 uA (three times the diode, against the 200 uA intended) with the tail drains near 0.2 V. The bias resistors went from 40 to 10 kohm and the tails to four times the diode, which brought the first cell's output to 0.3 V and the second cell's clock to a balanced 0.25 V peak to peak a side.

Not done
--------

- Ratio 3 fails from 4 GHz, so the margin over the 3.5 GHz top band is 7%. The override still takes modout at CML levels. A full-swing or level-shifted override gate, or a swallow pair with its own current, was not built.
- The small-swing state without rst was not removed. The cell relies on the divider restart.
- The tail drains sit at about 0.15 V, in the linear region of the tail devices. This needs a check at the slow corners and 1.08 V.
- The second cell's clock input (about 26 fF a side through the coupling caps) still loads the first cell's output.
- No corner other than tt_1v20_27C was run.
