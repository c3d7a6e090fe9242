* hydex_pfd testbench: phase transfer from -2.5 ns to +2.5 ns, dead zone, reset pulse, wide flag and its delay

* SUPPLY AND PUMP BIAS
vdd vdd 0 {vdd}
xrb vdd nb 0 rppd w=1u l=140u b=0
xnb1 nb nb 0 0 sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u
xnb2 icp nb 0 0 sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u

* CLOCKS
* fb is muxed from an aligned copy and a shifted copy, and the select takes the
* shifted one for the single cycle whose ref edge is at 18 ns. fb is high for 1 ns, so
* the shifted edge can move from -3.1 ns to +3.5 ns without a glitch at the select.
vref sref 0 pulse({vdd} 0 2n 60p 60p 3.94n 8n)
vfbn sfbn 0 pulse({vdd} 0 2n 60p 60p 1n 8n)
vfbs sfbs 0 pulse({vdd} 0 10n 60p 60p 1n 8n)
vsel ssel 0 pulse({vdd} 0 14.75n 60p 60p 7.94n 200n)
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

* DETECTOR UNDER TEST AND ITS LOADS
xpfd vdd 0 ref fb up upb dn dnb wide hydex_pfd
xwreg wide_q wide_qn ref wide vdd vdd 0 sg13g2_dfrbp_1
xcp vdd 0 icp up upb dn dnb vcp 0 vdd vdd 0 hydex_cp
xlf vdd 0 vcp vctrl 0 hydex_lf

.csparam supply = {vdd}

* replica loop starting point, the operating point does not converge at every level without it
.nodeset v(xcp.vgp)=0.67 v(xcp.ra)=0.67 v(xcp.vbn)=0.38

.control
set num_threads=1
option method=trap
save v(up) v(upb) v(dn) v(dnb) v(wide) v(xpfd.rst_b) v(xpfd.any) v(xpfd.det) v(xpfd.seen) v(xpfd.ref_late) v(xpfd.clr_b)
setplot const
let shifts = vector(15)
let shifts[0] = -2.5n
let shifts[1] = -2n
let shifts[2] = -1.5n
let shifts[3] = -1n
let shifts[4] = -0.1n
let shifts[5] = -0.03n
let shifts[6] = -0.01n
let shifts[7] = 0
let shifts[8] = 0.01n
let shifts[9] = 0.03n
let shifts[10] = 0.1n
let shifts[11] = 1n
let shifts[12] = 1.5n
let shifts[13] = 2n
let shifts[14] = 2.5n
let wup = vector(15)
let wdn = vector(15)
let wide_out = vector(15)
let i = 0
while i < 15
  let td = 10n + shifts[i]
  alter @vfbs[pulse] = [ $&supply 0 $&td 60p 60p 1n 8n ]
  tran 50p 42n
  meas tran upr when v(up)=0.6 rise=1 from=17.5n
  meas tran upf when v(up)=0.6 fall=1 from=17.5n
  meas tran dnr when v(dn)=0.6 rise=1 from=14n
  meas tran dnf when v(dn)=0.6 fall=1 from=14n
  meas tran wide_b find v(wide) at=31n
  meas tran wide_c find v(wide) at=39n
  set t1 = "$&upr"
  set t2 = "$&upf"
  set t3 = "$&dnr"
  set t4 = "$&dnf"
  set wb = "$&wide_b"
  set wc = "$&wide_c"
  if i = 0
    meas tran anyr when v(xpfd.any)=0.6 rise=1 from=14n
    meas tran anyf when v(xpfd.any)=0.6 fall=1 from=14n
    set a1 = "$&anyr"
    set a2 = "$&anyf"
  end
  if i = 14
    meas tran anyr when v(xpfd.any)=0.6 rise=1 from=17.5n
    meas tran anyf when v(xpfd.any)=0.6 fall=1 from=17.5n
    set a1 = "$&anyr"
    set a2 = "$&anyf"
  end
  if i = 7
    meas tran rstf when v(xpfd.rst_b)=0.6 fall=1 from=17.5n
    meas tran rstr when v(xpfd.rst_b)=0.6 rise=1 from=17.5n
    meas tran upbf when v(upb)=0.6 fall=1 from=17.5n
    meas tran upbr when v(upb)=0.6 rise=1 from=17.5n
    set r1 = "$&rstf"
    set r2 = "$&rstr"
    set b1 = "$&upbf"
    set b2 = "$&upbr"
  end
  destroy all
  setplot const
  let wup[i] = $t2 - $t1
  let wdn[i] = $t4 - $t3
  if shifts[i] < 0
    let wide_out[i] = $wb
  else
    let wide_out[i] = $wc
  end
  if i = 7
    let pfd_reset_ps = 1e12 * ($r2 - $r1)
    let pfd_pair_skew_ps = 1e12 * max(abs($b1 - $t1), abs($b2 - $t2))
    let pfd_updn_skew_ps = 1e12 * ($t1 - $t3)
  end
  * the flip-flop outputs' OR is high this much longer than the shift, DN first and UP second
  if i = 0
    let any_extra = vector(2)
    let any_extra[0] = $a2 - $a1 + shifts[i]
  end
  if i = 14
    let any_extra[1] = $a2 - $a1 - shifts[i]
  end
  let i = i + 1
end

* WIDE DELAY
* An UP pulse of 3.4 ns plus the reset outlasts the line at every corner. The delay is det's
* rise after the rise of the OR of the two flip-flop outputs.
alter @vfbs[pulse] = [ $&supply 0 13.4n 60p 60p 1n 8n ]
tran 50p 42n
meas tran anyr when v(xpfd.any)=0.6 rise=1 from=17.5n
meas tran detr when v(xpfd.det)=0.6 rise=1 from=17.5n
meas tran wide_b find v(wide) at=31n
meas tran wide_c find v(wide) at=39n
set dr = "$&detr"
set ar = "$&anyr"
set wb = "$&wide_b"
set wc = "$&wide_c"
destroy all
setplot const
let pfd_wide_ns = 1e9 * ($dr - $ar)
let long_in = $wb
let long_out = $wc

* THRESHOLD
* Pulses 0.15 ns over and under the delay, on UP and on DN. A DN pulse ends just after the ref
* edge, so the one over the delay is the latest that seen can be set before ref_late samples it.
* Its slack is taken back to a pulse exactly at the delay. An UP pulse sets seen at the line's
* delay after the ref edge, which must come after the clear that follows the register.
let margins = vector(4)
let margins[0] = 0.15n
let margins[1] = -0.15n
let margins[2] = 0.15n
let margins[3] = -0.15n
let signs = vector(4)
let signs[0] = 1
let signs[1] = 1
let signs[2] = -1
let signs[3] = -1
let widths = vector(4)
let flags = vector(4)
let clears = vector(4)
let pfd_wide_slack_ps = 0
let pfd_wide_clear_ps = 0
let k = 0
while k < 4
  let shift = signs[k] * (1e-9 * pfd_wide_ns + margins[k] - any_extra[(1 + signs[k])/2])
  let td = 10n + shift
  alter @vfbs[pulse] = [ $&supply 0 $&td 60p 60p 1n 8n ]
  tran 50p 42n
  meas tran anyr when v(xpfd.any)=0.6 rise=1 from=14n
  meas tran anyf when v(xpfd.any)=0.6 fall=1 from=14n
  meas tran wide_a find v(wide) at=23n
  meas tran wide_b find v(wide) at=31n
  meas tran wide_c find v(wide) at=39n
  set ar = "$&anyr"
  set af = "$&anyf"
  set wa = "$&wide_a"
  set wb = "$&wide_b"
  set wc = "$&wide_c"
  if k = 0
    meas tran detr when v(xpfd.det)=0.6 rise=1 from=18n
    meas tran clrr when v(xpfd.clr_b)=0.6 rise=1 from=18n
    set dr = "$&detr"
    set cr = "$&clrr"
  end
  if k = 2
    meas tran seenr when v(xpfd.seen)=0.6 rise=1 from=14n
    meas tran later when v(xpfd.ref_late)=0.6 rise=1 from=18n
    set sr = "$&seenr"
    set lr = "$&later"
  end
  destroy all
  setplot const
  let widths[k] = $af - $ar
  if signs[k] > 0
    let flags[k] = $wb
    let clears[k] = $wc
  else
    let flags[k] = $wa
    let clears[k] = $wb
  end
  if k = 0
    let pfd_wide_clear_ps = 1e12 * ($dr - $cr)
  end
  if k = 2
    let pfd_wide_slack_ps = 1e12 * ($lr - $sr - (widths[k] - 1e-9 * pfd_wide_ns))
  end
  let k = k + 1
end

* FIGURES
let diff = wup - wdn
let err = diff - diff[7] - shifts
print shifts wup wdn diff err wide_out
print margins signs widths flags clears
let pfd_min_up_ps = 1e12 * wup[7]
let pfd_min_dn_ps = 1e12 * wdn[7]
let pfd_gain_10ps = (diff[8] - diff[6]) / 20p
let pfd_gain_30ps = (diff[9] - diff[5]) / 60p
let pfd_lin_err_ps = 1e12 * vecmax(abs(err))
let pfd_wide_flag_up_ns = 1e9 * widths[0]
let pfd_wide_pass_up_ns = 1e9 * widths[1]
let pfd_wide_flag_dn_ns = 1e9 * widths[2]
let pfd_wide_pass_dn_ns = 1e9 * widths[3]
* wide must flag the long pulse and both pulses over the delay, pass both under it and every
* pulse of the transfer sweep, and clear in the cycle after each
let wide_ok = 1
if long_in < 0.6
  let wide_ok = 0
end
if flags[0] < 0.6
  let wide_ok = 0
end
if flags[2] < 0.6
  let wide_ok = 0
end
if flags[1] > 0.6
  let wide_ok = 0
end
if flags[3] > 0.6
  let wide_ok = 0
end
if vecmax(clears) > 0.6
  let wide_ok = 0
end
if long_out > 0.6
  let wide_ok = 0
end
if vecmax(wide_out) > 0.6
  let wide_ok = 0
end
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "pfd_min_up_ps = $&pfd_min_up_ps"
echo "pfd_min_dn_ps = $&pfd_min_dn_ps"
echo "pfd_gain_10ps = $&pfd_gain_10ps"
echo "pfd_gain_30ps = $&pfd_gain_30ps"
echo "pfd_lin_err_ps = $&pfd_lin_err_ps"
echo "pfd_pair_skew_ps = $&pfd_pair_skew_ps"
echo "pfd_updn_skew_ps = $&pfd_updn_skew_ps"
echo "pfd_wide_ns = $&pfd_wide_ns"
echo "pfd_wide_flag_up_ns = $&pfd_wide_flag_up_ns"
echo "pfd_wide_pass_up_ns = $&pfd_wide_pass_up_ns"
echo "pfd_wide_flag_dn_ns = $&pfd_wide_flag_dn_ns"
echo "pfd_wide_pass_dn_ns = $&pfd_wide_pass_dn_ns"
echo "pfd_wide_slack_ps = $&pfd_wide_slack_ps"
echo "pfd_wide_clear_ps = $&pfd_wide_clear_ps"
echo "wide_ok = $&wide_ok"
.endc
.end
