hydex_model: real-number models and the logic testbench
=======================================================

Design
------

Every analog block has a SystemVerilog real-number model in ``model/``, and
``hydex_pll_model`` wires them as ``spice/hydex_pll.sp`` wires the transistor blocks. The
models are event driven and never toggle a 3 GHz clock, so a start-up to lock (about 35 µs)
costs about 3 s of CPU in Icarus and a 128,000-cycle monitor capture about 2 minutes.

=======================  ========================  ====================================================
Model                    Block                     Behaviour
=======================  ========================  ====================================================
hydex_bias_model         hydex_bias                ``ready`` a start-up time after ``en`` rises
hydex_dline_model        hydex_dline               both edges delayed by delay0 + LSB x code, with a bowed INL
hydex_sampler_model      hydex_sampler             fb level at the strobe, shifted by offset and trim, Gaussian noise, aperture
hydex_pfd_model          hydex_pfd                 tri-state flip-flops with the reset delay, wide flag as the cell makes it
hydex_cp_model           hydex_cp                  trimmed up and down currents, hold, leakage, headroom, preset ladder, charge curve
hydex_lf_model           hydex_lf                  C1 with R1, C2, R3 and C3, R1 shorted during preset, solved exactly
hydex_vco_model          hydex_vco                 tuning curve of each band at several control voltages, start time
hydex_div_model          hydex_div                 phase integrator, ratio 16 + p taken on fb, latency, restart
=======================  ========================  ====================================================

The loop filter holds its state in the normal modes of C^-1/2 G C^-1/2, which are found by
Jacobi rotations whenever preset changes the network. Between two changes of the pump current
every mode decays exactly, so pump pulses of any width cost one update each. The filter
evaluates vctrl every 2 ns and passes it on once it has moved by 100 µV (15 kHz at
150 MHz/V). The value passed on is the one half a tick ahead, because the oscillator holds each
value until the next, and this keeps the phase integral second-order accurate. A 1 ns tick and a
20 µV threshold moved the settling figures below by under 1 ps, and a 4 ns tick by 2 ps.

The oscillator turns vctrl into a frequency by straight lines between the tabulated points of
its band, so Kvco is the local slope of the measured curve. The divider integrates that
frequency. Every change first adds the VCO cycles of the old frequency and then moves the
predicted instant where the count reaches 16 + p. fb rises a latency after that instant and
stays high for a fixed time. The ratio word is taken at each fb edge and divides the next
period, as the retiming flip-flops of hydex_div do, and a restart counts the first period from
the release of ``div_rst``.

The pump's rectangular pulses give the charge of each cycle. When a charge-versus-phase curve is
given, a charge step into vcp at the PFD reset makes the charge of the cycle equal to the curve,
so a dead zone or an offset measured on transistors reaches the loop. Outside the curve's range
the correction at the nearer end point is kept. The curve's zero point carries the pump's settled
zero-phase charge, so the model's loop settles at the static phase that the monitor's null must
cancel. The pump's current does not follow vcp inside the control window, so the droop towards
its ends reaches the bench's bandwidth figures but not the model's loop.

The sampler decides sampler_clk_q_ps after the strobe (200 ps in the sets), so an fb edge that
the offset or the trim moves ahead of the strobe is already known. q is 1 when fb rises more than sampler_offset_ps
before the strobe. Every trim step above 16 delays fb by sampler_trim_ps. Inside the aperture
the decision is drawn at random from the fixed seed.

Parameter file
--------------

The parameters are read at run time from the file given as ``+params=FILE``. Each line holds a
name and a value separated by blanks, and blank lines and lines starting with ``#`` are skipped.
Arrays use a numbered name (``icp_trim_3``, ``vco_ghz_16_5`` for band 16 at point 5). A line
that does not read as a name and a value, a repeated name or a missing parameter is reported as
``MODEL ERROR`` and voids the run. No model has a default.

==========================  ==========  ======================================================
Name                        Unit        Meaning
==========================  ==========  ======================================================
vdd                         V           supply, clamps vctrl and the tuning curve
bias_start_ns               ns          en to bias ready
dline_delay0_ps             ps          delay at code 0
dline_lsb_ps                ps          mean step
dline_inl_lsb               LSB         INL against the end-point line at mid code (parabolic)
sampler_offset_ps           ps          fb lead that reads half ones at trim 16
sampler_trim_ps             ps          fb delay a trim step
sampler_aperture_ps         ps          window of random decisions around the switching point
sampler_sigma_ps            ps          rms decision noise
sampler_clk_q_ps            ps          strobe to q
sampler_seed                            seed of the noise
pfd_reset_ps                ps          shortest UP and DN pulse
pfd_wide_ns                 ns          pulse that raises wide
pfd_wide_sample_ns          ns          delay of the wide register after ref_d
icp_ua                      µA          pump current at trim code 3
icp_trim_0 .. icp_trim_7                current of each code, in any unit (only ratios to code 3 count)
cp_mismatch_pct             %           (Iup - Idn) over their mean
cp_leak_na                  nA          current into vcp, hold or not
cp_tap_v_0 .. cp_tap_v_2    V           preset taps for tap 00, 01 and 10 (11 gives tap 00)
cp_preset_kohm              kΩ          resistance of the preset to its tap
cp_headroom_v               V           UP stops above vdd less this, DN below it
cp_q_points                             points of the charge curve, 0 for none
cp_q_ps_K, cp_q_fc_K        ps, fC      fb less ref_d at the PFD's pins (ref_d ahead positive) and charge of a cycle
lf_r1_kohm, lf_c1_pf        kΩ, pF      zero
lf_c2_pf                    pF          ripple capacitor on vcp
lf_r3_kohm, lf_c3_pf        kΩ, pF      third pole
lf_rsw_kohm                 kΩ          switch across R1 during preset
vco_start_ns                ns          bias ready to oscillation
vco_points                              control voltages tabulated, 2 to 32
vco_v_K                     V           control voltages, rising
vco_ghz_B_K                 GHz         frequency of band B at vco_v_K
div_latency_ns              ns          last VCO cycle to fb
div_high_ns                 ns          fb high time
==========================  ==========  ======================================================

The model bench (``benches/model/run.py``) writes every entry from its ngspice runs at each corner
(see ``doc/blocks/hydex_model_bench.rst``). The logic testbench uses the sets in ``tests/cases/logic_*.txt``, written by
``benches/logic/make_cases.py``.

Logic testbench
---------------

``python3 benches/logic/run.py`` compiles ``model/*.sv``, ``rtl/*.sv`` and
``benches/logic/hydex_logic_tb.sv`` with Icarus, runs every case and prints a line for each,
then ``failures = N`` (failed checks of all cases) and ``cpu_s``. It works in ``$SIGNOFF_DIR``
when that is set and in a new temporary folder otherwise, and it exits non-zero when the
compilation or a run fails or a log holds no result line. ``HYDEX_LOGIC_JOBS`` sets the number
of runs side by side (2 by default).

The testbench drives refin at 125 MHz, pclk at 50 MHz and the APB registers. Every case but
cal_fail starts with the same start-up, which checks lock within 40 µs of the enable write, the
phase settled when lock rises (the mean PFD phase of each of the last two 32-cycle windows within
100 ps, and within 10 ps of each other, as the loop bench judges lock), the band among the right
ones and STATUS. The right bands are those within half a step and one 512-cycle count
(3.9 MHz) of 3.1172 GHz at the preset voltage, taken from the set by the runner, or the band
that a case forces through CTRL. Throughout every case the testbench also checks that lock is
never high with hold, preset or en low, or with the ratio outside 21 to 29, that lock rises
only after 256 cycles free of wide, and that the delay-line code stays at 32 outside the
monitor.

=====================  ====================  ==============================================================
Case                   Set                   What it checks
=====================  ====================  ==============================================================
startup_low_gain       logic_low_gain        Kvco 0.85, Icp 0.89, R +11%, C +10%, 1.14 V, bands 3% slow
startup_high_gain      logic_high_gain       Kvco 1.15, Icp 1.11, R -11%, C -10%, 1.26 V, bands 4% fast
band_edge              logic_band_edge       band 16 reads 200.0 in a 128-cycle count, half a count above 199.5
gain_step_top_code     logic_kvco_low        flat Kvco of 150 x 26.25/34 MHz/V, icp must be 7
gain_step_bottom_code  logic_kvco_high       flat Kvco of 150 x 26.25/20 MHz/V, icp must be 0
cal_fail               logic_out_of_range    every band 13% slow: cal_fail after 80 µs, lock never
ref_loss_search        logic_tt              1 µs gap at the third search bit: restart from band 16, a
                                             whole search, right band, lock
ref_loss_locked        logic_low_gain        2 µs gap in lock: hold within 6 fb cycles, lock low, codes
                                             held, no preset, relock within 5 µs
ref_never              logic_tt              reference stopped: lock low, STATUS read over APB shows
                                             ref_lost, enable written 0 drops en within 3 pclk cycles
slip                   logic_tt              one reference edge dropped in lock: lock drops, a new search
                                             starts, lock_lost set, lock again
spread                 logic_tt              spread on for a whole triangle: lock held, ref_lost never,
                                             mean ratio 24.9375 within 0.005 over 4000 fb cycles
monitor                logic_tt              monitor_start at the triangle's trough: monitor_done, 128,000
                                             cycles of tones, p constant, trim off its rails, lock held
monitor_rail           logic_offset_rail     sampler offset 40 ps: the null ends on a rail, monitor_rail and
                                             monitor_done set, no tones, lock held
railed                 logic_railed          band 14 forced through CTRL tops out 0.2% short of 3.125 GHz:
                                             at least three slips in 80 µs and lock never set
railed_trough          logic_railed_trough   band 18 forced through CTRL bottoms out 0.2% above the spread's
                                             trough: it locks at ratio 25, and with spread on every slip
                                             drops lock within 64 cycles and sets lock_lost
=====================  ====================  ==============================================================

Results
-------

Model with the present ``rtl/``, ``python3 benches/logic/run.py`` with two runs side by side: all
112 checks of the 15 cases pass (failures = 0), in 156 s of CPU, of which the monitor case took
114 s and each start-up case about 2 s. The sets are those of ``tests/cases``, not corner
measurements.

====================================  ==============================================
Figure                                Value
====================================  ==============================================
Enable to lock, every searching case  33.57 µs
Window means when lock rises          -3.8 to -5.3 ps, drift under 0.7 ps
Gain step at the end codes' Kvco      icp 7 and icp 0
Hold after the first missing edge     41.0 ns (limit 48 ns, 6 fb cycles)
Relock after the 2 µs outage          3.60 µs, band and icp held, no search
Mean ratio over one triangle          24.93775
Monitor capture                       1024 µs of tones, trim 16, done 1033 µs after start
Offset beyond the trim                trim 0, monitor_rail set 25 µs after start
Railed loop (0.2% short at ratio 25)  10 slips in 80 µs, lock never set
====================================  ==============================================

The logic fault (``tests/faults/lock_ungated.patch``, lock no longer gated by ref_lost) makes
6 checks fail in the ref_loss_locked and ref_never cases.

Not done
--------

- The sets in ``tests/cases`` are made from the block notes and the plan's spreads, not from
  ngspice runs at each corner.
- The divider's latency and the pump's charge curve are not measured yet, so the sets carry
  0.6 ns and the pump's own pulses plus 0.07 fC.
- No supply or temperature drift during a run, and no noise other than the sampler's.
