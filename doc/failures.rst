Design failures
===============

Each entry is a failure met while building the first closed loop, with its cause and fix. Block notes in
``doc/blocks`` keep the longer story.

Bias generator
--------------

- **i_cp 4% high.** The first amplifier for the V/R copy had 17 mV of systematic offset because its output and
  diode sides sat 0.45 V apart. A 2 µm pair with 4 µm loads brought it to 6 mV.
- **Sinks in triode.** The first cascode left 74 mV across the mirror devices. A narrower cascode bias diode gives
  about 0.17 V.

Output buffer
-------------

- **Tails 30% short.** A 2 µm tail reference ran at 0.63 V of Vgs and pushed the tails into triode. A 6 µm
  reference lowers the gate to 0.49 V.
- **Starved at the slow corner.** A resistor-fed sink in the testbench tracked rppd instead of the constant-gm law.
  The testbench now feeds the buffer from hydex_bias.
- **Swing 268 mV at cold and 1.14 V.** 20 tail units were too few. 24 units give 317 mV there.

VCO
---

- **No start-up.** A 12 µm NMOS and 30 µm PMOS pair needed 0.55 V of Vgs each at 2 mA and left the tail in
  triode. Pairs four to five times wider start reliably.
- **Weak oscillation in the low bands.** 4 µm LSB switches held the bank's Q near 12. 12 µm switches raise it to
  about 40.
- **Kvco peaked at mid-window.** Three varactor groups on equal bias steps gave 225 MHz/V in the middle and 130 MHz/V
  at the top. Wider spacing, a smaller middle group and a long-channel top group flattened it.

Delay line
----------

- **Delay drifting with time after a code change.** A cleared bit left its capacitor node floating, so it pumped
  and moved the delay by 0.5 ps over four cycles. A PMOS that holds the node at vdd removed the drift.

Sampler
-------

- **Slow decision at mid-rail.** A 1.5 µm input pair took over 200 ps to resolve a low fb against the 0.6 V
  reference. Wider pair, tail and latch devices commit in about 115 ps, and a four-inverter fb buffer cancels the
  rest, leaving -2.9 ps of offset.

Modulator co-simulation
-----------------------

- **Comparisons empty in the mash testbench.** ngspice read ``>`` in a ``let`` expression as an output redirect.
  The testbench uses ``gt`` and ``lt``.
- **Co-simulation image not found.** A path relative to the repository failed from the run folder. Decks name
  ``$ROOT`` and command benches write the full path.

CML divider
-----------

- **Starved latches.** Override gates built as single-ended gates against a 1.0 V reference pulled the common
  source to 0.23 V and left 0.16 V of swing at 3.5 GHz. A differential pair with a wider override transistor
  replaced them.
- **Ratio 3 apparently lost at 3.45 GHz.** The cell testbench drove 0.2 V a side and never asserted rst, so the
  cell could sit in a small-swing state where the override conducts as much as the pair. Tank-level drive and a
  restart through rst fixed the testbench, and the cell divides by 3 alone up to 4.5 GHz.
- **Second cell stopping after 10 ns.** Its coupling capacitors kept the reset offset with a 9 ns time constant,
  and the tails ran at 150 µA. 10 kΩ bias resistors and tails at four times the diode fixed both.

TSPC divider
------------

- **First fb period one count short after a restart.** The reset state left cell 4's modout low in the first
  period. The reset state now passes modin to mod on the first edge.

Charge pump and PFD
-------------------

- **Mismatch far over 3%.** A plain replica buffer left the 17% output-resistance change of a single source over
  the window. The amplifier now sets the UP gate, so it matches the currents as well as holding the dummy.
- **Amplifier balance lost at high vcp.** A tail-less pair ran a hundredfold current change. A unit tail and a
  one-unit load fixed it.
- **Singular operating point.** The preset ladder floated outside preset. Its bottom switch is now always on.
- **Wide pulses of 2.0 to 2.6 ns missed.** The flag register sampled on ref, which cleared the flag as it rose. It
  now samples on ref delayed by about 0.85 ns.

Closed loop
-----------

- **Settling run stopped in its pre-run.** The counting divider first counts a whole period of 16 after its
  release, so fb had not risen in the 12 ns pre-run that suits the transistor divider. The settling run's pre-run is
  now 24 ns.
- **Kit cells missing in the loop decks.** signoff's netlist holds only the kit cells that the listed blocks use,
  so the loop's own drivers (sg13g2_buf_1 and others) were unknown. Command benches that drive kit cells now include
  the kit's library after the netlist.
- **Transistor run stuck at ratio 24.** The ratio word reached the divider about 60 ps after fb's edge, inside the
  CML cells' swallow window, so every period ran at 24 and the pump pulled vctrl down by 190 mV in ten cycles. The
  divider takes a new word from 0.3 ns after fb on, so each bit now passes a kit delay cell (about 0.4 ns) before
  its buffer, as the logic's output path will. The second cell then took its bits, but the run still missed words.
- **Divider missing ratio words at the lock frequency.** The divider alone at 3.117 GHz counted 19 of 24 periods
  wrong while it counted every ratio at 3.54 GHz. The ratio bits were not the cause. Cell 3's modulus reached
  cell 2 about 0.67 ns after cell 2's output rose, through the converters, and cell 2 samples it two input
  periods after that rise, 0.55 to 0.72 ns over the band, so near 3.1 GHz cell 2 lost the modulus and with it
  the swallows of both CML cells. A flip-flop now takes the modulus on the falling edge of ck3, so cell 2 samples
  it a whole output period later at every frequency. The divider bench now runs the lowest band, the lock
  frequency and the highest band.
- **Extra swallows at 3.54 GHz from the retimed bits.** Once the divider took the ratio bits on fb (see the
  hydex_div note), cell 2 added a swallow in two periods at 3.54 GHz, both where its bit fell 0.36 ns after fb,
  and the bench counted 6 of 23 periods wrong as its schedule slipped after them. The bit drives a 24 um switch
  whose gate couples into the master latch's tail. 20 kohm of rppd in the CML bits stretches the edge to about
  0.9 ns and removed the misses.

- **Transistor loop far too slow for CI.** The kit's PSP devices cost about 10 µs a device and Newton iteration
  here, so 2 µs of the whole deck at 50 steps a VCO cycle needs hours of CPU. CI runs the specification's two-run
  form, and the whole deck is ``make loop-whole``, with its output kept in ``runs/``.
