hydex_div23_tspc
================

The cell is a Vaucher 2/3 cell built as a small state machine of four true-single-phase-clock
flip-flops on sg13_lv devices. It is used twice, as cells 3 and 4 of the divider. Every flip-flop
is the nine-transistor positive-edge TSPC stage (input latch, precharged stage, clocked output
stage) with two reset devices and static CMOS gates in front, so the cell needs only the one
clock ck and full CMOS levels.

We use one-hot states. s0 is high for the first ck period of each output cycle and drives out
through two inverters, so out is retimed by ck and stays high for exactly one ck period. s1
follows s0. At the rising ck edge that ends s1 the cell looks at modin and p. If both are high it
enters s2, the swallowed period, and out stays low for one more ck period. Otherwise it
returns to s0. The flip-flop mod holds modout high for the first ck period of the next output
cycle when modin was seen, so modout is one ck period wide and comes once per output cycle of the
next cell. Cell 4 has modin tied to vdd and asserts modout in every cycle. Cell 3 sees that pulse
in the first out3 cycle of each fb period and passes its own pulse to cell 2 one out3 cycle later.

rst clears all four flip-flops into a fifth state (all low, out low). It acts on both the
precharged node and the output node of each stage, so it also holds while the clock stops, which
is the case for cell 4 because cell 3 holds out3 low. The first rising ck edge after rst falls
moves the cell to s0, and mod then takes modin. Cell 3 therefore starts with modout low, and cell
4 (modin high) asserts modout at once, so the first fb period after a restart already carries the
full ratio.

The state nodes are dynamic between clock edges. In normal use the longest clock phase is two
periods of ck3 (about 2.6 ns), which is short against leakage.

Ports
-----

======  ======  ==========================================================================
Port    Dir     Function
======  ======  ==========================================================================
vdd     supply  1.2 V
vss     supply  ground
ck      in      clock, CMOS, rising edge active, about 18 fF including the wire estimate
out     out     divided clock, high for one ck period, low for one or two
modin   in      modulus from the next cell, CMOS. Tied to vdd in cell 4
modout  out     modulus to the previous cell, high for one ck period once per modin window
p       in      ratio bit, CMOS, 1 gives /3 in the cycle where modin is high
rst     in      CMOS, active high, asynchronous assert, released before a rising ck edge
======  ======  ==========================================================================

Timing
------

Every flip-flop samples at the rising edge of ck. Delays below are from the typical run with the
loads of the testbench.

=============================================  ==============================================
Event                                          Instant
=============================================  ==============================================
out rises (cell 3, cell 4 as load)             0.27 ns after the ck3 edge
fb rises                                       0.31 ns after out3, 0.58 ns after the ck3 edge
modout rises                                   about 0.2 ns after the ck edge that raises out
cell 3 samples p2 and modin                    second ck3 edge after the fb period starts,
                                               2 Tck3 - 0.58 ns after fb rises
cell 4 samples p3                              second out3 edge after the one that raised fb,
                                               at least 4 Tck3 - 0.31 ns after fb rises
cell 2 sees modout3                            for the one ck3 period that starts at the second
                                               out3 edge of the fb period
=============================================  ==============================================

At 3.5 GHz (Tck3 = 1.14 ns) cell 3 samples p2 1.7 ns after fb, and at 3.125 GHz 2.0 ns after fb.
Both are well after the modulator's change at about 0.6 ns and before the next fb edge, so every
TSPC cell uses the word set at the start of the fb period it divides.

Results
-------

Testbench tspc at tt_1v20_27C, schematic. The clock comes from a pulse source behind 200 ohm and
two sg13g2_inv_2. One cell runs alone with modin high and p toggled by a kit flip-flop on its own
output. Cells 3 and 4 run chained as in hydex_div, with a 2-bit counter of sg13g2_dfrbp_1 on fb in
place of the modulator. It steps p3 p2 through 11, 10, 01, 00, and delay gates move p about 0.55
ns after fb. fb drives hydex_pfd and hydex_sampler, modout3 drives hydex_cmos2cml, and rst is
asserted a second time while the cells run. The top clock is a bisection with p held at 11.

========================  ========  ==========================================================
Figure                    Value     Meaning
========================  ========  ==========================================================
miscounts                 0         fb periods off their ratio (4 to 7), 5 after the first
                                    release and 2 after the reset in flight
single_miscounts          0         periods off /2 or /3, one cell, 8 periods
modout_errors             0         periods without exactly one modout pulse, both tests
restart_errors            0         releases where fb did not rise on the first ck3 edge,
                                    and fb edges during the reset in flight
fb_glitches               0         fb edges seen at one threshold (0.3, 0.6, 0.9 V) only
t_high_ns                 2.16      shortest fb high time at 900 MHz
p_delay_ns                0.54      p change after fb in the bench
p_setup_cell3_ns          1.11      p2 stable before cell 3 samples it, least
p_setup_cell4_ns          3.61      p3 stable before cell 4 samples it, least
restart_ns                0.90      rst release to the first fb edge
power_uw                  91        cells 3 and 4 at 900 MHz, fb and out3 loads included
f_max_ghz                 3.0       highest clock of cell 3 that passed (0.4 GHz steps)
========================  ========  ==========================================================

The power budget is 400 uW for both cells. The bench takes about 4 minutes of CPU.

Loads
-----

The estimates in the bench are 8 fF on each output of hydex_cmos2cml for the modin of cell 2 and
its wire, the wire loads of hydex_div on ck3, out3, modout3 and modout4, 8 fF of fb wire as in
hydex_pll, and 16 fF on the single cell's output for the PFD clock pin, the sampler's input buffer
and the fb wire.

Not done
--------

- Slow and fast corners, mismatch and supply noise.
- The tolerance to the duty cycle of ck. The bench drives about 50%.
- How long the dynamic state survives a stopped clock outside reset. rst should be released while
  ck3 runs, or the first period after a long stop may be wrong.
- Layout. Wire loads are estimates.

Failures met
------------

- The first fb period after a restart was one count short when p2 was 1. The reset state led to
  s0 with modout low in cell 4 too, so cell 3 saw no modin in that period. The reset state now
  passes modin to mod on the first edge, which asserts modout in cell 4 and not in cell 3.
- The first top-clock search let the counter step p and failed at 2 GHz, because p2 arrived after
  cell 3 sampled it (2 Tck3 - 0.58 ns after fb). The search now holds p at 11, and the timing of p
  is checked at 900 MHz, where the divider runs.
