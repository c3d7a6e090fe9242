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

- At a temperature not met before, a first pilot leaves the free operating point
  with a large kick and gives the operating point and rough running levels. A second
  pilot starts from those with the tank and the tail held at them while the
  operating point is found, and gives the running common mode, tail level and amplitude.
- At a supply extreme whose temperature has run already, one pilot starts from
  the levels at that temperature and the nearest supply, which are as close as the first
  pilot's, and an operating point of its own is found first. A pilot that loses over a
  quarter of that amplitude is followed by a second, so a tank that dies slowly is still
  caught there as it is by the two pilots.
- A pilot stops at 4, 5 or 6 ns, and its levels come from the second half of its run. It
  stops before 6 ns only where its frequency has settled within 1 MHz and its envelope
  has moved by under 2% over that half. A tank that is dying or still growing therefore
  runs the full 6 ns, as every pilot did before, and is judged there. The tank that dies
  at ss_1v14_105C, -40 C and 1.14 V swings 55.9 mV single-ended over the second half of
  4 ns, 50.4 mV over that of 5 ns and 45.8 mV over that of 6 ns, against the 50 mV below
  which a tank counts as dead, so only the full pilot catches it. Cut short at 4 ns, the
  pilots of the bench before these stops gave levels at tt_1v20_27C within 2.5 mV and
  1.2% of amplitude of their 6 ns levels.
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
measured, and it resumes only when they have not settled. Now and then ngspice cannot
resume from the time point just past a stop's breakpoint and gives up on a step of one
rounding error (once at ff_1v26_m40C, resuming from 1.9 ns). Such a point runs once more
from its start with the stops from the one it was heading for, and a second failure fails
the bench. vco_summary.json counts these points as resumed_points.

======= ===================== ===================== ========= =========== ===========================
Kind    Stops                 Windows from          Tolerance Small steps Used for
======= ===================== ===================== ========= =========== ===========================
coarse  1.9, 2, 2.2, 2.4,     0.07, 0.07, 0.2, 0.2, 3 MHz     0.3 MHz     bands far from the target,
        2.6, 2.8, 3.2, 3.6,   0.2, 0.4, 0.8, 0.9,                         at 0.3 V, vdd/2 and vdd -
        4 ns                  1 ns                                        0.3 V, and the kept bands'
                                                                          neighbours off vdd/2
search  6 ns                  1.5 ns                1 MHz     0.1 MHz     the corner's points at vdd/2
                                                                          near the target
curve   5, 6 ns               0.5, 1.5 ns           1 MHz     0.1 MHz     kept bands' curves
fine    3, 3.5, 4, 4.5,       a tenth of the stop,  1 MHz     0.1 MHz     drift, held band (coarse
        5, 6 ns               1.5 ns at 6 ns                              where far from the least)
long    3.5, 5, 7, 10.5,      5/14 of the stop      as its    as its      a point that has not
        14 ns                                       kind      kind        settled, kicked to the
                                                                          amplitude it ran at
======= ===================== ===================== ========= =========== ===========================

The first coarse windows start as the kick ends (70 ps) and hold two cycles down to
3.3 GHz, those of the second stop down to 3.1 GHz and those of the fifth down to 2.5 GHz.
A stop whose windows hold too few crossings to be measured counts as not settled,
and only at the last stop does that fail the bench. The points at vdd/2 that the
band search counts are judged only at the full fine length, because a count can turn on
a tenth of a megahertz: at ss_1v14_105C band 22 sits 0.12 MHz above a count boundary, and
a reading 0.2 MHz lower keeps band 22 alone instead of bands 21 and 22. For the same
reason their pilots are run afresh in the band near the target.

The fine stops before 5 ns and the coarse ones before 2.2 ns were added to cut the
bench's CPU. We checked them on the waves of the bench before them at the three corners,
cut short at each stop. Of the fine points that ran 5 ns there (28, 24 and 23 at tt, ss
and ff), a reading at the first settled stop from 3 ns lay within 0.51 MHz of the 5 ns
reading, and the coarse points' first settled stop from 1.9 ns lay within 0.89 MHz of
theirs (94, 89 and 91 points). A first fine stop at 2.5 ns would have moved a reading by
0.86 MHz at ss, too near the 1 MHz tolerance, so the fine stops start at 3 ns. The kept
bands' curves keep their first stop at 5 ns (kind curve), because their 50 mV segments
set the Kvco figures, and 0.1 MHz there is 2 MHz/V.

A long point that has not settled fails the bench, and so does a point or pilot whose
tank does not run at the corner's own temperature and supply. At the other temperature and
supply extremes such a tank is a result, not a bench failure: the bench counts the
condition in dead_extremes, leaves out every figure that needs it (drift and Kvco spread
for the cold point at the corner's supply, the held band for any extreme) and prints the
rest. Points run in ``HYDEX_VCO_WORKERS`` ngspice sessions side by side (2 unless set
lower, never more than 2). A session holds the points of one condition, control voltage
and amplitude class, which share their held levels. Loading a session costs about 0.8 s
of CPU, so a group of over six points is split over the workers only when a batch holds
fewer groups than workers. Kicks and classes come from the results held before a batch,
so the outcome does not depend on which session ends first.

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
falls is counted in dead_extremes. These runs hold no levels, so the four share one
session, which sets each run's temperature and supply before its transient, and
vco_sessions.csv lists that session at the first run's condition. In a check at -40 C and
1.14 V, a run that followed one at 105 C found the same operating point as a session of
its own and ended 4 uV from it after 6 ns.

The tuning data goes to vco_tuning.csv and vco_summary.json in the run folder (the
summary also lists every held pair and start-up). ``python3 benches/plot_vco.py
RUN_FOLDER`` draws doc/plots/vco_tuning.png from them. cpu_s is the CPU time that the
ngspice runs report, and cpu_sweep_s, cpu_drift_s, cpu_held_s and cpu_start_s split it.
sessions and simulated_ns count the ngspice sessions and the simulated time, and
vco_sessions.csv gives each session's kind, condition, points, simulated time and CPU.

Results
-------

Schematic, ``signoff sim signoff/hydex.toml vco`` at each corner, on the bench as committed
with this table (the earlier stops, one start-up session and the retried resume
included). tt_1v20_27C ran with ``HYDEX_VCO_WORKERS=1`` beside the bench before these
changes (commit 99687c5, also one worker), so that both saw the same load. ss_1v14_105C
and ff_1v26_m40C ran alone with two workers. Against the bench before these changes
(that paired run at tt, the clean-clone CI run at ss and ff) the spans, steps and Kvco
figures agree within 0.1 MHz and 0.1 MHz/V, f_min and f_max (coarse points) within
0.6 MHz, the overlap within 0.02 steps, the held margins within 0.8 MHz and the drift
within 0.65 MHz.

======================= ============= ============= ============= ===========================
Figure                  tt_1v20_27C   ss_1v14_105C  ff_1v26_m40C  Note
======================= ============= ============= ============= ===========================
span_low_ghz            3.0725        3.0845        3.0758        at most 3.103
span_high_ghz           3.1595        3.1480        3.1660        at least 3.125
overlap_steps           2.87          2.33          3.59          at least 0.333
band, band_outcomes     16, 1         22, 2         10, 1         chosen by the search
span_below_mhz          39.3          40.5          39.9          chosen band, from vdd/2
span_above_mhz          47.7          46.0          50.3
kvco_mhz_per_v          142.4         163.7         117.4         vdd/2 -+ 0.1 V
kvco_mean_mhz_per_v     148.2         none          137.3         vdd/2 -+ 0.25 V
kvco_min, max           125.0, 170.2  none          115.9, 175.3  over the reach
reach_low_v, high_v     0.35, 0.80    none          0.30, 0.96
kvco_spread_pct         15.7          none          27.7
step_mhz                20.8          21.8          17.0          around the chosen band
f_min_ghz, f_max_ghz    2.804, 3.509  2.688, 3.397  2.922, 3.622  band 0 at 0.3 V, band 31
                                                                  at the top
drift_ppm_per_c         -41.8         none          -97.8         -40 C to 105 C at vdd/2
drift_mhz               -18.8         none          -44.2
held_cold_to_hot_mhz    1.3           (16.1)        -22.7         ss: the pairs that ran
held_hot_to_cold_mhz    -9.4          (12.6)        -37.0
held_band_margin_mhz    -9.4          none          -37.0         the worse direction
dead_extremes           0             1             0             -40 C and 1.14 V at ss
start_tau_ns, band      2.87, 8       3.89, 16      0.95, 8       slowest of the extremes
                                                                  that run
swing_se_v              0.324         0.276         0.327         chosen band at vdd/2
tank_cm_v               0.452         0.480         0.430
power_mw                2.28          1.90          2.41          VCO supply with the diode
settle_mhz              0.97          0.91          0.89          largest of a fine point
points, long_points     138, 0        126, 8        133, 0        pilots not counted
pilots                  31            22            25
sessions, simulated_ns  45, 437       49, 507       42, 391       tt one worker, ss and ff
                                                                  two
resumed points          0             0             1             vco_summary.json
cpu_s                   239           251           259           tt beside the earlier
                                                                  bench, ss and ff alone
cpu_s, earlier bench    284           299           269           tt beside this one (48
                                                                  sessions, 519 ns), ss and
                                                                  ff from the clean-clone
                                                                  CI (55 and 47 sessions,
                                                                  537 and 467 ns)
======================= ============= ============= ============= ===========================

The CPU at ss and ff was measured under other loads than the earlier bench's, so only
tt compares, where this bench took 16% less. The simulated time fell by 16% at tt and ff
and by 6% at ss, where the first sweep ran 8 points again, long, against 5 before. Three
bands near 2.85 GHz missed the coarse tolerance at 4 ns there by 0.2 to 1.5 MHz, and each
rerun now stops from 3.5 ns.

doc/plots/vco_tuning.png is the tt_1v20_27C run of the earlier bench (generated by
benches/plot_vco.py). Band 16's local slope at tt is 125 MHz/V in the lowest 50 mV of the
window, 131 to 134 MHz/V up to 0.6 V, 154 MHz/V from 0.6 to 0.7 V, 170 MHz/V from 0.7 to
0.85 V and 133 MHz/V in the top 50 mV, against a gain-step mean of 148 MHz/V.

Both corners meet range_low, range_high and band_overlap with the band that the search
keeps. Neither meets the held band or a Kvco spread of 15%, and both come from the drift.
At tt_1v20_27C the band drifts 18.8 MHz, and a band chosen at 105 C and 1.26 V
(band 18 at the worst factor) runs 9.4 MHz above 3.103 GHz at 0.3 V once held at
-40 C and 1.14 V. Chosen cold and held hot, band 15 keeps 1.3 MHz at worst. The lock
point's reach (0.35 to 0.80 V) then takes in the lowest segment, at 15.7% below the mean.
At ff_1v26_m40C the drift is 44.2 MHz, so the lock point's reach covers the
whole window, and every held pair misses, by about 13 to 37.0 MHz.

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
- The bench takes 239 s of CPU at tt_1v20_27C beside 284 s for the bench before its latest
  cut, 16% less, against 5 minutes in the plan. At tt the coarse points take 51% of the
  simulated time, the fine and curve points 22%, the pilots 19%, and the search points and
  start-up runs 4% each. The count of coarse points is set by the overlap over all 32 bands
  and their length by three windows of two cycles, which end near 2 ns. About 0.47 s of CPU
  goes to each simulated nanosecond and 0.8 s to each session's load. Each condition,
  control voltage and amplitude class needs its own session, because its held levels
  differ. A gate pilot run in its level pilot's session, before the levels had been
  refined, held the varactor gates 5 to 6 mV off at -40 C and 105 C and 1.14 V, so the
  pilots keep their own sessions.
- The bench holds nets inside hydex_vco by name (the tail, the varactor gates and the
  ladder nodes), so another VCO netlist needs its start adapted.
- Supply pushing, phase noise and mismatch were not simulated.
