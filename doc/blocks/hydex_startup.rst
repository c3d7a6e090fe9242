Start-up testbench
==================

Design
------

The start-up testbench runs hydex_bias, hydex_vco with its coil, hydex_obuf and hydex_div on
transistors from the rising edge of en, with no other reset than div_rst. It checks that the
divider, held in reset while the tank starts and released once the tank has settled, counts
the band search's ratio of 16 from its first periods.

The deck is the top level's start-up path:

- en and div_rst come from behavioural sources behind 200 Ω and a sg13g2_buf_1 each, with 50 ps
  edges. en rises at 0.5 ns and div_rst is high from the start.
- The tank runs in band 16, where the band search starts, with vctrl at vdd/2 from two equal
  rppd (about 1 kΩ together) on the filter's last capacitor. It carries the coil from the
  configuration's spice include, 12 fF of wiring a node, hydex_obuf with 100 fF a side as the
  serializer's input, and hydex_div.
- hydex_div divides by 16 (p0 to p3 low). fb is loaded as in the divider testbench: a
  sg13g2_dfrbp_1 for the PFD's fb flip-flop, hydex_sampler at trim code 16 with its strobe low,
  a sg13g2_buf_1 for the modulator's clock and 8 fF of wire.
- trap, with a step of a fiftieth of a tank period at an upper bound of band 16's frequency
  (3.15, 3.05 and 3.28 GHz at tt, ss and ff). The bench fails when the tank runs faster.

Every node of the tank and its loads is symmetric, so a noiseless tank stays at rest. A seeded
differential current across the tank stands for the thermal noise of the coil's series loss,
about 1 µA rms in samples 25 ps apart. The coil's loss is the smallest of the tank's noise
sources, so the simulated start comes late rather than early. It is a behavioural PWL, because
a transient noise source placed a breakpoint at every sample (5621 time points over 20 ns
against 3223).

Release
-------

The controller holds div_rst for 2 µs, which is far too long to simulate. The run pauses every
2 ns and reads the tank's swing (half the peak-to-peak of tp - tn) in 1 ns windows from en. It
releases div_rst at the first pause at which the last four windows are above 0.1 V and within
1.5% of each other. The swing then still creeps up for tens of nanoseconds while the varactor
gates settle through 20 kΩ, so the release comes a few percent under the final swing, with the
divider's AC-coupled input (about 3 ns) long settled. The product releases later, with a tank
at least as settled. The bench fails when the release comes before the swing is within 5% of
its final value.

Figures
-------

=================  ==========================================================================
Figure             Meaning
=================  ==========================================================================
vco_start_ns       en to the first 1 ns window from which the swing stays within 5% of its
                   final value (the mean of the last two windows)
release_ns         en to div_rst falling through vdd/2
first_period       the first fb period after the release, in tank periods
fb_ready_ns        en to the end of the first fb period of exactly 16 tank periods
miscounts          periods after fb_ready that are not 16 tank periods, or lie more than a
                   quarter of a tank period off a whole count
periods_checked    periods judged after fb_ready (6)
period_offset      largest distance of a judged period from a whole count
rises_in_reset     fb rising edges between en and the release
swing_v            final differential swing (half peak-to-peak)
tank_ghz           tank frequency over the counted periods
steps_per_cycle    tank periods over the largest step
cpu_s              ngspice's CPU time
=================  ==========================================================================

A period's length is counted from the tank's rising zero crossings. Each fb rise is placed in
its tank period by interpolation between the crossings on either side, so a length is exact
even while the tank's frequency moves. The run ends at the first pause after the sixth period
past fb_ready has closed.

Results
-------

Schematic, one ``signoff sim`` a corner on a shared machine (load average 4 to 8), on the
blocks of commit 0c9fd6c. The tt run took hydex_sampler with its later 2.5 kΩ trim resistors,
which leave its fb input unchanged, and a hand run with the earlier sampler read the same
figures.

==============  =====  =====  =====  ======  ======  ======  =====  ======  ===
Corner          start  rel.   ready  first   misc.   offset  swing  GHz     CPU
==============  =====  =====  =====  ======  ======  ======  =====  ======  ===
tt_1v20_27C     68.0   70.2   76.4   15.86   0 of 6  0.075   0.642  3.1009  228
ss_1v14_105C    112.0  120.2  128.2  16.03   0 of 6  0.067   0.460  2.9904  264
ff_1v26_m40C    44.0   52.2   58.0   16.09   0 of 6  0.055   0.687  3.2129  256
==============  =====  =====  =====  ======  ======  ======  =====  ======  ===

Times are in ns from en, CPU in seconds. fb stayed low through every reset. Every period after
the release counted 16. The fb delay settles over the first three periods after the release
(15.861, 16.075, 16.016, 16.003 tank periods at tt, 16.090, 16.055, 16.009 at ff), so the first
period is up to 0.14 of a tank period off its count.

Most of the start is the bias and the tail. At tt the differential swing stays near 0.1 mV
until about 34 ns, while the bias starts and the VCO's tail gate falls through its 0.6 pF, and
then grows with a time constant near 2 ns. At ss it starts to grow near 70 ns, with a time
constant near 4.7 ns.

Cost
----

The bench costs 228 to 264 s of CPU a corner, against about 60 s aimed at. The run is the
start itself (68, 112 and 44 ns) plus seven fb periods (about 36 ns), and the deck costs 1.5
to 2.7 s of CPU a simulated nanosecond, depending on the corner and the machine's load.
The divider and its fb loads take about 85% of that: over the first 20 ns the deck without them
(the first divider cell alone) ran at 0.35 s a nanosecond against 2.4 s with them. The operating
point with en low needs gmin stepping and costs about 7 s.
