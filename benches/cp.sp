* hydex_cp testbench: currents over the control window, charge per cycle, hold leakage, presets and tap settling

* SUPPLY AND BIAS SINK
vdd vdd 0 {vdd}
xrb vdd nb 0 rppd w=1u l=140u b=0
xnb1 nb nb 0 0 sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u
xnb2 icp nb 0 0 sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u
xrb2 vdd nb2 0 rppd w=1u l=140u b=0
xnb3 nb2 nb2 0 0 sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u
xnb4 icp2 nb2 0 0 sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u

* CLOCKS
* Sources are inverted so that ref and fb rise at 2 ns + k 8 ns. fb is muxed from an
* aligned copy and a shifted copy, so one cycle (ref edge at 50 ns) is late or early.
vref sref 0 pulse({vdd} 0 2n 60p 60p 3.94n 8n)
vfbn sfbn 0 pulse({vdd} 0 2n 60p 60p 3.94n 8n)
vfbs sfbs 0 pulse({vdd} 0 3n 60p 60p 3.94n 8n)
vsel ssel 0 pulse({vdd} 0 47.5n 60p 60p 7.88n 200n)
rref sref ref_a 50
rfbn sfbn fbn_a 50
rfbs sfbs fbs_a 50
rsel ssel sel_a 50
xiref ref_b ref_a vdd 0 sg13g2_inv_2
xifbn fbn_b fbn_a vdd 0 sg13g2_inv_2
xifbs fbs_b fbs_a vdd 0 sg13g2_inv_2
xisel sel_b sel_a vdd 0 sg13g2_inv_1
xmref ref ref_b 0 0 vdd 0 sg13g2_mux2_1  ; A1 held low as on the fb side, so the edges match
xmfb fb fbn_b fbs_b sel_b vdd 0 sg13g2_mux2_1

* PUMP UNDER TEST, VCP HELD
xpfd vdd 0 ref fb up upb dn dnb wide hydex_pfd
xwreg wide_q wide_qn ref wide vdd vdd 0 sg13g2_dfrbp_1
xcp vdd 0 icp up upb dn dnb vcp hold icp0 icp1 icp2 hydex_cp
xrh vcp vh 0 rppd w=4u l=3u b=0
vhold vh 0 0.6
vhd hold 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
vicp2 icp2 0 0

* PUMP WITH FILTER, PRESETS
xcp2 vdd 0 icp2 0 vdd 0 vdd vcp2 0 icp0 icp1 icp2 hydex_cp
xpre2 vdd 0 icp2 vcp2 pre tap0 tap1 hydex_preset
xlf vdd 0 vcp2 vctrl2 pre hydex_lf
vpre pre 0 dc {vdd} pwl(0 {vdd} 1.8u {vdd} 1.80005u 0)

* TAP SELECT FROM LOGIC DRIVERS
* The DC values serve the operating points. The transient steps mid, high, low as the
* gain step does.
vtap0 tap0src 0 dc 0 pwl(0 0 100n 0 100.05n {vdd} 1.1u {vdd} 1.10005u 0)
vtap1 tap1src 0 dc 0 pwl(0 0 1.1u 0 1.10005u {vdd})
xtap0 tap0 tap0src vdd 0 sg13g2_buf_1
xtap1 tap1 tap1src vdd 0 sg13g2_buf_1

.csparam supply = {vdd}

* replica loop starting point, the operating point does not converge at every level without it
.nodeset v(xcp.vgp)=0.67 v(xcp.ra)=0.67 v(xcp.vbn)=0.38

.control
set num_threads=1
option method=trap
save i(vhold) i(vdd) v(vctrl2) v(xcp.dummy) v(xcp.vgp)

* PRESET TAPS
op
let preset_mid_v = v(vctrl2)
echo "preset_mid_v = $&preset_mid_v"
alter vtap0 dc = $&supply
op
let preset_high_v = v(vctrl2)
echo "preset_high_v = $&preset_high_v"
set preset_high = "$&preset_high_v"
alter vtap0 dc = 0
alter vtap1 dc = $&supply
op
let preset_low_v = v(vctrl2)
echo "preset_low_v = $&preset_low_v"
set preset_low = "$&preset_low_v"
alter vtap1 dc = 0
destroy all

* TAP SETTLING INTO THE FILTER
* Clocks rest, so that only the preset moves. Each tap must come within the tolerance of
* its operating point. The gain step reads Kvco between the taps, so 2 mV on each is
* 0.8% of the 0.5 V span. Preset falls at the end while C1 holds vcp, so the step in
* supply current is the ladder's own.
setplot const
let tolerance = 0.002
let preset_high_v = $preset_high
let preset_low_v = $preset_low
let high_bound = preset_high_v - tolerance
let low_bound = preset_low_v + tolerance
alter @vref[pulse] = [ $&supply 0 10u 60p 60p 3.94n 8n ]
alter @vfbn[pulse] = [ $&supply 0 10u 60p 60p 3.94n 8n ]
alter @vfbs[pulse] = [ $&supply 0 10u 60p 60p 3.94n 8n ]
alter @vsel[pulse] = [ $&supply 0 10u 60p 60p 7.88n 200n ]
tran 1n 1.9u 0 5n
meas tran high_cross when v(vctrl2)=$&high_bound rise=last
meas tran low_cross when v(vctrl2)=$&low_bound fall=last
meas tran high_end find v(vctrl2) at=1.1u
meas tran low_end find v(vctrl2) at=1.8u
meas tran supply_on avg i(vdd) from=1.7u to=1.79u
meas tran supply_off avg i(vdd) from=1.85u to=1.9u
let cp_preset_ladder_ua = 1e6 * (supply_off - supply_on)
echo "cp_preset_ladder_ua = $&cp_preset_ladder_ua"
if abs(high_end - preset_high_v) gt tolerance
  echo "error: the high tap ends $&high_end V, away from its operating point $&preset_high_v V"
  quit 1
end
if abs(low_end - preset_low_v) gt tolerance
  echo "error: the low tap ends $&low_end V, away from its operating point $&preset_low_v V"
  quit 1
end
let tap_settle_high_us = 1e6 * (high_cross - 100n)
let tap_settle_low_us = 1e6 * (low_cross - 1.1u)
let tap_settle_us = tap_settle_high_us
if tap_settle_low_us gt tap_settle_us
  let tap_settle_us = tap_settle_low_us
end
echo "tap_settle_high_us = $&tap_settle_high_us"
echo "tap_settle_low_us = $&tap_settle_low_us"
echo "tap_settle_us = $&tap_settle_us"
alter @vref[pulse] = [ $&supply 0 2n 60p 60p 3.94n 8n ]
alter @vfbn[pulse] = [ $&supply 0 2n 60p 60p 3.94n 8n ]
alter @vsel[pulse] = [ $&supply 0 47.5n 60p 60p 7.88n 200n ]
destroy all

* CURRENT SWEEP
* Each run settles five cycles in step, then shifts one cycle by 1 ns. Iup and
* Idn come from the extra charge of that cycle, so the minimum pulses cancel.
setplot const
let levels = vector(5)
let levels[0] = 0.3
let levels[1] = 0.45
let levels[2] = 0.6
let levels[3] = supply - 0.45
let levels[4] = supply - 0.3
let iup = vector(5)
let idn = vector(5)
let q0 = vector(5)
let i = 0
while i < 5
  let level = levels[i]
  alter vhold dc = $&level
  alter @vfbs[pulse] = [ $&supply 0 3n 60p 60p 3.94n 8n ]
  tran 50p 57n
  meas tran qzero integ i(vhold) from=41n to=49n
  meas tran qlate integ i(vhold) from=49n to=57n
  set qz = "$&qzero"
  set ql = "$&qlate"
  alter @vfbs[pulse] = [ $&supply 0 1n 60p 60p 3.94n 8n ]
  tran 50p 57n
  meas tran qearly integ i(vhold) from=49n to=57n
  set qe = "$&qearly"
  destroy all
  setplot const
  let iup[i] = ($ql - $qz) / 1n
  let idn[i] = ($qz - $qe) / 1n
  let q0[i] = $qz
  let i = i + 1
end
let mismatch = 200 * abs(iup - idn) / (iup + idn)
print levels iup idn mismatch q0
let cp_mismatch_pct = vecmax(mismatch)
let cp_iup_mid_ua = 1e6 * iup[2]
let cp_idn_mid_ua = 1e6 * idn[2]
let cp_iup_min_ua = 1e6 * vecmin(iup)
let cp_iup_max_ua = 1e6 * vecmax(iup)
let cp_idn_min_ua = 1e6 * vecmin(idn)
let cp_idn_max_ua = 1e6 * vecmax(idn)
let cp_q0_mid_fc = 1e15 * q0[2]
let cp_q0_max_fc = 1e15 * vecmax(abs(q0))
echo "cp_mismatch_pct = $&cp_mismatch_pct"
echo "cp_iup_mid_ua = $&cp_iup_mid_ua"
echo "cp_idn_mid_ua = $&cp_idn_mid_ua"
echo "cp_iup_min_ua = $&cp_iup_min_ua"
echo "cp_iup_max_ua = $&cp_iup_max_ua"
echo "cp_idn_min_ua = $&cp_idn_min_ua"
echo "cp_idn_max_ua = $&cp_idn_max_ua"
echo "cp_q0_mid_fc = $&cp_q0_mid_fc"
echo "cp_q0_max_fc = $&cp_q0_max_fc"
let static_phase_ps = 1e12 * q0[2] / (0.5 * (iup[2] + idn[2]))
echo "static_phase_ps = $&static_phase_ps"

* HOLD LEAKAGE
* PFD keeps running in step while hold is high
alter vhd dc = $&supply
alter @vfbs[pulse] = [ $&supply 0 2n 60p 60p 3.94n 8n ]
let leak = vector(3)
let i = 0
while i < 3
  let level = levels[2 * i]
  alter vhold dc = $&level
  tran 50p 57n
  meas tran qhold integ i(vhold) from=41n to=57n
  set qh = "$&qhold"
  destroy all
  setplot const
  let leak[i] = abs($qh) / 16n
  let i = i + 1
end
print leak
let cp_hold_leak_na = 1e9 * vecmax(leak)
echo "cp_hold_leak_na = $&cp_hold_leak_na"
.endc
.end
