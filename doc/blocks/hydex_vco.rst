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
with 26 fF a side standing for the second cell's input. ``vctrl`` is driven through 5.9 kohm and 0.9 pF (the loop
filter's last pole), the band and enable inputs through 1 kohm.

Every point is a transient of 8 ns with trap integration and at most 5.2 ps a step
(at least 50 steps a cycle), started from a 0.2 V differential initial condition.
Frequency comes from the differential zero crossings after 4 ns. All 32 bands are run
at 0.3 V, vdd/2 and vdd - 0.3 V in one ngspice session, and a second session adds
vdd/2 +- 50 mV on the chosen band for Kvco and vdd/2 at -40 C and 105 C for drift.

The band is chosen as the logic's search chooses it. A binary search over band[4:0]
at ratio 16 with ``vctrl`` at vdd/2 decides each bit on a 128-cycle reference count
against 199.5 (ratio 24.9375), raising the bit when the count is lower. The chosen band
is counted over 512 cycles, its neighbour on the other side of 798 is counted too,
and the nearer is kept (a tie keeps the searched band). A count may read either integer
around its true value, so the bench follows every branch, and span_low_ghz and
span_high_ghz are the worst over all bands that can be kept. A search that can run off
either end of the table fails the bench, as the logic raises cal_fail there. The search
itself is hydex/bandsearch.py, with its tests in tests/test_bandsearch.py. The tuning data goes to
vco_tuning.csv and vco_summary.json in the run folder, and
``python3 benches/plot_vco.py RUN_FOLDER`` draws doc/plots/vco_tuning.png from them.

Results
-------

Schematic, ``signoff sim signoff/hydex.toml vco --corner tt_1v20_27C``, with the first divider cell
(dividing by 2) and the output buffer as the tank's loads:

======================= ============ ================================================
Figure                  Value        Note
======================= ============ ================================================
span_low_ghz            3.0764       limit 3.103 at most
span_high_ghz           3.1581       limit 3.125 at least
overlap_steps           2.75         limit 0.333 at least
band                    16           the only band the quantised search can keep
kvco_mhz_per_v          153.9        at vdd/2 on band 16
step_mhz                20.3         around band 16
f_min_ghz, f_max_ghz    2.812, 3.501 band 0 at 0.3 V, band 31 at 0.9 V
drift_ppm_per_c         -59          band 16 at vdd/2, -40 C to 105 C
swing_se_v              0.374        single-ended peak on band 16 at vdd/2
tank_cm_v               0.459        tank common mode
power_mw                2.58         VCO supply with the 100 uA diode
settle_mhz              1.2          largest change between the two halves of a window
steps_per_cycle         55           fewest over all points
======================= ============ ================================================

The bench took 756 s of CPU.

A short hand run at 1.14 V with the same process and 27 C put band 16 at 3.0785 GHz
at 0.3 V and 3.1569 GHz at 0.84 V (78 MHz over the window), and band 15 at 0.84 V
60 MHz above band 17 at 0.3 V.

Temperature drift
-----------------

The chosen band moves by -61 ppm/C, or 27.5 MHz from -40 C to 105 C. We attribute most
of it to the varactor threshold, which falls with temperature while the gate biases
come from a resistor ladder, but the causes were not separated by simulation. Band 16 spans 38 MHz below and 43 MHz above its frequency at vdd/2.
A band chosen at -40 C sits within about 12 MHz of 3.117 GHz (half a step and one
count), and at 105 C its top is then as low as 3.121 GHz. The span therefore does not
cover the drift in the worst case. A band chosen hot and cooled fails the low end in the
same way. Only a band that lands within a few MHz of the target keeps 3.103 to 3.125 GHz
over the whole range.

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

- The drift above is not covered. A gate bias that follows the NMOS threshold (a
  diode-referenced ladder) should cancel most of it, and has not been tried.
- Only tt_1v20_27C was run as a bench, and 1.14 V only by the short hand run.
- No phase noise, supply pushing or mismatch was simulated.
