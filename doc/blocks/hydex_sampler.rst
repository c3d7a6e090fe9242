hydex_sampler
=============

Design
------

The sampler decides at each rising edge of ``clk`` (ref_d) whether the feedback clock on ``dp``
had already risen. It is a StrongARM sense amplifier followed by an SR latch of two
sg13g2_nand2_1 cells. Both sense nodes sit high while the comparator is precharged, so the latch
holds ``q`` and ``qb`` until the next strobe. ``q`` = 1 means that fb rose before the strobe.

Neither input reaches the comparator directly. fb passes a feedback path and ``clk`` a strobe
path, and the two paths are built from the same parts:

=====================  ================================  ================================
Stage                  Feedback path                     Strobe path
=====================  ================================  ================================
input inverter         3/6 µm                            3/6 µm
rppd                   2.5 kΩ                            2.5 kΩ
load behind the rppd   trim bank at the chosen code      copy of the bank at code 16
                       and 3 fF of wire                  and 3 fF of wire
restoring stages       1/2, 1/2 and 2/4 µm inverters     one 0.62/1.24 µm inverter
drives                 one input device (``fb_i``)       tail and precharge (``clk_i``)
=====================  ================================  ================================

The offset at code 16 is therefore the difference between the feedback path's two extra
inverters and the comparator's own commit time after ``clk_i``. In hand runs of the cell with
1.2 kΩ the balance point sat 28 ps after ``clk_i`` at typical, 42 ps at ss_1v14_105C and 19 ps
at ff_1v26_m40C, and the feedback path was longer than the strobe path by 29, 40 and 21 ps. Both
delays are set by gates with full-swing inputs, so they scale together over the corners. The
weak last inverter of the strobe path is the tuning point. With 2.5 kΩ, going from 0.6/1.2 µm to
0.62/1.24 µm moved the offset by 1.3 ps at typical, 1.8 ps at ss_1v14_105C and 0.8 ps at
ff_1v26_m40C in hand runs.

The comparator compares ``fb_i`` with a reference at three quarters of the supply. It is made
inside from two rppd resistors (11.8 kΩ over 35.3 kΩ) and decoupled by two cap_cmim plates, one
to each rail, and it appears on port ``dn``, which the parent leaves unconnected. With fb low
the reference device alone discharges its side, with 0.86 V on its gate even at
ss_1v14_105C. A reference at mid-rail left that device so little overdrive at 1.14 V and
105 °C that an fb edge 70 ps after the strobe could still win.

Trim
----

``trim`` delays fb in the sampler's own branch, so the monitor can null the offset between the
PFD's and the sampler's view of fb without moving ref_d. A higher code delays fb, so the balance
point needs fb earlier. Code 16 is the zero point.

Bit k is 2^k PMOS fingers of 0.15 µm by 0.72 µm with source and drain on ``fb_trim``. A set bit
pulls the gate low through a kit inverter, so a channel forms while ``fb_trim`` is above about
0.4 V and loads the falling edge that follows a rising fb. A clear bit holds the gate at vdd,
where no channel can form. Every gate is driven, so the delay does not depend on earlier codes.
The falling edge pulls each gate along through its channel, so bits 2, 3 and 4 have an
sg13g2_inv_2, an sg13g2_inv_4 and an sg13g2_inv_8. With an inv_1 on bit 4, the step from code 15
to 16 was -0.7 ps at ff_1v26_m40C. With the earlier drivers (inv_1, inv_2 and inv_4 on bits 2
to 4) the step into code 8 was 2.93 ps there, against 2.81 ps with the present ones.

The trim must reach the loop's static phase anywhere over the lock point's reach plus the
sampler's offset, with 5 ps to spare. The pump's static phase reaches about +24 ps at
ss_1v14_105C near the top of the control window, so the trim reaches at least 40 ps on each side
of code 16 at every corner, with a step under 3 ps so that the residue after a null stays under
1.5 ps.

The step is set mostly by the rppd and the gate capacitance, and only partly by the first
inverter, so it spreads less over the corners than a step on an inverter's output alone (1.07 ps
at ff_1v26_m40C to 2.05 ps at ss_1v14_105C in early hand runs). The reach was raised from about
±24 ps by doubling the rppd, and the step then spans 2.64 to 2.91 ps over codes and corners.
In hand runs, fingers of 1.2 µm on the old 1.2 kΩ gave a similar mean step, but it fell from
3.26 to 2.76 ps across the codes at ss_1v14_105C and the late reach was 38.2 ps at
ff_1v26_m40C. The fingers are long and narrow because their junctions and overlaps load the node
at every code.

Ports
-----

===========  =========  ==================================================================
Port         Direction  Function
===========  =========  ==================================================================
vdd, vss     supply     1.2 V core supply
clk          input      strobe, ref_d from hydex_dline, rising edge active
dp           input      feedback clock fb, CMOS
dn           output     reference at 0.75 vdd made inside; left unconnected by the parent
q            output     1 when fb had risen before the strobe, held until the next strobe
qb           output     complement of q
trim0..4     input      fb delay code, CMOS, trim0 is the LSB; 16 is the zero point and a
                        higher code delays fb
===========  =========  ==================================================================

Driving ``dn`` from outside would move the decision level. The loads on ``dp`` and ``clk`` are
each one 3/6 µm inverter and 5 fF of wire.

Results
-------

Testbench ``sampler`` (signoff sim, schematic, one ngspice thread). ``clk`` comes from a hydex_dline at code 32, fed
like the reference in the delay-line testbench and loaded by an sg13g2_dfrbp_1 clock pin. fb
comes from a pulse source through 200 Ω and an sg13g2_inv_2 with 10 fF of wire. Each trim bit
comes from an sg13g2_inv_1. ``q`` and ``qb`` each drive the D pin of an sg13g2_dfrbp_1 clocked
by ref_d.

At code 16 the fb edge is swept from 30 ps after to 30 ps before the strobe in 2 ps steps, and
ten bisection runs then find the 50 % point. Lead is the time by which fb crosses vdd/2 before
``clk`` does, and the offset is that lead at the 50 % point. The delay from fb to the comparator's
input is then taken at all 32 codes, and two more bisections find the offset at codes 0 and 31,
from a bracket around the point that the delays predict, widened in 16 ps steps where needed.

======================  ==============  ==============  ==============  ====================================
Figure                  tt_1v20_27C     ss_1v14_105C    ff_1v26_m40C    Note
======================  ==============  ==============  ==============  ====================================
offset_ps               0.6 ps          -0.9 ps         1.1 ps          code 16
trim_step_ps            2.74 ps         2.81 ps         2.73 ps         (offset31 - offset0)/31
trim_reach_early_ps     44.1 ps         45.5 ps         44.3 ps         offset16 - offset0
trim_reach_late_ps      40.9 ps         41.8 ps         40.4 ps         offset31 - offset16
trim_step_min_ps        2.70 ps         2.75 ps         2.64 ps         smallest of 31 delay steps
trim_step_max_ps        2.83 ps         2.91 ps         2.82 ps         largest of 31 delay steps
trim_monotonic          1               1               1
transition_ps           2 ps            2 ps            2 ps            bounded by the 2 ps sweep
resolution_ps           586 ps          828 ps          477 ps          strobe to sense nodes vdd/2 apart,
                                                                        worst case
power_uw                57.1 µW         51.1 µW         67.7 µW         one reference period
fb_rise_ps              106 ps          145 ps          77 ps           10 % to 90 % at ``dp``
clk_rise_ps             145 ps          198 ps          107 ps          10 % to 90 % at ``clk``
run time                4 min 52 s      5 min 40 s      5 min 3 s       wall time, one ngspice thread
======================  ==============  ==============  ==============  ====================================

The reach is over 40 ps on each side at every corner, every step is positive, and the offset at
code 16 sits within 1.2 ps of zero. After a null the residue is at most half of the largest step,
1.5 ps. Of the power, 30 µW is the reference divider.

The cell with 1.2 kΩ gave, in the same testbench, a reach of 25.9, 28.8 and 25.2 ps early and
22.9, 25.0 and 22.5 ps late at tt_1v20_27C, ss_1v14_105C and ff_1v26_m40C, steps of 1.46 to
1.96 ps, and offsets of 0.5, -1.6 and 1.9 ps. Its resolution figures were 544, 807 and 395 ps.
The comparator is unchanged. Away from the balance point (leads over 10 ps) the resolution
time grew by 36 to 38 ps at typical and ff_1v26_m40C, which is the strobe path's larger rppd.
Near the balance point the worst case follows how close the bisection happened to land. In both
cells the worst run was the last bisection run, nearest the 50 % point, at typical and
ff_1v26_m40C.

The model bench measures the sampler again with its own deck (fb from an sg13g2_inv_2 behind
200 Ω, trim through rppd) and then runs the monitor on the model. Its last CI run was on the cell
with 1.2 kΩ:

======================  ==============  ==============  ==============
Figure                  tt_1v20_27C     ss_1v14_105C    ff_1v26_m40C
======================  ==============  ==============  ==============
sampler_offset_ps       0.98 ps         -0.97 ps        2.54 ps
sampler_trim_ps         1.59 ps         1.77 ps         1.55 ps
sampler_trim_range_ps   49.4 ps         54.7 ps         48.0 ps
sampler_tau_ps          16.8 ps         30.1 ps         8.9 ps
monitor_trim            22              25              19
======================  ==============  ==============  ==============

Resolution is timed from the mid-rail crossing of ``clk``, so it includes the strobe path (about
133 ps at typical). The worst case is the bisection run closest to the balance point. Decisions
are monotonic over the whole sweep at every corner. A noiseless run cannot show a transition
narrower than the sweep step.

Failures met
------------

- Slow decision at a mid-rail gate. With fb straight on the input pair and 1.5 µm devices, a
  low fb against the 0.6 V reference took over 200 ps to resolve. Wider devices brought the
  commit time to about 115 ps at typical, but at ss_1v14_105C an fb edge 70 ps after the strobe
  still turned the decision to 1. The offset at code 16 was -6.4 ps at typical, +13.1 ps at
  ff_1v26_m40C and -38.9 ps at ss_1v14_105C (the last from the model bench), so the trim could
  not reach zero at the slow corner. The reference now sits at 0.75 vdd and the strobe reaches
  the comparator through a copy of the feedback path.
- Corner temperature overridden. The testbench carried ``.temp 27``, which overrides the
  corner's temperature, and signoff sim refused an ss_1v14_105C run for it. The earlier
  ff_1v26_m40C figures (offset +29.6 ps, resolution 367 ps, ``clk`` rise 112 ps) fit a run at
  27 °C. The previous cell gave +13.1 ps, 401 ps and 103 ps at -40 °C. The line is gone.
- Fixed delay of the trim bank. Binary gate loads behind a four-inverter buffer added 49 ps at
  code 16 (24 ps of trim and the rest from the bank's off-state loading). The loads are now PMOS
  channels on long narrow fingers behind an rppd.
- Trim short of the loop's static phase. With 1.2 kΩ the trim reached 22.5 to 25.0 ps on the
  late side, which did not cover the pump's static phase at ss_1v14_105C (about +24 ps near the
  top of the window) with the offset and 5 ps to spare. The rppd is now 2.5 kΩ in both paths,
  which gives over 40 ps each side.
- Supply parameter in the testbench. The testbench carried ``.param vdd=1.2`` after the corner's
  own definition. In signoff's runs the corner's value held (q settled at 1.14 V at
  ss_1v14_105C), but in a plain ngspice deck the later definition of a parameter wins, so the
  line is gone.
- Complement on the input pair. A version that fed the inverted fb to the input device, so that
  a late fb met a device at full gate drive, resolved slowly near the balance point (960 ps at
  typical in a hand run), because the weak mid-rail side had to finish the decision alone.

Not done
--------

- The offset's dependence on the delay-line code, through the rise time of ``clk``, is known
  only from hand runs at tt_1v20_27C (+1.2 ps at code 0, +0.7 ps at code 32 and -0.4 ps at
  code 63, to 0.2 ps). It has not been run at the other corners.
- No mismatch run, no kickback figure on fb, and no noise estimate.
- The latch always starts at ``q`` = 0 in the testbench. An offset that depends on the previous
  decision has not been measured.
- The settling of the fb delay after a trim change close to an fb edge has not been simulated.
- The wire loads on ``fb_trim``, ``clk_trim``, ``fb_i`` and ``clk_i`` are estimates.
- The trim's reach is set against the pump's static phase as the pump bench gives it today. The
  spare over the lock point's reach is the model bench's figure.
