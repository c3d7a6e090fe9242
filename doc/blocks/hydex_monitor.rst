hydex_monitor: measurement and fit
==================================

Measurement
-----------

The monitor measures the loop's error transfer E at three frequencies with the loop locked at
ratio 25, spread off and the MASH bypassed. After the sampler's trim has nulled the path offset,
the delay line in the reference path carries three tones and a dither around its rest code 32::

    code = 32 + floor(A0 sin(theta0) + A1 sin(theta1) + A2 sin(theta2) + dither + 1/2)

The loop makes fb follow ref_d through H = 1 - E, so the sampler sees E applied to the delay
line's swing. It decides at every ref_d edge whether fb rose first (decision +1) or not (-1).
The dither is uniform over ±a (a = 11.7 LSB), so the mean decision is x / a for a phase x at the
sampler well inside the dither, and the decisions carry the tones linearly.

Each tone has a phase accumulator on ref_d that counts from 0 to 499, so one count is 1/500 of
a turn. The amplitudes are the MON_AMP defaults.

=====  =========  =================  ==============  ===============
Tone   Frequency  Step (counts)      Period          Amplitude
=====  =========  =================  ==============  ===============
0      0.25 MHz   1                  500 cycles      7 LSB
1      0.5 MHz    2                  250 cycles      3 LSB
2      1.5 MHz    6                  250/3 cycles    2 LSB
=====  =========  =================  ==============  ===============

A capture is 128,000 reference cycles, a whole number of periods of every tone, so the three
tones are orthogonal over it. The correlator adds or subtracts a table value on every cycle,
with the phase of the tone that set the code which the decision answers::

    I_k = sum d * cos_table[index_k],   Q_k = sum d * sin_table[index_k]
    index_k = floor(count_k * entries / 500)

The table holds round(P sin) and round(P cos) over ``entries`` points. The logic's table has one
entry a count (500) and P = 256, and the model uses the same unless a test states otherwise. A
drive A sin(theta) reaches the sampler as A abs(E) sin(theta + arg E), so Q carries cos(arg E),
I carries sin(arg E), and

    g E_k = (Q_k + j I_k) / (64,000 P A_k)

where g is the slope of the mean decision per LSB.

Two alignments matter and neither shows in the fit's residual (8 seeds of the typical loop
each, run outside the tests):

- The drive and the correlation must use the same table and index. A 64-entry correlator
  against the 500-entry drive moved fn by 5%.
- The correlator's phase must match, to the cycle, the code that the decision answers. One
  cycle late reads abs(H) at 1.5 MHz 0.9 dB high, one cycle early 1.4 dB low, while fn and zeta
  move by only 2 to 4%.

Fit
---

model/fit.py fits the classical second-order form

    E(f) = -x^2 / (1 - x^2 + 2 j zeta x),   x = f / fn

to the three complex values with scipy's Levenberg-Marquardt (``least_squares``, method
``lm``). The unknowns are ln fn, ln zeta and ln g. Each residual is A_k (measured - g E_k), real
and imaginary parts, so every residual carries the noise of one accumulator. The fit starts
from the best point of a grid over 0.1 to 2 MHz and zeta 0.3 to 4.

The parameters are fitted as logarithms to keep zeta and g positive. Conjugating E is the same
as changing the sign of zeta, so an unconstrained fit would absorb a sign slip in I exactly.

``fit`` returns:

================  ==============================================================
Field             Meaning
================  ==============================================================
fn_hz, zeta       fitted second-order loop
gain              g, mean decision per LSB at the sampler (1/a = 0.0855 ideally)
residual          rms misfit over rms of the three A_k g E_k vectors
error             measured E at each tone, g divided out
jitter_db         measured 20 log10 abs(1 - E) at each tone
model_jitter_db   the same for the fitted fn and zeta
================  ==============================================================

The fit raises ``MonitorFitError`` in the following cases:

- the capture is not exactly 128,000 cycles long,
- an accumulator is missing (``Capture.from_registers`` names it), or there are not three I and
  three Q values,
- a value is not a finite number, or every accumulator is zero,
- the amplitudes are not three positive numbers, or the tone steps repeat,
- the residual exceeds 12%, Levenberg-Marquardt does not converge, or fn or zeta leave
  0.05 to 5 MHz and 0.1 to 10.

Swapped tone order
~~~~~~~~~~~~~~~~~~

The fit refuses a capture whose accumulators hold the tones in another order than it is told,
and recovers the loop when it is told the right order. Because the amplitudes are inverse to
abs(E), the three tone vectors have nearly equal length, and only their phases (106°, 73° and
31° at typical) tell the order apart. A second-order E has a phase that falls with frequency,
so no positive fn, zeta and gain fit the tones in another order. A sign slip in I or Q, or I and
Q swapped, is refused the same way.

Simulation model
----------------

model/monitor.py makes decision streams for the tests from a known loop:

- E(s) of a second- or third-order loop, discretised by the bilinear transform at one step a
  reference cycle, so the loop's response to tones and dither is one ``lfilter`` call. At
  1.5 MHz the discrete E differs from E(s) by less than 0.03%.
- The tones and the dither start with the capture, as in the logic, so the loop's response to
  their start lies inside the capture. Running 20 µs of tones ahead of it changed no figure
  below by more than its scatter.
- The LFSR dither is drawn as independent uniform values from a seeded numpy Generator.
- The sampler has an offset, an aperture within which it resolves at random, and Gaussian
  decision noise.
- A 64-entry delay table (for example from the delay-line testbench) can replace the ideal line.
- The logic refuses a MON_AMP write whose tones with the dither could reach code 0 or 63. The
  model refuses a drive beyond 0 to 63, because a clipped capture is no longer linear.

Results
-------

All figures below come from the model alone, with an ideal sampler and delay line unless
stated. The first table is from the captures of the recovery tests in tests/test_fit.py (seed 1),
refitted by a one-off script that prints the figures. The two error columns give the
largest error of abs(H) in dB over the three tones against the true second-order loop.

============  =====  ===========  ==========  ========  =================  ===================
fn            zeta   fitted fn    fit zeta    residual  measured error     fitted error
============  =====  ===========  ==========  ========  =================  ===================
0.30 MHz      0.8    0.301 MHz    0.81        1.7%      0.52 dB            0.12 dB
0.30 MHz      1.5    0.300 MHz    1.51        2.2%      0.06 dB            0.05 dB
0.35 MHz      1.2    0.350 MHz    1.21        2.1%      0.11 dB            0.04 dB
0.42 MHz      1.0    0.419 MHz    1.00        2.1%      0.06 dB            0.01 dB
0.50 MHz      0.8    0.499 MHz    0.79        2.2%      0.04 dB            0.07 dB
0.50 MHz      1.5    0.494 MHz    1.49        2.0%      0.04 dB            0.09 dB
============  =====  ===========  ==========  ========  =================  ===================

The third-order test runs the typical filter of model/loop.py with Icp·Kvco at 0.8, 1 and
1.2 times nominal (seed 1). The second-order form reads C2 and the third pole as a higher fn.

========  ==========  =====  ==========  =====  =====================  =====================
Icp·Kvco  classical   zeta   fitted fn   zeta   model abs(H), dB       measured - model, dB
========  ==========  =====  ==========  =====  =====================  =====================
0.8       0.313 MHz   1.07   0.329 MHz   1.07   1.25, 0.00, -6.83      -0.19, -0.18, -0.89
1.0       0.350 MHz   1.20   0.372 MHz   1.22   1.06, 0.39, -5.02      -0.20, -0.25, -0.62
1.2       0.384 MHz   1.31   0.412 MHz   1.36   0.92, 0.56, -3.66      -0.20, -0.23, -0.60
========  ==========  =====  ==========  =====  =====================  =====================

Most of that error belongs to the method, not to the noise. The same test fits noiseless
third-order vectors (``ideal_capture``) and gets a gain 12 to 20% high, which reads abs(H) low by
0.17, 0.24 and 0.55 dB at every one of the three loops. A comparison with the specification's
1.5 dB therefore starts with about 0.55 dB used at 1.5 MHz.

We also ran 30 seeds of every loop above with model.monitor and model.fit, outside the tests:

- Second order: fn scattered by 0.5 to 2.1% rms and zeta by 1.8 to 3.5% rms. The measured
  abs(H) at 1.5 MHz is the noisiest figure, 0.16 to 0.57 dB rms, worst 1.47 dB at fn 0.3 MHz
  and zeta 0.8, where abs(H) is -9.9 dB. The residual never passed 5.8%. One capture of 180 fell
  outside the tolerances of the tests (fn 5.5% off at 0.5 MHz and zeta 1.5).
- Third order: measured abs(H) minus the model's was -0.17, -0.22 and -0.63 to -0.72 dB on
  average, with 0.03, 0.07 and 0.20 to 0.38 dB rms. One capture of 90 (Icp·Kvco at 0.8)
  reached 1.58 dB at 1.5 MHz, beyond the specification's 1.5 dB. fn read 5 to 8% above the
  classical value on average and 11.8% at most.
- Tones in any of the five wrong orders left a residual of 28% or more (three seeds of each
  loop). A sign slip in I or in Q, or I and Q swapped, left 54% or more, and inverted decisions
  gave no positive gain.

Sensitivity, from 5 to 8 seeds of the typical second-order loop, outside the tests:

- A 10 LSB sampler offset (20 ps, the un-nulled case) moves fn by 7% and zeta by 8% and abs(H)
  by up to 0.6 dB. From 12.5 LSB on the fit is refused.
- A step of 1 LSB in the delay line at a carry within the swing (codes 24 to 44) moves fn by up
  to 11% and zeta by up to 19% on average, and abs(H) by up to 1.15 dB. The dither crosses the
  step with the drive's phase while the decision follows the sampler's. 0.25 LSB at code 32
  moves fn by 2%. The delay-line testbench measured 0.010 LSB of DNL on the schematic at
  typical, without mismatch.

The whole test file runs in about 6 s and has no listed miss.

tests/test_monitor_rtl.py runs rtl/hydex_monitor.sv in Icarus against an integer loop and
checks that its accumulators equal ``correlate`` exactly over a whole 128,000-cycle capture,
cycle alignment and the logic's own LFSR dither included, and that the rail flag is set at both
rails. The testbench's sampler answers 366 ps after its strobe and the monitor's clock arrives
400 ps after it, as behind a clock tree. The monitor therefore takes the decision on the falling
edge of its clock, while the sampler's latch holds it. With the decision registered on the
rising edge, as before, the exact check fails. A one-cycle slip moves abs(H) at 1.5 MHz by
more than 1.4 dB there while the fit's residual stays under 4%, so only that exact check can
catch it.

Not done
--------

- The Python model outside that test draws its dither as independent uniform values, not the
  logic's LFSR sequence.
- The loop is the continuous E(s) discretised, so the sampling delay of the PFD is not modelled.
- The sampler's offset, aperture and noise in the tests are assumed values, not the sampler
  testbench's.
- The phase transient after leaving spread is not part of this model.
- The offset of 2 ps left by the null, the smallest LSB of 1.5 ps and the delay line's
  mismatch have not been run together at any corner.
