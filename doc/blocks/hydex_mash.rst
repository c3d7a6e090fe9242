hydex_mash
==========

Design
------

hydex_mash (rtl/hydex_mash.sv) is a MASH 1-1-1 modulator with three 20-bit accumulators,
clocked by the rising edge of fb. The first accumulator adds ratio_frac, the second adds the
first one's sum and the third adds the second one's sum. The carries are combined as
c1 + (c2 - c2') + (c3 - 2c3' + c3''), where a prime is one fb cycle of delay, which gives an
offset of -3 to +4 on the integer part. The offset is registered and ratio_int - 16 is added
after the register, so p[4:0] changes just after the fb edge that computed it. The carries of an
edge reach p on that same edge, so the first p after a clear already carries the first offset.
The divider takes p on the fb edge after that (see the hydex_div note), so the word computed
at one fb edge divides the period opened by the next.

The dither adds one LSB to the first accumulator when dither_en is 1 and the output of a
23-bit LFSR (x^23 + x^18 + 1) is 1. The LFSR steps only while the dither is in use.

Special cases:

- clear is synchronous. It empties the accumulators, the carry delays and the offset, so p
  becomes ratio_int - 16.
- bypass (spread off at an integer ratio) does the same on every fb edge and stops the dither,
  so p holds ratio_int - 16.
- rst_n is asynchronous. It also resets the LFSR, and p is ratio_int - 16 until the first fb
  edge. After a divider restart the first period therefore divides by the integer part, and the
  offsets follow from the second period on.

At ratio 24.9375 (ratio_int 24, ratio_frac 983040), dither off and accumulators cleared, the
offset repeats with period 32 and starts 0, 3, 0, 0, 2, 1, 0, 2, 0, 2, 0, 1, 1, 2, -1, 3. Its
mean is 30/32 = 0.9375, so every 64 consecutive ratios add up to 1596.

Ports
-----

============== ===== ========================================================
Port           Dir   Function
============== ===== ========================================================
fb             in    divided clock, rising edge
rst_n          in    asynchronous reset, active low
clear          in    empties the accumulators on the next fb edge
bypass         in    clears, stops the dither and holds p at ratio_int - 16
dither_en      in    LSB dither on the first accumulator
ratio_int[4:0] in    integer part of the ratio
ratio_frac     in    fraction of the ratio in units of 2^-20 (20 bits)
p[4:0]         out   divider ratio less 16, offset registered on fb
============== ===== ========================================================

Co-simulation
-------------

The module runs inside ngspice through d_cosim. The wrapper hydex_mash_cosim
(benches/cosim/hydex_mash_cosim.sv) has one 30-bit input and one 5-bit output, because
vlnggen reorders ports and d_cosim only numbers bits. The wrapper also carries the
timescale (1 ps), which d_cosim needs to convert time. It is compiled ahead of the RTL so that
the timescale reaches it. ``make cosim`` (mk/cosim.mk) builds the Icarus image
build/cosim/hydex_mash_cosim.vvp. ``make cosim-verilator`` builds
build/cosim/hydex_mash_cosim.so for Verilator, which gave the same figures in the same deck
run outside signoff (16 s of CPU against 21 s for Icarus).

The first node of an XSPICE vector drives the most significant bit of the Verilog port, in
Icarus and Verilator alike. The input vector therefore lists the bits as follows:

============ ================================= ============
Position     Signal                            d_in bit
============ ================================= ============
1            fb                                29
2            rst_n                             28
3            clear                             27
4            bypass                            26
5            dither_en                         25
6 to 10      ratio_int[4] to ratio_int[0]      24 to 20
11 to 30     ratio_frac[19] to ratio_frac[0]   19 to 0
============ ================================= ============

The output vector is p[4] first, down to p[0].

Every XSPICE delay defaults to 1 ns, so each one is set here:

============ ============================= ======================================
Element      Setting                       Note
============ ============================= ======================================
adc_bridge   rise_delay=10p fall_delay=10p threshold vdd/2 (in_low = in_high)
d_cosim      delay=10p                     the model's least value is 1 ps
dac_bridge   t_rise=10p t_fall=10p         followed by a kit buffer
============ ============================= ======================================

The adc_bridge also adds up to one time step of jitter to each edge it passes.

These are the lines of the deck, to be reused in the closed loop (the p nets then feed the
divider instead of a load estimate)::

  .model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
  aadc [fb rst_n clear 0 0
  + vdd vdd 0 0 0
  + vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
  + [d_fb d_rst_n d_clear d_bypass d_dither_en
  + d_int4 d_int3 d_int2 d_int1 d_int0
  + d_frac19 d_frac18 d_frac17 d_frac16 d_frac15 d_frac14 d_frac13 d_frac12 d_frac11 d_frac10
  + d_frac9 d_frac8 d_frac7 d_frac6 d_frac5 d_frac4 d_frac3 d_frac2 d_frac1 d_frac0] adc_in
  .model mash_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/hydex_mash_cosim.vvp"] delay=10p
  amash [d_fb d_rst_n d_clear d_bypass d_dither_en
  + d_int4 d_int3 d_int2 d_int1 d_int0
  + d_frac19 d_frac18 d_frac17 d_frac16 d_frac15 d_frac14 d_frac13 d_frac12 d_frac11 d_frac10
  + d_frac9 d_frac8 d_frac7 d_frac6 d_frac5 d_frac4 d_frac3 d_frac2 d_frac1 d_frac0]
  + [d_p4 d_p3 d_p2 d_p1 d_p0] mash_icarus
  .model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
  adac [d_p4 d_p3 d_p2 d_p1 d_p0] [pd4 pd3 pd2 pd1 pd0] dac_out
  xbuf4 p4 pd4 vdd 0 sg13g2_buf_2
  (and likewise for p3 to p0)

For Verilator, the model line becomes
``.model mash_verilator d_cosim simulation="$ROOT/build/cosim/hydex_mash_cosim.so" delay=10p``.

The image is found through ``$ROOT``. signoff replaces ``$ROOT`` with the repository root in
the text of a deck before the run, and a command bench gets ROOT in its environment (or
hydex.spice.ROOT) and writes the full path into the deck it makes. A path relative to the root
does not work, because signoff runs each deck in its own folder and d_cosim opens the file
from the working folder. The sourcepath that signoff sets serves .include alone. A hand run
must put the path in by itself.

Results
-------

Testbench mash (benches/mash.sp), corner tt_1v20_27C, schematic, run with ``signoff sim``.
A 125 MHz pulse source behind 200 Ω and a kit sg13g2_inv_1 makes fb. rst_n and clear come
from PWL sources through the same kind of inverter, and clear is released between two fb
edges. The ratio is 24.9375 with dither off. Each p bit leaves the dac_bridge through a kit
sg13g2_buf_2 into 10 fF (cparasitic), our estimate of a divider input and its wire, because
the divider's ratio inputs are not drawn yet. The run is 545 ns at a 20 ps step and takes
about 21 s of CPU.

================= ======= ==============================================================
Figure            Value   Definition
================= ======= ==============================================================
p_delay_ns        0.099   latest time after fb's rising edge (at vdd/2) at which a p bit
                          is still between 10% and 90% of vdd, over 64 cycles
ratio_sum_error   0       sum of 16 + p over 64 consecutive cycles, read mid-cycle,
                          less 1596
================= ======= ==============================================================

The limit is p_delay_ns of at most 1 and ratio_sum_error of 0.

Lock figures
------------

hydex/lockmeas.py turns edge times from the closed loop into the three lock figures. The
span is the last 64 reference cycles, bounded by the last 65 rising edges of ref_d.

- count_error is the absolute difference between the number of VCO rising crossings (tp - tn
  through 0) in that span and 64 times 24.9375.
- Each cycle is represented by the fb edge nearest its opening reference edge. Every one of
  these must be the only fb edge within half a reference period, and the VCO record must
  cover the span, or the measurement raises.
- The means of t_fb - t_ref over the two windows of 32 cycles give phase_error_ps (the larger
  magnitude) and phase_drift_ps (the magnitude of their difference).

Because the modulator repeats every 32 cycles from a cleared state with the dither off, the
two window means are equal when the loop is still, and any drift comes from the loop. The
tests in tests/test_lockmeas.py check this on synthetic edges that carry the sequence above.

Failures met
------------

- ngspice read ``>`` in a ``let`` expression of the control section as output redirection
  ("ambiguous output redirect"), so the comparisons came out empty. The deck uses ``gt``,
  ``lt``, ``and`` and ``or`` instead.
- vlnggen names its library after the first source that ends in ``.v``. With only ``.sv``
  sources it wrote a hidden ``.so``. The make rule links the wrapper under a ``.v`` name and
  passes ``-sv``.
- A path relative to the repository root failed from the run folder ("Unable to open input
  file", then "mismatched XSPICE/co-simulator input counts: 30/0"), so the deck names
  ``$ROOT``.

Not done
--------

- No limit row holds the mash bench yet, and it runs at the typical corner only.
- The RTL was checked in a throwaway Icarus bench (sequence, period 32, every 64-cycle window,
  bypass, and a dithered mean of 0.9375 over 4096 cycles). That bench is not kept, so the
  logic's self-checking bench must cover the modulator.
