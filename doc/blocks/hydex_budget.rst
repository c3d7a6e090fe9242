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
3.117 GHz at vdd/2 with the search's binary rule, measures Kvco there with two more
transients, and sets vctrl to the lock voltage. The pump gain is the slope of its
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
constant step in every kick (see Design failures).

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
by the pushing, the change of frequency with 5 µA fed into i_vco, from two 40 ns transients
at the lock point measured over their last 10 ns. The varactor gates settle slowly, and at
typical the pushing over the first 6 ns was -0.39 MHz/µA against -0.20 MHz/µA once they had
settled, so the settled value is used for the offsets of the band, most of which lie below
their corner near 9 MHz. The bias devices are left out of the tank's noise current.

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
jitter_ps, total      1.65            1.63            2.02
VCO tank              0.53            0.41            0.66
bias, i_vco           0.78            0.24            1.22
pump                  0.67            0.80            0.54
bias, i_cp            0.49            0.64            0.36
filter                0.18            0.21            0.13
delay line            0.011           0.019           0.007
output buffer         0.011           0.013           0.009
MASH, folded          1.05            1.14            1.31
MASH, straight pump   0.79            0.74            0.76
reference             0.075           0.080           0.068
band                  16              21              10
Kvco (MHz/V)          158             173             126
Icp, slope (µA)       84.7            80.1            92.7
bandwidth (MHz)       1.36            1.63            1.05
reset overlap (ps)    453             623             344
pushing (MHz/µA)      -0.20           +0.06           -0.29
VCO L(1 MHz) (dBc/Hz) -101            -107            -99
CPU (s)               264             256             296
===================== =============== =============== ===============

The worst corner is ff_1v26_m40C at 2.02 ps, against the specification's 2.5 ps. The pump
runs at icp code 3 at every corner. The gain step that would trim it against Kvco is not
applied, so the ss loop is wider than it would be after the trim. The band is the one
nearest 3.117 GHz at vdd/2, which is the search's aim but not its count rule.

``doc/plots/phase_noise.png`` shows the output phase noise by source from the tt run,
made by ``benches/plot_noise.py`` from that run's ``noise_summary.json``.

.. image:: ../plots/phase_noise.png

The largest terms are the modulator, folded through the pump's curve, and the bias's
i_vco noise. The pump gives about 18% more charge a nanosecond for a late fb than for an
early one at 1.3 ns (ff), so the folded modulator noise rises from 0.76 to 1.31 ps there
and the loop settles with fb about 0.2 ns early at every corner. The i_vco sink carries about 50 pA/√Hz at
1 MHz, mostly from the constant-gm core (its PMOS mirror pair, the core resistor and the
mirror devices) scaled by the mirrors, and the tail mirror and the pushing turn it into
phase noise. A low-pass filter on the oscillator's tail gate would remove most of it. The
tank's own noise at 1 MHz is -120 dBc/Hz from its white part and -106 dBc/Hz with the upper
bound for flicker (tt).

Checks
------

- At tt_1v20_27C, a kick run at 200 steps a cycle with 32 kicks and twelve-cycle slots
  (309 s of CPU) gave an rms impulse sensitivity within 1% of one at 100 steps a cycle with
  24 kicks and nine-cycle slots (108 s). The bench runs 20 kicks at 100 steps a cycle.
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
