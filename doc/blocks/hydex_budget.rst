hydex_budget
============

Design
------

The jitter row is judged on an estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. The noise bench (``benches/noise.py``) simulates each
noise source of the loop on the schematic at one corner, and ``model/budget.py`` carries
each one to the output through the loop's transfer functions and integrates it from
100 kHz to 50 MHz. The modulator runs at a fixed 24.9375 with its LSB dither on, as the
specification's row asks. Every figure in this note is an estimate from the schematic.

The loop is the one at the lock point of that corner. The bench finds the band nearest
3.117 GHz at vdd/2 with the search's binary rule, measures Kvco there from two more
points 50 mV either side, and sets vctrl to the lock voltage. Every one of these
frequencies is read from a settled tank (see Oscillator points). The pump gain is the slope of its
simulated charge curve, and the filter is hydex_lf's own transimpedance from an AC run,
so G, H = G/(1 + G) and E = 1/(1 + G) are formed from simulated parts through
``model/loop.py``'s definitions. Each source is then a timing noise density at the output
(s²/Hz):

============= ====================================== ========================
Source        Measured as                            To the output
============= ====================================== ========================
VCO tank      charge kicks, .noise at 16 bias points mean(h² S_w) / (2πf)², E
Bias, i_vco   .noise of the i_vco sink, pushing K    K² S_i / f², E
Pump          .noise into vcp, both on and both off  i T_ref / Icp, H
Bias, i_cp    the bias's share of that .noise        i T_ref / Icp, H
Filter        .noise of hydex_lf at vctrl            (Kvco / f)² S_v, E
Delay line    .noise at its crossings, slope         white at 125 MHz, H
MASH          sequence through the charge curve      H
Reference     -150 dBc/Hz                            H
Output buffer .noise at its crossing, slope          white at 6.23 GHz
============= ====================================== ========================

H carries an input timing error to the output and E an oscillator phase. The output
buffer's noise does not pass the loop, and its crossings come at twice 3.117 GHz.

VCO
---

One transient of the oscillator at the lock point carries 20 charge kicks of 10 fC, one
every nine cycles, each a step further through the cycle. A seeded PWL current source
injects them differentially (into tp and out of tn), and 10 fC is about 1% of the tank's
charge swing. The zero crossings of tp - tn in the window before and after each kick are
fitted with their own straight lines, and the step between the two lines at the first
crossing after the kick gives h(θ) in rad/C. Each window gets its own period because the
varactor gates are AC-coupled through 20 kΩ and their bias drifts for tens of
nanoseconds after start-up. A single common period turned that drift into a false
constant step in every kick (see Design failures). The run now starts at the lock point's
running levels, like the oscillator points, and its frequency moves by less than 0.25 MHz
from the window before the first kick to the one after the last (``isf_drift_mhz``). It
runs at 50 steps a cycle, where trap's numerical frequency error is larger than at 5.2 ps,
so it runs about 1.4 MHz below the lock point's own reading (``isf_offset_mhz``). The
output buffer's slope at its crossings is taken from a parabola through the three samples
nearest each one, because a straight line through them reads the bent edge 0.6% low at
this step.

The cycle's bias points are 16 samples of tp and tn over one undisturbed cycle before the
first kick. At each one the tank nodes are held by voltage sources and .noise gives the
differential short-circuit current (i_tp - i_tn)/2 of the oscillator's own devices, the
coil, the buffer input and the first divider cell. The coil's DC path is broken by
100 pF, a short at the carrier, so the forced nodes are not shorted. The white part is
taken at the carrier and folded down by every harmonic of h. The excess below that, mostly
flicker, is converted by the mean of \|h\| times its own modulation. .noise gives no sign
for that modulation, so this term is an upper bound.

The tail current of the oscillator comes from hydex_bias through a 20:1 PMOS mirror, so
the bias's noise reaches the tank as a slow change of the tail current. It is converted
by the pushing, the change of frequency with 5 µA fed into or taken from i_vco, from two
settled points at the lock voltage. Each starts at the amplitude that its tail current
leaves, 5% below or above the lock point's. Started at the lock point's own amplitude
instead, the pushed points read a third less pushing at typical, because their varactor
gates and vctrl then carry the offset of the wrong swing and settle over about 100 ns. The
settled value is used for the offsets of the band, most of which lie below their corner
near 9 MHz. The bias devices are left out of the tank's noise current.

Oscillator points
-----------------

A tank kicked from its operating point runs fast for about 100 ns. The kick leaves its
AC-coupled varactor gates and vctrl off their bias, since the varactors are nonlinear, and
they return through 20 kΩ and R3 while the swing settles. The first bench read each
frequency 3 to 6 ns after such a kick. At typical it put band 16 at vdd/2 2.9 MHz above
the frequency that a 120 ns run settles at, the lock voltage 23 mV low and Kvco 17% high.

Each point now starts at the tank's running levels in the way of the vco bench
(``hydex/tank.py``):

- Two pilots in band 16 at vdd/2 give the running common mode, tail level and amplitude.
- A 1.6 ns gate pilot at each control voltage gives the offset that the swing leaves on
  the varactor gates and on vctrl. A point holds these nodes against it while the
  operating point is found, scaled by the square of its amplitude over the gate pilot's.
  The lock voltage lies between two Kvco points 50 mV apart, so its held levels are
  interpolated between theirs. Against a gate pilot of its own, that moved the lock
  point's reading by 0.014 MHz at tt_1v20_27C.
- A point runs 6 ns at 5.2 ps steps and its frequency is read from 3 to 6 ns. It is kept
  when the settling estimate of three windows from 1.5 ns is within 0.5 MHz and its
  amplitude and common mode are within 3% and 3 mV of the ones it was started at.
  Otherwise it runs again from its own levels, then once for 14 ns, and a point that still
  misses stops the bench.
- The search's decisions take a 4 ns point where it lies more than 1 MHz beyond its
  settling estimate from 3.117 GHz, and so does the choice between the band found and the
  one above when it is as clear. The chosen band is then piloted itself, because the
  square law holds only roughly: piloted in band 16, band 22 at ss_1v14_105C read
  0.5 MHz fast.

The gates' slow return is not seen by three windows of 1.5 ns, so the readings were checked
against 120 ns runs of the same points (noise bench at each corner, schematic, MHz above
3 GHz):

============================== =============== =============== ===============
Point                          tt_1v20_27C     ss_1v14_105C    ff_1v26_m40C
============================== =============== =============== ===============
vdd/2 - 50 mV                  105.15 / 104.94 117.44 / 117.42 110.00 / 109.89
vdd/2                          111.63 / 111.41 124.94 / 124.90 115.55 / 115.44
vdd/2 + 50 mV                  118.61 / 118.40 133.21 / 133.11 120.90 / 120.75
lock voltage                   117.33 / 117.11 117.61 / 117.53 117.14 / 117.02
lock, 5 µA less tail current   117.95 / 117.76 117.24 / 117.34 118.37 / 118.20
lock, 5 µA more tail current   116.34 / 116.11 117.74 / 117.52 115.52 / 115.43
============================== =============== =============== ===============

Each pair is the bench's reading and the 120 ns run's last 10 ns. Kvco comes within 0.5%
of the settled tank's at every corner. The lock voltage, which the bench takes from the
vdd/2 point along Kvco, sits within 2.2 mV of the settled tank's lock voltage (the lock
point's own reading, ``lock_offset_mhz``, shows the same). The pushing is within 3% at
tt_1v20_27C and ff_1v26_m40C. At ss_1v14_105C it is small, +0.05 MHz/µA in the bench
against +0.02 MHz/µA settled, and that difference moves jitter_ps by about 0.01 ps.

Pump and bias
-------------

The pump's output current noise is simulated with vcp forced at the lock voltage and
split by device into the pump's own share and the bias's share. With both currents on
the dummy takes nothing and the replica amplifier has no loop, so its output vgp is held
at the value that the amplifier sets with both currents off. That keeps the amplifier's
noise out and also the cancellation that its loop gives the two currents' common
reference noise below its bandwidth, so the on-state figure is pessimistic. The on state
lasts the reset overlap plus the mean \|phase error\| that the modulator leaves, about
8% of the reference period at typical.

Modulator
---------

``model/budget.py`` runs the logic's MASH 1-1-1 cycle for cycle with the LFSR dither
(tested against ``hydex/mash.py`` with dither off). The fb lateness is the running sum of
(N - 24.9375) VCO periods, which spans about ±1.3 ns. The bench measures the charge that
the PFD and pump deliver in one reference cycle at seven fb latenesses from -1.3 to
1.3 ns. The lateness sequence is shifted to the point where the mean charge is zero, as
the loop settles there, folded through that curve and divided by the pump's slope. Its
density (Welch, 8192-point segments) goes through H. The figure for a straight pump is
printed as well (``jitter_mash_linear_ps``), and its 0.79 ps at typical is close to the
0.73 ps that the Budgets table of the HYDEX architecture gives for a linear pump.

Delay line and buffer
---------------------

The delay line is held at code 32. Its input is swept in DC to find where mid and where
out cross vdd/2, and .noise at each point gives the voltage noise on that node from the
stage that drives it. Noise gathers on a switching node only while the edge lasts, so the
density is integrated above 1/(2π²τ) with τ the edge's 10 to 90% time from a transient,
which gives a white current integrated over τ the same variance. Divided by the slope at
the crossing, this is the jitter of each rising edge of ref_d, white at 125 MHz.

The output buffer's differential output noise is taken at its balanced point (inputs at
the tank's common mode, 100 fF loads) and integrated up to 100 GHz, then divided by the
output's slope at its crossings in the oscillator run. It is white over both edges of the
3.117 GHz clock and does not pass the loop.

Results
-------

Noise bench, ``signoff sim signoff/hydex.toml noise --corner CORNER``, schematic, with the
modulator at 24.9375 and dither on. All jitter figures are rms from 100 kHz to 50 MHz and
are estimates.

===================== =============== =============== ===============
Figure                tt_1v20_27C     ss_1v14_105C    ff_1v26_m40C
===================== =============== =============== ===============
jitter_ps, total      1.57            1.46            2.00
VCO tank              0.60            0.44            0.72
bias, i_vco           0.69            0.21            1.29
pump                  0.64            0.78            0.52
bias, i_cp            0.47            0.62            0.34
filter                0.16            0.20            0.12
delay line            0.010           0.018           0.006
output buffer         0.011           0.013           0.009
MASH, folded          0.98            0.93            1.18
MASH, straight pump   0.69            0.69            0.67
reference             0.070           0.076           0.064
band                  16              22              10
lock voltage (mV)     641             521             645
Kvco (MHz/V)          135             158             109
Icp, slope (µA)       84.7            79.9            93.0
bandwidth (MHz)       1.14            1.46            0.92
reset overlap (ps)    453             622             344
pushing (MHz/µA)      -0.16           +0.05           -0.28
VCO L(1 MHz) (dBc/Hz) -102            -107            -99
oscillator runs       11              15              11
CPU (s)               94              135             112
===================== =============== =============== ===============

These come from the noise bench at commit b2ae868, one corner at a time on a machine
shared with other runs. Rounded as here, they are the figures of the bench at 6c9092c.
The CPU of the bench before the kick run's step was halved and gmin stepping left out
(at 99687c5) was 130 s at tt_1v20_27C and 158 s at ss_1v14_105C in runs beside the ones
in the table, and 153 s at ff_1v26_m40C in a run beside an earlier state. The bench before its points were settled (at 1465fef) gave 1.66,
1.63 and 2.02 ps, bands 16, 21 and 10, lock voltages of 618, 613 and 638 mV, Kvco of 158,
173 and 126 MHz/V and pushing of -0.20, +0.06 and -0.29 MHz/µA, in 121, 123 and 126 s of
CPU. The worst corner is ff_1v26_m40C at 2.00 ps, against the specification's 2.5 ps. The
pump runs at icp code 3 at every corner. The gain step that would trim it against Kvco is
not applied, so the loop's bandwidth follows Kvco from corner to corner. The band is the
one nearest 3.117 GHz at vdd/2, which is the search's aim but not its count rule.

``doc/plots/phase_noise.png`` shows the output phase noise by source from the tt run,
made by ``benches/plot_noise.py`` from that run's ``noise_summary.json``.

.. image:: ../plots/phase_noise.png

The largest terms are the modulator, folded through the pump's curve, and the bias's
i_vco noise. The pump gives about 18% more charge a nanosecond for a late fb than for an
early one at 1.3 ns (ff), so the folded modulator noise rises from 0.67 to 1.18 ps there
and the loop settles with fb about 0.2 ns early at every corner. The i_vco sink carries about 50 pA/√Hz at
1 MHz, mostly from the constant-gm core (its PMOS mirror pair, the core resistor and the
mirror devices) scaled by the mirrors, and the tail mirror and the pushing turn it into
phase noise. A low-pass filter on the oscillator's tail gate would remove most of it. The
tank's own noise at 1 MHz was -120 dBc/Hz from its white part and -106 dBc/Hz with the upper
bound for flicker in the tt run before the points were settled.

Checks
------

- At tt_1v20_27C, a kick run at 200 steps a cycle with 32 kicks and twelve-cycle slots
  (309 s of CPU) gave an rms impulse sensitivity within 1% of one at 100 steps a cycle with
  24 kicks and nine-cycle slots (108 s).
- The bench ran its kicks at 100 steps a cycle until it runs them at 50. From the same
  start, the rms sensitivity moved by -0.7% at tt_1v20_27C and -0.4% at ff_1v26_m40C, and
  the tank's jitter by +0.6% and +0.1%. The 100-step run with every kick 1/40 of a cycle
  earlier moved the tank's jitter by +1.6% and +0.9%, which is the scatter of the sampling
  itself. Six-cycle slots would have saved another third of the run, but at
  ff_1v26_m40C they moved the tank's jitter by -2.2%, so the slots stay at nine cycles.
- Every deck leaves out gmin stepping. It failed twice on the pump curve's operating point
  before source stepping found it, at 5 s of CPU. Without it the pump's figures moved by
  less than 0.001% and the tank's noise by less than 1e-6 at tt_1v20_27C. The oscillator,
  tank, curve, bias and delay line decks also skip the plain Newton attempt, which fails
  there, and their results did not change.
- The pump's charge curve has not settled in its hold or its step. At tt_1v20_27C the
  curve deck alone, folded through the loop of the bench's run, gave jitter_mash_ps of
  0.98 at two cycles a point and 50 ps, 1.27 at three cycles a point and 1.11 at 25 ps.
  The charge of a point's first cycle lies 4 to 7% from its second, so the pump keeps
  some memory of the cycles before. The bench still runs two cycles at 50 ps.
- Per-device noise vectors add up to ngspice's own total output noise at every frequency
  of the tank run.
- Every deck runs without KLU, which breaks .noise, and the bench fails if a log shows it.
- No device noise vector of the ss or ff runs is negative or NaN, so no fully-on switch
  of this kit misreads its thermal noise here. The bench fails on such a value in any source
  that it uses.
- ``tests/test_budget.py`` holds the known answers (white phase noise over the band,
  -150 dBc/Hz through unity, the ISF from synthetic crossings with and without a drifting
  period, cos⁸ noise against sine and cosine sensitivities, the MASH against the reference
  model) and refuses NaN, empty, unsorted, negative and non-dBc input.

Not covered
-----------

- The sampler loads ref_d in the loop, and the delay line's load here is two kit
  flip-flops. The reference's own buffer is not counted apart from the -150 dBc/Hz.
- The replica amplifier's noise and its cancellation of the pump's common reference noise.
- The divider's own jitter, and the noise of the supply.
- ngspice's tank noise is for the schematic with estimated wire loads. Nothing here is
  from an extracted layout.
