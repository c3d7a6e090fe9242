hydex_dline
===========

Design
------

The reference passes two inverters. The first one discharges the node ``mid`` into a bank of
binary-weighted gate capacitors, and the second restores the edge and drives ``out`` (ref_d)
into the PFD and the sampler. The rising edge of ``ref_d`` is the one that counts, and it follows
the falling edge of ``mid``, so the delay per LSB is set by the pull-down of the input inverter
(NMOS 2 µm) and the unit capacitor.

Each bit k is 2^k unit fingers of three devices:

- an NMOS gate capacitor (0.6 µm by 0.4 µm) with its gate on ``mid`` and source and drain on a
  node ``x``,
- an NMOS that pulls ``x`` to vss when the bit is set, so the capacitor inverts and loads ``mid``,
- a PMOS that holds ``x`` at vdd when the bit is clear, where no channel can form and only the
  depletion and overlap capacitance remain.

A cap_cmim plate is far too large for a 2 ps step (the smallest is about 75 fF), so gate
capacitance is used. Scaling by fingers keeps the ratios between bits exact, which gives the
small DNL below. Every ``x`` node is driven, so the delay does not depend on earlier codes, which
matters because the monitor dithers the code every reference cycle.

We kept the LSB above the 2 ps target at typical because the fast corner shortens it. The range
is 63 LSB, so it is 147 ps at typical rather than 126 ps.

Ports
-----

===========  =========  ==================================================================
Port         Direction  Function
===========  =========  ==================================================================
vdd, vss     supply     1.2 V core supply
in           input      125 MHz reference, CMOS, from the pad buffer
out          output     ref_d, to the PFD's ref input and the sampler's clk
code0..5     input      delay code, CMOS, code0 is the LSB; a set bit adds delay
===========  =========  ==================================================================

Results
-------

Testbench ``dline`` (signoff sim, corner tt_1v20_27C, schematic). The reference comes from a
pulse source through 200 Ω and an sg13g2_inv_4, each code bit from an sg13g2_inv_1, and
``out`` is loaded by the clock pin of an sg13g2_dfrbp_1 and the clk of a hydex_sampler. All 64
codes are simulated. Power is taken over one reference period with every bit set.

=====================  ===========  =====================================
Figure                 Value        Note
=====================  ===========  =====================================
delay at code 0        138.3 ps     in to out, rising edges at vdd/2
lsb_ps                 2.329 ps     mean step, (d63 - d0)/63
range_ps               146.7 ps
dnl_lsb                0.010 LSB    worst of the 63 steps
inl_lsb                0.10 LSB     against the end-point line
smallest step          2.305 ps
monotonic              1
power_uw               37.1 µW      code 63, loads included
=====================  ===========  =====================================

The testbench takes 2 min 42 s of CPU time at one corner.

A hand run of the first step only (code 0 to 1), before the sampler reached its present size,
gave 1.78 ps at ff_1v26_m40C and 3.14 ps at ss_1v14_105C. These are estimates and not corner
results of the testbench.

Failures met
------------

- Floating capacitor nodes. In the first version a clear bit left ``x`` floating. The node
  pumped between -0.23 V and 0.62 V, and the delay at code 0 drifted by 0.5 ps over four
  cycles, so the delay depended on how long a bit had been off. The PMOS that holds ``x`` at vdd
  removed the drift (the first and second edges now agree to 0.01 ps).

Not done
--------

- The ss and ff corners and the temperature extremes have not been run with the testbench,
  and the LSB of at least 1.5 ps at every corner is therefore not yet shown.
- No mismatch run and no .noise estimate of the jitter added by the two inverters.
- The slope of ``out`` grows with the code (the rise time is about 140 ps at mid code with the
  sampler as load). How much of this the sampler sees as extra delay has not been measured.
- The settling of the delay after a code change close to the edge has not been simulated.
- The wire loads on ``mid`` (5 fF) and ``out`` (15 fF) are estimates.
