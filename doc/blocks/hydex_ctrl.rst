hydex_ctrl
==========

Design
------

hydex_ctrl (rtl/hydex_ctrl.sv) is the control logic of the loop. It brings the analog blocks
up, picks the VCO band and the pump trim from counts of fb, closes the loop, watches lock and
the reference, runs the spread profile and the modulator, and runs the jitter-transfer monitor.
Software sees it through an APB register file.

The logic runs on three clocks:

- ref_d (125 MHz) runs the sequencer, the calibration control, the lock detector and the
  monitor.
- fb runs the modulator, the spread profile, the counter of the band search and the reference
  watchdog. During the search fb is the VCO divided by 16, so this domain must close timing at
  4.4 ns.
- pclk runs the registers, which therefore stay readable and writable without a reference.

=================  ======  ==============================================================
Module             Clocks  Function
=================  ======  ==============================================================
hydex_regs         pclk    APB slave, settings, status synchronisers
hydex_seq          ref_d   start, calibration, loop close, run, monitor and recalibration
hydex_search       both    band search, nearer band, gain step, fb edge counter
hydex_lock         both    slip and wide-pulse lock detector
hydex_refwatch     both    reference watchdog, divider restart
hydex_spread       fb      triangle profile and the modulator's ratio word
hydex_mash         fb      MASH 1-1-1 (see the hydex_mash note)
hydex_monitor      ref_d   sampler null, tones and dither, I and Q correlators
hydex_sync*        any     synchronisers for levels, resets and words
=================  ======  ==============================================================

Resets and enable
-----------------

presetn resets everything asynchronously. CTRL.enable gates the other two domains:

- en is CTRL.enable ANDed with the sequencer's enable, so a write of enable = 0 drops every
  analog enable at once, with or without a reference.
- The ref_d domain is held in reset while CTRL.enable is low (asynchronous assertion, release
  on the second ref_d edge). Status held in it (lock_lost, cal_fail, band, icp, trim and the
  monitor's results) therefore clears on disable.
- The fb domain is held in reset until the VCO has had its 2 µs start, and whenever en is low.
  presetn reaches it through en only, because a reset held from time zero would otherwise mask
  the first fall of en in simulation, and fb stays still under div_rst.
- div_rst is asserted with the ref_d domain's reset (presetn or CTRL.enable low) and held
  through the start, so every divider cell restarts on a running tank before the first count.

Every flip-flop has an asynchronous reset, so every output is known from reset on.

Clock crossings
---------------

===========================  ==============  =====================================================
Signal                       From, to        Scheme
===========================  ==============  =====================================================
CTRL, RATIO, MON_AMP         pclk, ref_d     held copy, toggled load strobe and acknowledge
                                             (hydex_sync_word), reloaded after a ref_d reset
monitor_start                pclk, ref_d     toggle through a two-flop synchroniser, held at 0
                                             while disabled
ratio, spread, search mode   ref_d, fb       held copy, load strobe and acknowledge. The
                                             sequencer waits for the acknowledge before it counts
count request, count         ref_d, fb       request toggle, count held on fb, acknowledge toggle
reference edges              ref_d, fb       2-bit Gray count (watchdog and counter)
fb edges                     fb, ref_d       2-bit Gray count, taken on the falling edge of ref_d
ref_lost                     fb, ref_d       clears a two-flop pair asynchronously, released on
                                             ref_d, because ref_d is stopped when it rises
STATUS                       all, pclk       two-flop synchronisers. Band, icp and trim are
                                             static once lock is set
MON_I0 to MON_Q2             ref_d, pclk     held values, valid while STATUS.monitor_done is 1
hold, lock                   fb, outputs     ref_lost acts directly: hold = sequencer hold OR
                                             ref_lost, lock = lock detector AND NOT ref_lost
===========================  ==============  =====================================================

In lock fb rises within about 1.3 ns of the rising edge of ref_d, so the lock detector takes
the fb count on the falling edge, half a period away, and reads exactly one edge a cycle.

wide is launched inside hydex_pfd from ref delayed by about 0.85 ns, and registered on ref_d as a
synchronous input. The sampler's q moves 0.2 to 0.4 ns after the ref_d edge that strobes it,
which a clock tree into the logic can exceed, so the monitor takes q on the falling edge of
ref_d, while the sampler's latch holds it, and moves it into its pipeline on the next rising
edge.

Start-up sequence
-----------------

========================  ===================================  ============  ===========
Step                      Outputs                              Cycles        Time (µs)
========================  ===================================  ============  ===========
Start                     en, preset at tap 00, hold, div_rst  250           2.0
Preset settle             div_rst low, fb domain released      63            0.5
Band search, 5 bits       trial band, count 128                5 x 143       5.7
Nearer band               own band, neighbour, count 512 each  2 x 526       8.4
Gain step                 tap 01, then tap 10, 63 + 512 each   2 x 581       9.3
Back at tap 00            ratio word to run, then restart      64            0.5
Acquisition               loop closed, no preset, no hold      625           5.0
Lock detector             256 clean cycles                     256           2.0
Total                                                                        33.4
========================  ===================================  ============  ===========

A count takes its window plus about six cycles for the crossings and the opening edge, and
each band change is followed by 8 cycles before the count. The limit is 40 µs from enable to
the lock flag, which rises about 33.5 µs after enable when no wide pulse or slip restarts the
count of clean cycles.

The divider is held in restart through the start. Counted in rising edges of ref_d after the
pclk edge that writes CTRL.enable = 1, rst_ref_n is released on the second, en rises on the
third and div_rst falls on the 253rd, so div_rst falls 250 reference cycles (2.0 µs) after en
and one cycle after the sequencer leaves the start. It is high before enable from presetn or
from CTRL.enable = 0, which assert it asynchronously. The first fb edge follows the release by
16 VCO periods and the divider's latency (5.7 ns in the typical model), and the first count
opens about 80 cycles later, so the divider runs through the whole preset settle before it is
counted. A transistor bench of bias, VCO and divider that starts from en must apply div_rst
the same way, high at en and falling 2.0 µs after it.

The loop is closed by a divider restart (div_rst for one ref_d cycle) at the moment preset and
hold are released, so the first fb edge follows a reference edge by about one period and the
loop starts with a small phase error. The lock detector is re-based at the same restart.
After lock, the sequencer turns the spread on if CTRL.spread_en is set.

Band search and gain step
-------------------------

The search runs at ratio 16 (p = 0, modulator bypassed) with vctrl preset to vdd/2 and the
pump held. It is aimed at the spread centre, 24.9375, which gives 199.5 fb edges in 128
reference cycles and 798 in 512.

- Binary search. Starting from code 0, bit 4 down to bit 0 is set on trial and the trial band
  is counted over 128 cycles. A count of 199 or less (too slow) keeps the bit.
- Nearer band. The result is counted over 512 cycles. A count of exactly 798 keeps it.
  Otherwise its neighbour on the target's side (up when the count is below 798) is counted
  too, and the band whose count is strictly nearer 798 is kept, the searched band on a tie.
- A neighbour beyond band 0 or 31 means the target is outside the bands, and cal_fail is set.

This is the rule of hydex/bandsearch.py, which the vco bench uses to choose its band.

The gain step follows in the chosen band. Tap 01 and then tap 10 are preset, each for 63 cycles
before a 512-cycle count. Their span is a copy of the pump's current through rppd matched to R1
(see hydex_preset), so the difference D of the two counts reads Icp R1 Kvco. The code that brings
(20 + 2 icp) D nearest 434 is taken, the lower code on a tie. The aim puts the loop near 1.13 MHz
at typical.

==========  ====  ==========
D (counts)  icp   Icp (µA)
==========  ====  ==========
12, 13      7     97.1
14          5     85.7
15, 16      4     80.0
17          3     74.3
18          2     68.6
19, 20      1     62.9
21, 22      0     57.1
other       none  cal_fail
==========  ====  ==========

Icp is the pump's mirror ratio for the code (hydex_cp, Trim code). No reading gives icp 6,
because icp 7 is nearer at 13 counts and icp 5 wins the tie at 14. CTRL.icp can still set it.

The end codes match 12.8 counts (icp 7) and 21.7 counts (icp 0), and a reading can be a count
away from the true difference, so readings of 12 to 22 are within the trim's reach and any other
raises cal_fail.

CTRL.band_override_en takes CTRL.band and skips the band search. CTRL.icp_override_en takes
CTRL.icp and skips the gain step. Overrides are read when calibration starts.

Every count has a time-out of 1023 cycles, and the ratio word a time-out of 1024 cycles after
its settle. A dead fb (VCO not running) therefore ends in cal_fail. After cal_fail the
sequencer stays with the loop open (preset at tap 00, hold) and lock low until CTRL.enable is
cleared.

Lock detector
-------------

Each ref_d cycle the detector takes the fb edges seen since the last one (from the Gray count
on the falling edge). A cycle with other than one fb edge is a slip, and wide marks a PFD pulse
over about 1.9 ns.

- Lock is set after 256 consecutive cycles with no slip and no wide. The count starts
  625 cycles (5 µs) after the loop-close restart and 188 cycles (1.5 µs) after a relock
  restart, so the flag rises on a settled phase and not merely on pulses under 2 ns.
- Once lock has qualified, a slip, or wide in 4 cycles in a row, drops lock, sets the sticky
  STATUS.lock_lost and makes the sequencer start a new band search and gain step. Lock then
  stays low until that calibration has closed the loop and qualified again.
- The detector is frozen while the reference is lost and re-based at every divider restart.

Loss of reference
-----------------

The watchdog on fb sets ref_lost at the third fb edge in a row that sees no change of the
synchronised reference Gray count. The synchroniser shows an edge two fb cycles late, so in lock
this is 4 fb cycles after the first missing reference edge (about 40 ns in the throwaway loop
below). With the reference present, fb sees a change at least every second edge at every ratio
from 16 to 29, so the watchdog never fires on the spread. ref_lost drives hold directly, gates the lock output, clears the modulator and aborts a
count in flight. At the first returning reference edge the ref_d domain finds the loss already
recorded and asserts div_rst for one cycle, so the divider restarts in step with the
reference. The watchdog clears ref_lost at the next change it sees, which releases hold.

- Before the loop has closed, a loss discards the calibration. When the reference returns the
  sequencer presets tap 00 again for 63 cycles and restarts the search from bit 4.
- Once the loop is closed, band and trim are held. The lock detector was re-based at the
  restart, so lock requalifies on 256 clean cycles after the 188-cycle wait, with no band
  search. Lock returns about 450 cycles (3.6 µs) after the reference.

Spread and modulator
--------------------

hydex_spread makes a triangle on fb, 2000 cycles down from RATIO to RATIO - 0.125 and 2000
cycles back, so the period is 4000 fb cycles (31.25 kHz in lock). Each step is 65.536 units of
2^-20, kept exact by a remainder in thousandths, so the trough is exactly 0.125 deep (0.5% at
ratio 25). The ratio word itself is stepped, which keeps a full-width subtraction off the fb
cycle, and is reloaded from RATIO on every new ratio word. It is registered on fb, so p moves
just after an fb edge. The modulator is bypassed and cleared whenever the spread is off at an
integer ratio, and cleared on every new ratio word and while the reference is lost.

hydex_mash keeps its ports and its output sequence. Its three accumulator sums are formed side
by side as running totals with carry-save reduction, so the fb cycle carries one adder instead
of three in a row. The totals' overflow bits are registered and the carries are taken from them
after the register. A random comparison against the previous form (2,000,000 fb cycles with
clears, bypass, dither and ratio changes) gave no difference in p, and the co-simulation tests
pass unchanged.

p[3:0] is the modulator's ratio less 16, and a ratio outside 16 to 31 would wrap it silently.
The registers therefore refuse a RATIO word, or a CTRL write that turns the spread on, whose
divider values could leave that range (see Registers). A running modulator adds -3 to +4 to
the integer part, and the spread lowers the word by up to 0.125, so the check takes the
integer part over the whole triangle. With the spread off at an integer ratio the modulator is
bypassed and the ratio alone counts.

Monitor
-------

CTRL.monitor_start is taken only while the loop is locked, with spread on or off.

#. The ratio word becomes 25 with spread off, which bypasses and clears the modulator.
#. The monitor waits 750 cycles (6 µs) at ratio 25.
#. With the delay line at code 32 the sampler trim starts at 16. Each step waits 4 cycles and
   counts 128 decisions. More than 64 ones (fb early) steps the trim up, fewer steps it down.
   An even count, or a reversal, ends the null, a reversal on whichever of the two codes was
   nearer even. A trim that ends on 0 or 31 refuses the capture and sets monitor_rail.
#. The capture runs 128,000 cycles. Each tone has a phase counter from 0 to 499 that steps 1,
   2 and 6 a cycle (0.25, 0.5 and 1.5 MHz). A quarter-wave table of sin(2π k/500) scaled by
   256 gives every value. The code is
   ``32 + floor(A0 s0 + A1 s1 + A2 s2 + dither + 1/2)``, with A from MON_AMP in LSB and the
   dither uniform over -2995/256 to +2991/256 (±11.7 LSB) from a 31-bit LFSR. The code is
   clipped to 0 to 63, which the MON_AMP check keeps it from reaching.
#. A decision counts +1 when fb rose first and -1 otherwise. It is correlated with 256 cos and
   256 sin of the phase of the tone that set the code which it answers. A phase reaches the
   code register four edges later (table, products, sum, code), the code moves the next ref_d
   edge, and the sampler's answer to that edge is taken on the falling edge after it and
   registered on the next rising edge. The correlators
   therefore run their own phase counters five cycles behind the drive's.
#. monitor_done is set, code returns to 32, and the ratio word returns to RATIO with the
   spread as set. The modulator restarts from a cleared state.

MON_Ik is 256 Σ d cos(θk) and MON_Qk is 256 Σ d sin(θk), signed, within ±3.3e7. A loss of
lock or of the reference aborts the monitor without setting monitor_done. The trim keeps its
nulled value after the monitor.

Ports
-----

=============  ======  ==========================================================================
Port           Dir     Function
=============  ======  ==========================================================================
ref_d          in      delayed reference from hydex_dline, 125 MHz
fb             in      divided clock from hydex_div
pclk           in      APB clock, runs without the reference
presetn        in      APB reset, asynchronous, active low, resets the whole controller
psel, penable  in      APB control
pwrite         in      APB write
paddr[7:0]     in      byte address
pwdata[31:0]   in      write data
prdata[31:0]   out     read data, taken in the setup phase
pready         out     always 1
wide           in      hydex_pfd: UP or DN pulse over about 2 ns in the last cycle
sample         in      hydex_sampler q, 1 when fb rose before ref_d
en             out     analog enables, low at once when CTRL.enable is low
band[4:0]      out     VCO band
icp[2:0]       out     pump trim, (20 + 2 icp) / 26.25 of 75 µA
hold           out     pump currents to the dummy node
preset         out     ladder on vcp and R1 shorted
tap[1:0]       out     00 vdd/2, 01 vdd/2 + 0.25 V, 10 vdd/2 - 0.25 V
code[5:0]      out     delay-line code, 32 at rest
trim[4:0]      out     sampler trim, 16 at rest, each step delays fb by about 2.7 ps
p[3:0]         out     divider ratio less 16, registered on fb
div_rst        out     restarts every divider cell: from reset to 250 cycles after en rises,
                       then one ref_d cycle at the loop close and at a returning reference
lock           out     lock flag, low while ref_lost is set
=============  ======  ==========================================================================

Registers
---------

Addresses are byte addresses, and every register is 32 bits. Unlisted bits read 0.

=======  ============  ======  ====================================================  ==============
Address  Name          Access  Fields                                                Reset
=======  ============  ======  ====================================================  ==============
0x00     CTRL          RW      enable [0], spread_en [1], mash_dither [2],           0x0000_2066
                               monitor_start [3] (write 1, reads 0),
                               icp_override_en [4], icp [7:5],
                               band_override_en [8], band [13:9]
0x04     RATIO         RW      fraction [19:0] in 2^-20, integer [24:20]             0x0190_0000
                               Legal with spread on from 19.125 to 28 - 2^-20.
                               With spread off from 19 to 28 - 2^-20, or any
                               integer from 16 to 31 at fraction 0.
0x08     MON_AMP       RW      tone 0 [7:0], tone 1 [15:8], tone 2 [23:16],          0x0002_0307
                               in delay-line LSB. Legal while the sum of the
                               three is at most 18.
0x0C     STATUS        RO      lock [0], lock_lost [1], ref_lost [2],                0x0004_1C00
                               cal_fail [3], monitor_done [4], monitor_rail [5],
                               band [10:6], icp [13:11], trim [18:14],
                               refused [19] (sticky, write 1 to clear)
0x10     MON_I0        RO      256 Σ d cos, tone 0, signed                           0
0x14     MON_Q0        RO      256 Σ d sin, tone 0, signed                           0
0x18     MON_I1        RO      tone 1                                                0
0x1C     MON_Q1        RO      tone 1                                                0
0x20     MON_I2        RO      tone 2                                                0
0x24     MON_Q2        RO      tone 2                                                0
=======  ============  ======  ====================================================  ==============

The CTRL reset value holds spread_en = 1, mash_dither = 1, icp = 3 and band = 16 with
everything disabled. STATUS reads 0 for the first two pclk cycles after presetn and then
0x0004_1C00 (band 16, icp 3, trim 16) until calibration sets its fields.

A write outside the legal set is refused. The register keeps its last legal value, and
STATUS.refused is set and stays set through reads until 1 is written to STATUS bit 19 (or
presetn). A CTRL write that would turn the spread on with RATIO outside the spread's set keeps
spread_en at 0 and takes the other fields.

- The RATIO sets keep every divider value within 16 to 31. The running modulator adds -3 to +4
  to the integer part and the spread lowers the word by up to 0.125, so 19 with the spread on
  would reach 18.875 and a divider value of 15.
- The MON_AMP set keeps the code within 1 to 62, because a code at 0 or 63 can't be told from a
  clipped one. With the dither at its top (+2991/256 LSB) and the code's rounding, a sum of 18
  reaches code 62 and 19 would reach 63. The three peaks are taken as adding, which is exact
  for one tone and conservative for several.

Programming sequence
--------------------

Start:

#. Release presetn. Write RATIO and MON_AMP if other than their reset values.
#. Write CTRL with enable = 1, spread_en and mash_dither as wanted, and an override if one is
   needed (0x0000_0007 for the usual start).
#. Poll STATUS until lock = 1 (within 40 µs) or cal_fail = 1.

Monitor:

#. With lock = 1, write CTRL again with monitor_start = 1 and the other bits unchanged
   (0x0000_000F for the usual settings).
#. Poll STATUS until monitor_done = 1, which takes about 1.04 ms.
#. If monitor_rail = 0, read MON_I0 to MON_Q2 and STATUS.trim. If it is 1, the null ended
   on a rail and no capture was made.

Stop: write CTRL with enable = 0. The analog enables drop at once, and results held in the
ref_d domain clear, so the monitor's results must be read first.

Software may write RATIO while locked. The new word reaches fb through the crossing and the
modulator restarts cleared. A refused word never leaves the registers, so the loop does not see
it. A loss of lock sets STATUS.lock_lost, which stays set until the
next disable, and the logic recalibrates by itself.

Verification
------------

The reset test (benches/reset/tb_reset.sv, run by ``python3 benches/reset/run.py``) applies
presetn, runs ref_d, fb and pclk apart, first with enable low and then through the start and
into the search with reads of every register, and counts every output bit that is x or z at
any 1.7 ns check from 1 ns after reset is applied. It printed ``unknown_outputs = 0`` in under 2 s
of CPU (Icarus 13.0). The bench writes its build and logs under $SIGNOFF_DIR when set.

Synthesis with ``yosys -p "read_slang rtl/*.sv --top hydex_ctrl; synth -top hydex_ctrl; stat"``
gives 11,189 generic cells with 1,172 flip-flops and no latch. ``verilator --lint-only -Wall``
on the top is clean with four waivers, each with its reason beside it: the unused handshake
flags of the settings crossing, p's fifth bit, the dropped fraction of the dither product, and
the APB data bits that belong to no field.

The logic bench (``python3 benches/logic/run.py``, closed around the real-number models) runs
16 cases. The logic's ref_d reaches it 0.4 ns after the sampler's strobe, which is later than the
model sampler's clock-to-q of 0.2 ns, as a clock tree would place it. Beyond the sequence checks:

- Every case that starts through start_up checks that div_rst is high at enable and for at
  least 2.0 µs after en, that it falls at least 0.45 µs before the first search count opens,
  that fb stays still while it is high, and that the first fb edge follows the release within
  16 ns.
- The monitor case checks at every strobe of the capture that the monitor's decision register
  holds the sampler's answer to the strobe before.
- The registers case locks at ratio 25 and writes RATIO at 0, 15 and 18.99 with the spread off,
  then at 0, 15, 18.99, 19, 28 and 31 with the spread on, and MON_AMP at 13, 3, 2 and 14, 3, 2.
  Each refused write must set STATUS.refused through two reads, read back the old value,
  leave the settings in the reference domain and the modulator's word unchanged, keep the
  divider ratio (fixed with the spread off, within 21 to 29 with it on) and raise no slip, no
  wide cycle and no loss of lock over 1 µs, and the flag must clear when 1 is written to it.
  The legal writes then follow (27.99 with the spread on, and 19, 27.99, 28 and 31 with it off).
  The locked band can't follow these words and lock may drop, so each is checked for a clear
  flag, its read-back and its arrival in the reference domain within 1 µs. Last, CTRL with the
  spread on at ratio 31 must be refused with spread_en kept at 0.

It ran with no failed check in 93.8 s of CPU on a loaded machine, where the same bench before
these checks took 97.9 s side by side. Lock rose 33.6 µs after enable in every start-up case,
and relock took 3.6 µs after a 2 µs outage. Run on the RTL from before the start-up restart,
the falling-edge decision register and the refusals, the same testbench failed 26 checks of the
registers case (the three div_rst checks among them) and 4 of the monitor case, where the
decision check found 60,418 of 129,030 decisions taken from the new strobe.

The behaviour was also checked in directed Icarus simulations that are not kept in the project:

- A throwaway loop of a VCO with 32 bands of 19.4 MHz from 2.85 GHz, Kvco 150 MHz/V, the
  divider, a PFD with the pump's charge and the filter's C1 and R1, the delay line and the
  sampler. From enable it locked at 33.6 µs on band 14 (counts 200 and 199 at bits 1 and 0,
  then 794 for band 13 against 800 for band 14) with icp 4 (D = 808 - 790 = 18).
- The monitor in that loop, entered with spread on and a sampler offset of 5 ps: the null
  stopped at trim 12, p stayed at 9 through the capture, and the six results with the ideal
  gain of 1/11.7 a LSB gave abs(E) of 0.28, 0.55 and 0.90 at 0.25, 0.5 and 1.5 MHz. Spread
  and lock were back after it, 1.04 ms from the start.
- A 2 µs reference outage while locked with spread on: hold and STATUS.ref_lost during the
  outage, one div_rst at the first returning edge, lock again 3.6 µs after the return, codes
  held and lock_lost clear.
- A 1 µs outage during the search: the search restarted from bit 4 and locked at 42.6 µs, the
  outage and a new calibration included.
- Bands 0.15 GHz too fast and Kvco of 80 MHz/V: cal_fail with the loop left open on preset.
- Kvco of 115.8 and 196.9 MHz/V, the end codes' own: icp 7 and icp 0, then lock.
- Both overrides: lock at 10.1 µs on the given band and icp.
- A VCO step of -150 MHz while locked: lock_lost, a new search (band 22) and lock again.
- A reference that stops for good: STATUS read ref_lost = 1 and lock = 0 with hold high, a
  write of enable = 0 took en low within 0.1 ns of the pclk edge, and STATUS then read
  0x0004_1C00.
- A 1 µs outage during a monitor capture: the monitor aborted with code back at 32, the loop
  relocked and monitor_done stayed clear.
- hydex_spread with hydex_mash alone: trough depth 0.125000 and the sum of 16 + p over one
  4000-cycle period 99,750, exactly 4000 x 24.9375.
- hydex_monitor alone with a sampler that answers the code of the edge it strobes (no loop, so
  E = 1): the null stopped one step past the 5 ps offset (trim 20), Q gave a mean decision of
  0.085 to 0.086 a LSB on all three tones (1/11.7 = 0.0855) and I/Q stayed within 1.6%, the
  dither's noise. A correlator one cycle off would show 7.5% on tone 2. With a 40 ps offset the trim ran
  to 31, monitor_rail was set and no capture was made.

Not done
--------

- Timing is not closed. A rough check of the whole controller (Yosys with the Kogge-Stone adder
  map and the flow's ABC speed script, OpenSTA at the kit's slow library, 1.08 V and 125 °C, a
  5% derate, no wires and no placement) met ref_d at 8 ns with 1.3 ns to spare and pclk at
  10 ns with 7.2 ns, and left the modulator's accumulator path 1.1 ns short of the 4.4 ns fb
  period. The modulator synthesised alone was 0.4 ns short at the slow library and had 1.4 ns to
  spare at the typical one. The reset nets were not buffered. The flow's own figures decide.
- The 4.4 ns period is needed only during the search at ratio 16, when the modulator is
  bypassed and its registers load zero on every edge. At the run ratios of 24.875 to 25 the
  divider ratio is at least 21, so fb is at most the highest band's top divided by 21, a period
  of at least 6.1 ns. A constraint with the modulator's accumulator paths at 6.1 ns would
  follow the design, and the flow may use it if the whole fb domain cannot close at 4.4 ns.
- The RTL is read with slang (Yosys's read_slang, or SYNTH_HDL_FRONTEND = slang in the stock
  flow). Yosys's own Verilog reader rejects the functions of every module but hydex_mash.
- The monitor holds about half of the area (nine table look-ups, three multipliers and six
  accumulators). No clock gating is used, so every flip-flop is clocked while the monitor is
  idle. OpenSTA on the same rough netlist at the typical library, with every clock at 125 MHz or
  less and 2% data activity, estimates 7.7 mW, 96% of it in the flip-flops. The plan's budget
  had about 3 mW for the logic.
