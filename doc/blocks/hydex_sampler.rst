hydex_sampler
=============

Design
------

The sampler decides at each rising edge of ``clk`` (ref_d) whether the feedback clock on ``dp``
had already crossed mid-rail. It is a StrongARM sense amplifier followed by an SR latch of two
sg13g2_nand2_1 cells. Both sense nodes sit high while ``clk`` is low, so the latch holds ``q``
and ``qb`` until the next strobe. ``q`` = 1 means that fb rose before the strobe.

We compare fb with a mid-rail reference rather than with its complement. A complement would
need an inverter whose delay adds straight to the offset. The reference is made inside from two
rppd resistors (23.5 kΩ each) and decoupled by two cap_cmim plates, one to each rail. It appears
on port ``dn``, which the parent leaves unconnected.

A comparator whose reference gate sits at mid-rail is slow to decide, and it only commits about
115 ps after the mid-rail crossing of ``clk``. Four inverters square fb and delay it by the same
amount, so the 50 % point lands close to the strobe. The inverters also make the comparator see
the same fast edge whatever the rise time of fb.

Ports
-----

===========  =========  ==================================================================
Port         Direction  Function
===========  =========  ==================================================================
vdd, vss     supply     1.2 V core supply
clk          input      strobe, ref_d from hydex_dline, rising edge active
dp           input      feedback clock fb, CMOS
dn           output     mid-rail reference made inside; left unconnected by the parent
q            output     1 when fb had risen before the strobe, held until the next strobe
qb           output     complement of q
===========  =========  ==================================================================

The port list is unchanged. Only the role of ``dn`` differs from a data input: it carries the
internal reference, and driving it from outside would move the decision level.

Results
-------

Testbench ``sampler`` (signoff sim, corner tt_1v20_27C, schematic). ``clk`` comes from a
hydex_dline at code 32, fed like the reference in the delay-line testbench and loaded by an
sg13g2_dfrbp_1 clock pin. fb comes from a pulse source through 200 Ω and an sg13g2_inv_2 with
10 fF of wire. ``q`` and ``qb`` each drive the D pin of an sg13g2_dfrbp_1 clocked by ref_d. The
fb edge is swept from 30 ps after to 30 ps before the strobe in 2 ps steps. Ten bisection runs
then find the 50 % point. Lead is the time by which fb crosses vdd/2 before ``clk`` does.

=====================  ===========  ==============================================================
Figure                 Value        Note
=====================  ===========  ==============================================================
offset_ps              -2.9 ps      lead at the 50 % point; fb 2.9 ps after the strobe reads as 0
transition_ps          2 ps         last all-0 lead to first all-1 lead, bounded by the step
resolution_ps          587 ps       strobe to sense nodes apart by vdd/2, worst case within 2 fs
                                    of the balance point
power_uw               44.0 µW      one reference period; the divider takes 31 µW
fb rise time           78 ps        10 % to 90 %, at ``dp``
clk rise time          139 ps       10 % to 90 %, at ``clk``
=====================  ===========  ==============================================================

Decisions are monotonic over the whole sweep. Far from the balance point the sense nodes part
within 160 ps to 240 ps of the strobe. A noiseless run cannot show a transition narrower than
the sweep step. The testbench takes 3 min 47 s of CPU time at one corner.

Failures met
------------

- Slow decision at a mid-rail gate. With fb straight on the input pair and 1.5 µm devices, a
  low fb against the 0.6 V reference took over 200 ps to resolve. An fb edge up to 100 ps after
  the strobe still turned the decision to 1. Wider input pair, tail and latch devices brought the
  commit time to about 115 ps, and the four-inverter fb buffer cancels it, which moved the 50 %
  point to -2.9 ps.

Not done
--------

- The offset rests on the buffer delay tracking the commit time of the comparator. This has
  only been run at typical, so the ss and ff corners and the temperature extremes may show a
  larger offset.
- The commit time depends on the rise time of ``clk``, which changes with the delay-line code.
  That code-dependent part of the offset has not been measured.
- No mismatch run, no kickback figure on fb, and no noise estimate.
- The latch always starts at ``q`` = 0 in the testbench. An offset that depends on the previous
  decision has not been measured.
