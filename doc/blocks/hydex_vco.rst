hydex_vco
=========

Design
------

The oscillator is a complementary cross-coupled pair (NMOS and PMOS) on the 1.5 nH
coil, fed from a PMOS tail that mirrors the diode-connected PMOS at ``i_vco`` twenty
times, so 100 uA from hydex_bias gives about 2 mA. The two pairs run near threshold
(NMOS 60 um, PMOS 120 um) because both gate-source voltages and the tail must fit in
1.2 V. Their capacitance is part of the tank, and a 0.95 pF cap_cmim across the tank
sets the top of the range.

Coarse tuning is a 5-bit binary cap_cmim bank. Each bit is a pair of plates with an
NMOS switch between them. A bit at 1 turns its switch off and lifts both plates to vdd
through 20 kohm, which shrinks the junction capacitance left on the tank, so the
frequency rises with the code. Plate sizes include the perimeter term so the bits are
exactly binary. The switches are sized for an estimated bank Q near 40 (12 um, 55 ohm
for the LSB).

Fine tuning uses sg13_lv_nmos varactors with rfmode=1. Their gates are AC-coupled to
the tank and biased through 20 kohm, and source and drain sit on ``vctrl``, so the
frequency rises with ``vctrl``. Three groups have gate biases at 0.54 vdd, 0.79 vdd
(from a 60 kohm ladder switched off by ``en``) and vdd, so they turn on at staggered
control voltages and Kvco stays within about 120 to 175 MHz/V over the window. The
group biased at vdd is long-channel (1 um) for a lower threshold, which moves its
transition towards the top of the window.

``en`` low opens the switch between ``i_vco`` and the tail gate, pulls the tail gate
to vdd and stops the ladder current, so the oscillator is off.

Ports
-----

======================= ========= ===================================================
Port                    Direction Function
======================= ========= ===================================================
vdd, vss                supply    1.2 V core supply
tp, tn                  inout     tank nodes, coil (hydex_coil) connected outside
vctrl                   input     control voltage, window 0.3 V to vdd - 0.3 V
band0 ... band4         input     band code, CMOS, 31 is the highest frequency
i_vco                   input     diode-connected PMOS, hydex_bias sinks 100 uA
en                      input     CMOS enable, low stops the tail
======================= ========= ===================================================

Testbench
---------

The vco bench (``signoff sim signoff/hydex.toml vco``) runs benches/vco.py. The coil is
across tp and tn, hydex_bias feeds ``i_vco``, hydex_obuf loads the tank with its 100 fF
serializer load, and the first divider cell hydex_div23_cml divides by 2 on the tank
with 26 fF a side standing for the second cell's input. ``vctrl`` sits on the loop
filter's 0.9 pF last capacitor and is driven through 1 kohm, so the static curve settles
within a point. The band and enable inputs are driven through 1 kohm.

Every point is its own transient with trap integration and at most 5.2 ps a step (at
least 50 steps a cycle). How a point leaves its operating point decides how long it
takes to settle, because three parts of the VCO move slowly once the tank runs:

- The running tank sits about 90 mV below its DC common mode, and the tail node about
  70 mV below its DC level. The tail's step couples through the tail device onto
  ``pgate``, which only the pass gate from ``i_vco`` restores, over some 30 ns at -40 C.
- The AC-coupled varactor gates and the ladder nodes ``vb0`` and ``vb1`` follow the
  tank's step through 20 kohm and the 60 kohm ladder, over tens of nanoseconds.
- The varactors are nonlinear, so the kick itself leaves each gate's mean off its bias
  (27 mV low on group 2 at 0.85 V), and that offset decays through 20 kohm with a time
  constant near 11 ns. It moved band 16 at 0.85 V by 2.4 MHz between 4 and 37 ns.

The first cut's bench started every point 0.1 V either side of vdd/2 and read band 16 at
0.35 V 5.5 MHz high after 8 ns. Points therefore start from pilot runs at their own
temperature and supply, in band 16 for the first sweep and in the band nearest the
target after it:

- At a temperature not met before, a first pilot (6 ns) leaves the free operating point
  with a large kick and gives the operating point and rough running levels. A second
  pilot (6 ns) starts from those with the tank and the tail held at them while the
  operating point is found, and gives the running common mode, tail level and amplitude.
- At a supply extreme whose temperature has run already, one pilot (6 ns) starts from
  the levels at that temperature and the nearest supply, which are as close as the first
  pilot's, and an operating point of its own is found first. A pilot that loses over a
  quarter of that amplitude is followed by a second, so a tank that dies slowly is still
  caught there as it is by the two pilots.
- For every control voltage a gate pilot (1.6 ns) measures each varactor gate's offset
  from its bias between 0.3 and 1.6 ns. The gate pilots of one condition share a session.

A point then holds the tank, the tail, the varactor gates (against their offset) and the
ladder nodes while its operating point is found, and a 60 ps differential current pulse
brings the tank to the amplitude last seen in its own band (the pilot's before the band
has run). The held levels' distances from the operating point come from the swing, so
they are taken times the square of the amplitude ratio to the pilot's, in quarters. A
weak band far from the target, started with the pilot's full levels, lost its swing. The
pilots' own frequencies are not used. The search for a held operating point starts from
the node voltages of the condition's pilot (``.nodeset``). That takes about two thirds off
its cost, and in a comparison of six points at typical it moved no frequency by 1 Hz.

Frequency comes from the differential zero crossings. Three equal windows after the
start judge the settling: the last step between them is taken as part of a geometric
approach and the rest of that series is added, a step that does not shrink never
settles, and small steps count as they are. Each point is judged at every stop of its
kind in turn and ends at the first whose windows have settled. The bench drives ngspice
through a pipe for this: the transient halts at a breakpoint, its waves are written and
measured, and it resumes only when they have not settled.

======= ===================== ===================== ========= =========== ===========================
Kind    Stops                 Windows from          Tolerance Small steps Used for
======= ===================== ===================== ========= =========== ===========================
coarse  2.2, 2.4, 2.6, 2.8,   0.2, 0.2, 0.2, 0.4,   3 MHz     0.3 MHz     bands far from the target,
        3.2, 3.6, 4 ns        0.8, 0.9, 1 ns                              at 0.3 V, vdd/2 and vdd -
                                                                          0.3 V, and the kept bands'
                                                                          neighbours off vdd/2
search  6 ns                  1.5 ns                1 MHz     0.1 MHz     the corner's points at vdd/2
                                                                          near the target
fine    5, 6 ns               0.5, 1.5 ns           1 MHz     0.1 MHz     kept bands' curves, drift,
                                                                          held band (coarse where
                                                                          far from the least)
long    7, 10.5, 14 ns        2.5, 3.75, 5 ns       as its    as its      a point that has not
                                                    kind      kind        settled, kicked to the
                                                                          amplitude it ran at
======= ===================== ===================== ========= =========== ===========================

The first coarse windows hold two cycles down to 3 GHz and those of the third stop down to
2.5 GHz. A stop whose windows hold too few crossings to be measured counts as not settled,
and only at the last stop does that fail the bench. The points at vdd/2 that the
band search counts are judged only at the full fine length, because a count can turn on
a tenth of a megahertz: at ss_1v14_105C band 22 sits 0.12 MHz above a count boundary, and
a reading 0.2 MHz lower keeps band 22 alone instead of bands 21 and 22. For the same
reason their pilots are run afresh in the band near the target.

A long point that has not settled fails the bench, and so does a point or pilot whose
tank does not run at the corner's own temperature and supply. At the other temperature and
supply extremes such a tank is a result, not a bench failure: the bench counts the
condition in dead_extremes, leaves out every figure that needs it (drift and Kvco spread
for the cold point at the corner's supply, the held band for any extreme) and prints the
rest. Points run in ``HYDEX_VCO_WORKERS`` ngspice sessions side by side (2 unless set
lower, never more than 2). A session holds the points of one condition, control voltage
and amplitude class, which share their held levels, and a group of over six points is
split over the workers. Kicks and classes come from the results held before a batch, so
the outcome does not depend on which session ends first.

All 32 bands are run at vdd/2 first (coarse), and the three bands nearest the target
again (search). The band is chosen from that table as the logic's search chooses it
(hydex/bandsearch.py). A binary search over band[4:0] at ratio 16 with ``vctrl`` at
vdd/2 decides each bit on a 128-cycle reference count against 199.5 (ratio 24.9375),
raising the bit when the count is lower. The chosen band is counted over 512 cycles, its
neighbour on the other side of 798 is counted too, and the nearer is kept. A count may
read either integer around its true value, so the bench follows every branch, and
span_low_ghz and span_high_ghz are the worst over all bands that can be kept. A search
that can run off either end of the table fails the bench, as the logic raises cal_fail
there. overlap_steps is the least overlap of adjacent bands over all 32, as a share of
the step between them at vdd/2.

The kept bands and their neighbours get seven control voltages: the window's ends, vdd/2
and vdd/2 -+ 0.1 and 0.25 V. Those of the kept bands are fine, and those of the
neighbours are coarse but at vdd/2 (search), since they feed only the overlap and the step
around the chosen band. The other bands get the window's ends (coarse), so no point runs
twice but the three at vdd/2 and the long reruns. kvco_mhz_per_v is the slope between
vdd/2 -+ 0.1 V, and kvco_mean_mhz_per_v the gain step's mean between vdd/2 -+ 0.25 V.
The lock point can sit anywhere that the choice error (half a step and one 512-cycle
count) and the drift move it, which is reach_low_v to reach_high_v. kvco_min_mhz_per_v
and kvco_max_mhz_per_v are the least and largest slope between adjacent points over the
segments that overlap that reach, and kvco_spread_pct the larger distance of the two from
the mean, in percent.

drift_ppm_per_c is the chosen band at vdd/2, at -40 C and 105 C at the corner's process
and supply.

Held band
---------

held_band_margin_mhz checks that a band chosen at one temperature and supply extreme
still covers 3.103 to 3.125 GHz inside the window at the other temperature, at either
supply. At each of the four extremes the bench simulates the bands near the target at
vdd/2 (fine), starting from the band nearest the target in the corner's table times the
drift measured at that temperature, and takes the rest of the table from the corner's
table, scaled at the nearest simulated band. To sweep the choice error across a whole
step, every frequency at both extremes is scaled by 41 factors that move the target from
half a step below the chosen band to half a step above. A band that was not simulated may
take part only when it lies over a step from the target. The margin is the least distance
of 3.103 GHz above the band's frequency at 0.3 V, or of 3.125 GHz below its frequency at
vdd - 0.3 V, over all factors, kept bands and pairs of extremes. held_cold_to_hot_mhz and
held_hot_to_cold_mhz give the two directions, and held_band_margin_mhz the worse.

Only the window ends that can set the margin are run at the hold extremes. A band's
frequency at either end rises with the band, and every frequency is taken times the
factor, so a band kept at some factor cannot set the low end's margin when a higher band
is kept at that factor or a larger one. The high end is the mirror image. That leaves
about two thirds of the ends (16 of 24 at tt_1v20_27C), and the bench checks that the
ends it ran rise with the band.

Those ends are fine where they can decide a figure. Each end's margin is first estimated
from the hold extreme's table at vdd/2 and the corner's curve of that band, and an end
estimated over 10 MHz above the least margin of its direction runs coarse. Once run, a
coarse end whose margin lies within both tolerances (4 MHz) of the least runs again,
fine, so both directions' figures come from fine ends. The margin of a pair listed in
vco_summary.json can come from a coarse end where it is far from the least.

Start-up is checked at each of the four extremes in the lowest band that the search can
visit there, at vdd/2. That transient leaves the free operating point with a 12 fC
differential pulse (about 7 mV). start_tau_ns is the slowest growth time constant of the
differential envelope while it stays under 0.2 V, so the transient stops at the first
half nanosecond by which the envelope has passed 0.2 V, or at 6 ns. A tank whose envelope
falls is counted in dead_extremes.

The tuning data goes to vco_tuning.csv and vco_summary.json in the run folder (the
summary also lists every held pair and start-up). ``python3 benches/plot_vco.py
RUN_FOLDER`` draws doc/plots/vco_tuning.png from them. cpu_s is the CPU time that the
ngspice runs report, and cpu_sweep_s, cpu_drift_s, cpu_held_s and cpu_start_s split it.
sessions and simulated_ns count the ngspice sessions and the simulated time, and
vco_sessions.csv gives each session's kind, condition, points, simulated time and CPU.

Results
-------

Schematic, ``signoff sim signoff/hydex.toml vco`` at each corner, on the bench as committed
with this table (the held band's coarse ends and staged long reruns included). CPU is in
the last rows: each corner ran with ``HYDEX_VCO_WORKERS=1`` beside the bench before these
stops and sessions (commit 1465fef), so that both saw the same load on a shared machine.
The earlier bench's spans and held margins agree with those below within 0.5 MHz. Its fine
points at the corner agree within 0.22 MHz at tt and ff and within 1.1 MHz at ss, where
two of them started from other kicks, and its coarse points within 2.7 MHz.

======================= ============= ============= ============= ===========================
Figure                  tt_1v20_27C   ss_1v14_105C  ff_1v26_m40C  Note
======================= ============= ============= ============= ===========================
span_low_ghz            3.0725        3.0845        3.0758        at most 3.103
span_high_ghz           3.1595        3.1480        3.1660        at least 3.125
overlap_steps           2.86          2.32          3.58          at least 0.333
band, band_outcomes     16, 1         22, 2         10, 1         chosen by the search
span_below_mhz          39.3          40.6          39.9          chosen band, from vdd/2
span_above_mhz          47.7          46.0          50.3
kvco_mhz_per_v          142.4         163.7         117.4         vdd/2 -+ 0.1 V
kvco_mean_mhz_per_v     148.2         none          137.3         vdd/2 -+ 0.25 V
kvco_min, max           125.0, 170.3  none          115.8, 175.4  over the reach
reach_low_v, high_v     0.34, 0.81    none          0.30, 0.96
kvco_spread_pct         15.7          none          27.7
step_mhz                20.8          21.9          17.0          around the chosen band
f_min_ghz, f_max_ghz    2.804, 3.508  2.687, 3.397  2.922, 3.622  band 0 at 0.3 V, band 31
                                                                  at the top
drift_ppm_per_c         -43.2         none          -98.7         -40 C to 105 C at vdd/2
drift_mhz               -19.5         none          -44.6
held_cold_to_hot_mhz    0.9           (16.3)        -23.0         ss: the pairs that ran
held_hot_to_cold_mhz    -10.2         (12.3)        -37.2
held_band_margin_mhz    -10.2         none          -37.2         the worse direction
dead_extremes           0             1             0             -40 C and 1.14 V at ss
start_tau_ns, band      2.87, 8       3.89, 16      0.95, 8       slowest of the extremes
                                                                  that run
swing_se_v              0.324         0.276         0.327         chosen band at vdd/2
tank_cm_v               0.452         0.480         0.430
power_mw                2.28          1.91          2.41          VCO supply with the diode
settle_mhz              0.72          0.82          0.51          largest of a fine point
points, long_points     138, 0        126, 5        133, 0        pilots not counted
pilots                  31            22            25
sessions, simulated_ns  48, 519       50, 537       42, 467       one worker
cpu_s                   227           231           213           one worker, beside the
                                                                  earlier bench
cpu_s, earlier bench    413           393           399           1465fef, 71, 67 and 63
                                                                  sessions, 908, 894 and
                                                                  849 ns simulated
======================= ============= ============= ============= ===========================

doc/plots/vco_tuning.png is the tt_1v20_27C run of the earlier bench (generated by
benches/plot_vco.py). Band 16's local slope at tt is 125 MHz/V in the lowest 50 mV of the
window, 131 to 134 MHz/V up to 0.6 V, 154 MHz/V from 0.6 to 0.7 V, 170 MHz/V from 0.7 to
0.85 V and 133 MHz/V in the top 50 mV, against a gain-step mean of 148 MHz/V.

Both corners meet range_low, range_high and band_overlap with the band that the search
keeps. Neither meets the held band or a Kvco spread of 15%, and both come from the drift.
At tt_1v20_27C the band drifts 19.5 MHz, and a band chosen at 105 C and 1.26 V
(band 18 at the worst factor) runs 10.2 MHz above 3.103 GHz at 0.3 V once held at
-40 C and 1.14 V. Chosen cold and held hot, band 15 keeps 0.9 MHz at worst. The lock
point's reach (0.34 to 0.81 V) then takes in the lowest segment, at 15.7% below the mean.
At ff_1v26_m40C the drift is 44.6 MHz, so the lock point's reach covers the
whole window, and every held pair misses, by about 13 to 37.2 MHz.

At ss_1v14_105C the first cut does not oscillate at -40 C and 1.14 V, one of the held
band's extremes. Band 22 at vdd/2 decays from 0.56 V to 0.06 V differential over the
two pilots, with a time constant near 5 ns at large and small swing alike, while the
tail node rises to within 45 mV of vdd. The pair's two gate-source voltages leave the
tail no headroom there. The first cut's bench read its ss drift figure (+21.9 ppm/C) at
that extreme from 8 ns points started 0.1 V either side of vdd/2. At 105 C
band 0 runs near 0.09 V differential at 0.3 V, and a small kick grows by e only every
45 ns or so. The kept bands there hang on band 22, 0.09 to 0.12 MHz above a count
boundary in every run so far, and band 21 read 1.05 MHz apart between two runs whose only
difference was the coarse point that set its kick, so the outcome at ss is not resolved
by the bench's 1 MHz tolerance.

Temperature drift
-----------------

The first cut drifts as in the table. Design failures traces this to the constant-gm
tail current, which rises about 46% from -40 C to 105 C, and to the pairs' capacitance,
which follows their inversion level, rather than to the varactor threshold that we first
suspected. The attempts to cut it are recorded there (VCO temperature drift, and its
fourth attempt), and none of them is in the netlist. The first cut's bench read -59 ppm/C
at tt from points started off their running levels. The present bench holds those
levels, so its figures replace that one.

Failures met
------------

- The first pair (NMOS 12 um, PMOS 30 um) did not start. At 2 mA both gate-source
  voltages were near 0.55 V, the tail had under 0.1 V and ran in triode at 0.6 mA.
  Widening both pairs four to five times brought the tail current and the start-up gain back.
- With 4 um LSB switches the tank barely oscillated at the low bands. The switch
  resistance gave the bank an estimated Q near 12, and 12 um per LSB raised it to
  about 40.
- Three varactor groups on equal ladder steps peaked Kvco at mid-window (225 MHz/V)
  and fell to 130 MHz/V at the top. Wider bias spacing, a smaller middle group and a
  long-channel top group flattened it. The top of the window still has the lowest
  slope, because no gate bias above vdd is available.

Not done
--------

- The first cut does not oscillate at ss, -40 C and 1.14 V, so vco_extremes misses at
  ss_1v14_105C and the drift, Kvco spread and held band have no figure there. range_low,
  range_high and band_overlap are met at ss, where they are measured at the corner's own
  temperature and supply.
- The held band misses at tt and ff, and the Kvco spread is over 15% at both, because of
  the drift.
- The bench takes 213 to 231 s of CPU a corner on the shared machine, about 56% of the
  earlier bench beside it, against 5 minutes in the plan. At tt_1v20_27C the coarse points
  take 48% of the simulated time, the fine and search points 31%, the pilots 18% and the
  start-up runs 3%. The count of coarse points is set by the overlap over all 32 bands and
  their length by windows of two cycles, and the simulated time is about three quarters of
  the CPU. Each control voltage and amplitude class needs its own session, because its held
  levels differ, and each session costs about 0.6 s to load.
- The bench holds nets inside hydex_vco by name (the tail, the varactor gates and the
  ladder nodes), so another VCO netlist needs its start adapted.
- Supply pushing, phase noise and mismatch were not simulated.
