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
115 ps after the mid-rail crossing of ``clk``. The fb branch delays fb by about the same amount,
so the 50 % point lands close to the strobe. It is an inverter (3/6 µm), a 1.2 kΩ rppd, the
trim loads on the node behind the rppd (``fb_trim``) and a second inverter (1/2 µm) that restores
the edge for the input pair.

Trim
----

``trim`` delays fb in the sampler's own branch, so the monitor can null the offset between the
PFD's and the sampler's view of fb without moving ref_d. A higher code delays fb, so the balance
point needs fb earlier. Code 16 is the zero point.

Bit k is 2^k PMOS fingers of 0.15 µm by 0.72 µm with source and drain on ``fb_trim``. A set bit
pulls the gate low through a kit inverter, so a channel forms while ``fb_trim`` is above about
0.4 V and loads the falling edge that follows a rising fb. A clear bit holds the gate at vdd,
where no channel can form. Every gate is driven, so the delay does not depend on earlier codes.
The falling edge pulls each gate along through its channel, so bits 3 and 4 have an sg13g2_inv_2
and an sg13g2_inv_4. With an inv_1 on bit 4, the step from code 15 to 16 was -0.7 ps at
ff_1v26_m40C.

Two choices keep the step between 1.4 ps and 1.8 ps at the typical and fast corners:

- The step is set mostly by the rppd and the gate capacitance, and only partly by the first
  inverter. In hand runs with gate loads on an inverter's output alone the step ran from 1.07 ps
  at ff_1v26_m40C to 2.05 ps at ss_1v14_105C, too small at ff for ±20 ps.
- The fingers are long and narrow. The junctions and overlaps of the 31 fingers load the node at
  every code, and a first version with NMOS gate capacitors (0.3 µm by 0.29 µm, source and drain
  switched to a rail) added about 30 ps of fixed delay in hand runs. That moved the offset at code 16 to +25 ps.

The sampler's input on ``dp`` is larger than before the trim (9 µm of gate against 3 µm), so
the fb rise time in the testbench grew from 78 ps to 107 ps.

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
trim0..4     input      fb delay code, CMOS, trim0 is the LSB; 16 is the zero point and a
                        higher code delays fb
===========  =========  ==================================================================

Driving ``dn`` from outside would move the decision level.

Results
-------

Testbench ``sampler`` (signoff sim, schematic). ``clk`` comes from a hydex_dline at code 32, fed
like the reference in the delay-line testbench and loaded by an sg13g2_dfrbp_1 clock pin. fb
comes from a pulse source through 200 Ω and an sg13g2_inv_2 with 10 fF of wire. Each trim bit
comes from an sg13g2_inv_1. ``q`` and ``qb`` each drive the D pin of an sg13g2_dfrbp_1 clocked
by ref_d.

At code 16 the fb edge is swept from 30 ps after to 30 ps before the strobe in 2 ps steps, and
ten bisection runs then find the 50 % point. Lead is the time by which fb crosses vdd/2 before
``clk`` does, and the offset is that lead at the 50 % point. The delay from fb to the comparator's
input is then taken at all 32 codes, and two more bisections find the offset at codes 0 and 31,
from a bracket around the point that the delays predict, widened in 16 ps steps where needed.

======================  ==============  ==============  ==============================================
Figure                  tt_1v20_27C     ff_1v26_m40C    Note                                          
======================  ==============  ==============  ==============================================
offset_ps               -6.4 ps         29.6 ps         code 16
trim_step_ps            1.58 ps         1.58 ps         (offset31 - offset0)/31
trim_range_low_ps       26.0 ps         25.9 ps         offset16 - offset0
trim_range_high_ps      23.0 ps         23.1 ps         offset31 - offset16
trim_step_min_ps        1.47 ps         1.40 ps         smallest of 31 delay steps
trim_step_max_ps        1.76 ps         1.65 ps         largest of 31 delay steps
trim_monotonic          1               1
transition_ps           2 ps            2 ps            bounded by the 2 ps sweep
resolution_ps           591 ps          367 ps          strobe to sense nodes vdd/2 apart, worst case
power_uw                42.9 µW         51.6 µW         one reference period
fb_rise_ps              107 ps          82 ps           10 % to 90 % at ``dp``
clk_rise_ps             139 ps          112 ps          10 % to 90 % at ``clk``
CPU time                11 min 2 s      9 min 23 s
======================  ==============  ==============  ==============================================

At tt_1v20_27C and ff_1v26_m40C the range is over ±20 ps and every step is positive. After a
null the residue is at most half of the largest step.

At ss_1v14_105C the testbench stops with an error, and prints no figures. Its bisection at
code 16 converged on a lead of +29.8 ps (run log), but at code 0 the sampler still read 1 with
fb 70 ps after the strobe. That run had inv_1 drivers on every trim bit. With fb low, the input
pair sees 0 V against the mid-rail reference, which at 1.14 V and 105 °C leaves the reference
device little overdrive, so the comparator takes a long time to commit. An fb edge that reaches
the input pair before then still wins. The four-inverter buffer of the previous cell delayed fb by
157 ps at this corner and kept the edge out of that window (offset -25.5 ps, hand run), and the
trim's faster path at low codes does not. The comparator must commit faster at the slow corner
before the trim's range can be shown there.

The offset at code 16 also moves with the corner, from -6.4 ps at typical to about +30 ps at the
fast and slow corners, because the comparator's commit time and the fb path do not track each
other. The previous cell gave -2.9 ps at typical (its testbench), and +8.0 ps at fast and
-25.5 ps at slow in hand runs of the same bisection. The trim moves the balance point by more than ±20 ps around code 16, but at
ff_1v26_m40C that is between +3.6 ps and +52.7 ps of lead, which leaves out zero lead.

Decisions are monotonic over the whole sweep at code 16. A noiseless run cannot show a
transition narrower than the sweep step.

Failures met
------------

- Slow decision at a mid-rail gate. With fb straight on the input pair and 1.5 µm devices, a
  low fb against the 0.6 V reference took over 200 ps to resolve. An fb edge up to 100 ps after
  the strobe still turned the decision to 1. Wider input pair, tail and latch devices brought the
  commit time to about 115 ps, and the fb buffer cancels it.
- Fixed delay of the trim bank. Binary gate loads behind the four-inverter buffer added 49 ps at
  code 16 (24 ps of trim and the rest from the bank's off-state loading). The buffer is now two
  inverters with an rppd, and the loads are PMOS channels on long narrow fingers.

Not done
--------

- The trim's range at ss_1v14_105C, where the comparator commits too late (see Results). The
  fb delay step there averaged 1.67 ps to 1.78 ps over the two halves of the code range, in a
  hand run of the fb path alone with inv_1 drivers on every bit.
- The offset at code 16 is not centred at ss_1v14_105C and ff_1v26_m40C.
- The commit time depends on the rise time of ``clk``, which changes with the delay-line code.
  That code-dependent part of the offset has not been measured.
- No mismatch run, no kickback figure on fb, and no noise estimate.
- The latch always starts at ``q`` = 0 in the testbench. An offset that depends on the previous
  decision has not been measured.
- The settling of the fb delay after a trim change close to an fb edge has not been simulated.
- The wire load on ``fb_trim`` (3 fF) is an estimate.
