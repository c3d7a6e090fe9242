* hydex_cp testbench: currents over the control window, static phase, hold leakage

* SUPPLY AND BIAS SINK
vdd vdd 0 {vdd}
xrb vdd nb 0 rppd w=1u l=140u b=0
xnb1 nb nb 0 0 sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u
xnb2 icp nb 0 0 sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u

* CLOCKS
* Sources are inverted so that ref and fb rise at 2 ns + k 8 ns. fb is muxed from an
* aligned copy and a shifted copy, which the control section moves per run.
vref sref 0 pulse({vdd} 0 2n 60p 60p 3.94n 8n)
vfbn sfbn 0 pulse({vdd} 0 2n 60p 60p 3.94n 8n)
vfbs sfbs 0 pulse({vdd} 0 3n 60p 60p 3.94n 8n)
vsel ssel 0 pulse({vdd} 0 23.5n 60p 60p 7.88n 200n)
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

.csparam supply = {vdd}

* replica loop starting point, the operating point does not converge at every level without it
.nodeset v(xcp.vgp)=0.67 v(xcp.ra)=0.67 v(xcp.vbn)=0.38

.control
set num_threads=1
option method=trap
save i(vhold) v(ref) v(fb)
setplot const
let levels = vector(5)
let levels[0] = 0.3
let levels[1] = 0.45
let levels[2] = 0.6
let levels[3] = 0.75
let levels[4] = supply - 0.3
let half = supply / 2

* CURRENT SWEEP
* Each run settles three cycles in step, then shifts the cycle at 26 ns by 1 ns. Iup and
* Idn come from the extra charge of that cycle, so the minimum pulses cancel. Charge is
* taken between cycles, 4 ns from the edges, so that a shifted pulse stays inside. A
* 50 ps step moved the mismatch at ff_1v26_m40C by 1.5 points or more against 10 ps.
let iup = vector(5)
let idn = vector(5)
let qzero = vector(5)
let i = 0
while i < 5
  let level = levels[i]
  alter vhold dc = $&level
  alter @vsel[pulse] = [ $&supply 0 23.5n 60p 60p 7.88n 200n ]
  alter @vfbs[pulse] = [ $&supply 0 3n 60p 60p 3.94n 8n ]
  tran 10p 30n 0 10p
  meas tran qz integ i(vhold) from=14n to=22n
  meas tran ql integ i(vhold) from=22n to=30n
  set qz = "$&qz"
  set ql = "$&ql"
  alter @vfbs[pulse] = [ $&supply 0 1n 60p 60p 3.94n 8n ]
  tran 10p 30n 0 10p
  meas tran qe integ i(vhold) from=22n to=30n
  set qe = "$&qe"
  destroy all
  setplot const
  let iup[i] = ($ql - $qz) / 1n
  let idn[i] = ($qz - $qe) / 1n
  let qzero[i] = $qz
  let i = i + 1
end
let icp = (iup + idn) / 2
let mismatch = 200 * abs(iup - idn) / (iup + idn)
let iup_ua = 1e6 * iup
let idn_ua = 1e6 * idn
print levels iup_ua idn_ua mismatch
let i = 0
while i < 5
  let level_mv = 1000 * levels[i]
  let up_now = iup_ua[i]
  let dn_now = idn_ua[i]
  echo "iup_ua_$&level_mv = $&up_now"
  echo "idn_ua_$&level_mv = $&dn_now"
  let i = i + 1
end
let mismatch_pct = vecmax(mismatch)
let icp_window_low_pct = 100 * icp[0] / icp[2]
let icp_window_high_pct = 100 * icp[4] / icp[2]
let iup_spread_pct = 100 * (vecmax(iup) - vecmin(iup)) / (vecmax(iup) + vecmin(iup))
let idn_spread_pct = 100 * (vecmax(idn) - vecmin(idn)) / (vecmax(idn) + vecmin(idn))
echo "mismatch_pct = $&mismatch_pct"
echo "icp_window_low_pct = $&icp_window_low_pct"
echo "icp_window_high_pct = $&icp_window_high_pct"
echo "iup_spread_pct = $&iup_spread_pct"
echo "idn_spread_pct = $&idn_spread_pct"

* STATIC PHASE
* fb keeps one offset from ref in every cycle, as in a settled loop: none for the cycle at
* 10 ns, then a guess from the sweep's charge for the cycles from 18 ns, the second one
* measured. Each offset is read at the PFD's own inputs, so the ref side's extra load is
* included. The zero of the charge between the two gives the static phase, and the step
* is halved from 10 ps until that moves by less than 0.5 ps.
alter @vfbn[pulse] = [ $&supply 0 2n 60p 60p 3.94n 8n ]
alter @vsel[pulse] = [ $&supply 0 15n 60p 60p 100n 200n ]
let steps = vector(3)
let steps[0] = 10p
let steps[1] = 5p
let steps[2] = 2.5p
let phase = vector(5)
let tolerance = 0.5p
let i = 0
while i < 5
  let level = levels[i]
  let level_mv = 1000 * level
  alter vhold dc = $&level
  let guess = -qzero[i] / icp[i]
  if abs(guess) lt 3p
    let guess = -3p
  end
  let delay = 2n + guess
  alter @vfbs[pulse] = [ $&supply 0 $&delay 60p 60p 3.94n 8n ]
  let k = 0
  let previous = 1
  let done = 0
  while done eq 0
    let step = steps[k]
    tran $&step 22n 0 $&step
    meas tran qa integ i(vhold) from=6n to=14n
    meas tran qb integ i(vhold) from=14n to=22n
    meas tran tra when v(ref)=$&half rise=2
    meas tran tfa when v(fb)=$&half rise=2
    meas tran trb when v(ref)=$&half rise=3
    meas tran tfb when v(fb)=$&half rise=3
    let offset_a = tfa - tra
    let offset_b = tfb - trb
    set qa = "$&qa"
    set qb = "$&qb"
    set oa = "$&offset_a"
    set ob = "$&offset_b"
    destroy all
    setplot const
    let slope = ($qb - $qa) / ($ob - $oa)
    if slope le 0
      echo "error: the charge does not rise with fb later at $&level V"
      quit 1
    end
    let zero = $oa - $qa / slope
    let zero_ps = 1e12 * zero
    let step_ps = 1e12 * step
    let q_fc = 1e15 * $qa
    let offset_ps = 1e12 * $oa
    echo "static_phase_step_ps_$&level_mv = $&zero_ps at $&step_ps ps ($&q_fc fC at $&offset_ps ps)"
    if k ge 1
      if abs(zero - previous) lt tolerance
        let done = 1
      end
    end
    let previous = zero
    let k = k + 1
    if done eq 0
      if k ge 3
        echo "error: the static phase at $&level V has not converged at a 2.5 ps step"
        quit 1
      end
    end
  end
  let phase[i] = zero
  let kept_ps = 1e12 * step
  echo "static_phase_ps_$&level_mv = $&zero_ps"
  echo "static_phase_kept_step_ps_$&level_mv = $&kept_ps"
  let i = i + 1
end
let worst = 0
let i = 0
while i < 5
  if abs(phase[i]) gt abs(worst)
    let worst = phase[i]
  end
  let i = i + 1
end
let static_phase_ps = 1e12 * worst
echo "static_phase_ps = $&static_phase_ps"

* HOLD LEAKAGE
* PFD keeps running in step while hold is high
alter @vsel[pulse] = [ $&supply 0 10u 60p 60p 7.88n 200n ]
alter vhd dc = $&supply
let leak = vector(3)
let i = 0
while i < 3
  let level = levels[2 * i]
  alter vhold dc = $&level
  tran 50p 41n
  meas tran qhold integ i(vhold) from=25n to=41n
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
