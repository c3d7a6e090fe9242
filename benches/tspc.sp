HYDEX TSPC 2/3 cell: one cell, cells 3 and 4 chained, top clock of cell 3

.param tck=1.1111n hold=0
.param release1=3n assert2=36.3n release2=38.3n

* SUPPLIES
* vcell feeds only the two chained cells, so its current is their power.
* Both supplies ramp up, so the runs start from uic without an operating point.
vdd vdd 0 pwl(0 0 0.2n {vdd})
vcell vcell 0 pwl(0 0 0.2n {vdd})

* RESET
* rst is high until 3 ns, then again from 36.3 ns to 38.3 ns while the cells run
vrst rst_source 0 pwl(0 {vdd} {release1} {vdd} {release1+0.1n} 0 {assert2} 0 {assert2+0.1n} {vdd} {release2} {vdd} {release2+0.1n} 0)
xrst1 rst_n rst_source vdd 0 sg13g2_inv_1
xrst2 rst rst_n vdd 0 sg13g2_inv_2

* CLOCK
* pulse behind 200 ohm and kit inverters, one driver for each test
vck ck_source 0 pulse(0 {vdd} 0 {tck/10} {tck/10} {0.4*tck} {tck})
rck ck_source ck_r 200
xck1 ck_a ck_r vdd 0 sg13g2_inv_2
xck2 ck_single ck_a vdd 0 sg13g2_inv_2
xck3 ck3 ck_a vdd 0 sg13g2_inv_2

* ONE CELL
* p toggles on every output edge, so the cell alternates /2 and /3
xsingle vdd 0 ck_single out_single vdd modout_single p_single rst hydex_div23_tspc
xtoggle toggle toggle_b out_single toggle_b rst_n vdd 0 sg13g2_dfrbp_1
xpdelay_single p_single toggle vdd 0 sg13g2_dlygate4sd3_1
xcw_modout_single modout_single 0 cparasitic c=4f  ; modin of a following cell with its wire
xcw_out_single out_single 0 cparasitic c=16f  ; PFD clock pin, sampler buffer and fb wire

* CELLS 3 AND 4
* wire loads as in hydex_div
xcell3 vcell 0 ck3 out3 modout4 modout3 p2 rst hydex_div23_tspc
xcell4 vcell 0 out3 fb vcell modout4 p3 rst hydex_div23_tspc
xcw_ck3 ck3 0 cparasitic c=6f
xcw_out3 out3 0 cparasitic c=4f
xcw_mod4 modout4 0 cparasitic c=4f
xcw_mod3 modout3 0 cparasitic c=6f

* MODOUT LOAD
xtocml vdd 0 modout3 mod3p mod3n hydex_cmos2cml
xcw_mod3p mod3p 0 cparasitic c=8f  ; modin of cell 2 and wire, estimated
xcw_mod3n mod3n 0 cparasitic c=8f

* FB LOADS
* ref_d stays low, so the PFD holds DN and fb sees its clock pin, and the sampler stays in precharge
xpfd vdd 0 0 fb pfd_up pfd_upb pfd_dn pfd_dnb pfd_wide hydex_pfd
xsampler vdd 0 0 fb sampler_ref sample sampleb 0 0 0 0 vdd hydex_sampler
xcw_fb fb 0 cparasitic c=8f  ; as in hydex_pll

* RATIO COUNTER
* The counter stands in for the modulator. p3 p2 step 11 10 01 00 on every fb edge, so the chain
* divides by 7, 6, 5, 4 in turn. The delay gates move p about 0.6 ns after fb. With hold high the
* counter stays cleared and the chain divides by 7.
vhold hold 0 {hold*vdd}
xcount_reset count_reset_n rst hold vdd 0 sg13g2_nor2_1
xbit0 bit0 bit0_b fb bit0_b count_reset_n vdd 0 sg13g2_dfrbp_1
xbit1 bit1 bit1_b fb bit1_next count_reset_n vdd 0 sg13g2_dfrbp_1
xcarry bit1_next bit1 bit0 vdd 0 sg13g2_xor2_1
xpdelay2 p2 bit0_b vdd 0 sg13g2_dlygate4sd3_1
xpdelay3 p3 bit1_b vdd 0 sg13g2_dlygate4sd3_1

.control
set num_threads=1

* CHAINED RATIOS AND ONE CELL AT 900 MHz
let tck = 1.1111e-9
tran 22p 54n 0 22p uic
meas tran supply find v(vdd) at=2n > /dev/null
let vth = supply / 2
set result_vth = $&vth

* rising edges of each net on the time grid
let n = length(time)
let t_grid = time[1,n-1]
let m = n - 1
let high = v(fb) gt vth
let fb_up = (high[1,n-1] - high[0,n-2]) gt 0.5
let after_ramp = t_grid gt 1e-9
let high = v(fb) gt 0.5 * vth
let fb_up_low = after_ramp * ((high[1,n-1] - high[0,n-2]) gt 0.5)
let high = v(fb) gt 1.5 * vth
let fb_up_high = after_ramp * ((high[1,n-1] - high[0,n-2]) gt 0.5)
let high = v(modout3) gt vth
let modout3_up = (high[1,n-1] - high[0,n-2]) gt 0.5
let high = v(out_single) gt vth
let single_up = (high[1,n-1] - high[0,n-2]) gt 0.5
let high = v(modout_single) gt vth
let modout_single_up = (high[1,n-1] - high[0,n-2]) gt 0.5
let high = v(ck3) gt vth
let ck3_up = (high[1,n-1] - high[0,n-2]) gt 0.5

* after the supply ramp, a fb edge seen at one threshold but not at another is a glitch
let fb_glitches = floor(m * (abs(mean(fb_up_low) - mean(fb_up_high)) + abs(mean(fb_up * after_ramp) - mean(fb_up_high))) + 0.5)
let fb_count = floor(m * mean(fb_up) + 0.5)
meas tran t_release1 when v(rst)=vth fall=1 > /dev/null
meas tran t_assert2 when v(rst)=vth rise=2 > /dev/null
meas tran t_release2 when v(rst)=vth fall=2 > /dev/null
let fb_before2 = floor(m * mean(fb_up * (t_grid lt t_release2)) + 0.5)

* Each fb period must hold the ratio of the word that the counter set after its first edge,
* five periods after the first release and two after the reset in flight.
let first = vector(7)
let first[5] = fb_before2
let first[6] = fb_before2 + 1
let miscounts = 0
let modout_errors = 0
let restart_errors = 0
let t_high = 1
let p_delay = 0
let setup3 = 1
let setup4 = 1
let j = 0
while j lt 7
  let k = first[j] + 1
  let kk = k + 1
  if kk gt fb_count
    let miscounts = miscounts + 1
  else
    meas tran t_start when v(fb)=vth rise=$&k > /dev/null
    meas tran t_end when v(fb)=vth rise=$&kk > /dev/null
    meas tran t_fall when v(fb)=vth fall=1 td=$&t_start > /dev/null
    meas tran t_p2 when v(p2)=vth cross=1 td=$&t_start > /dev/null
    let t_before = t_start - tck
    meas tran t_launch when v(ck3)=vth rise=1 td=$&t_before > /dev/null
    meas tran t_sample4 when v(out3)=vth rise=2 td=$&t_start > /dev/null
    let t_sample = t_end - 0.2e-9
    meas tran p2_level find v(p2) at=$&t_sample > /dev/null
    meas tran p3_level find v(p3) at=$&t_sample > /dev/null
    let expected = 4 + (p2_level gt vth) + 2 * (p3_level gt vth)
    if abs(t_end - t_start - expected * tck) gt 0.2 * tck
      let miscounts = miscounts + 1
    end
    let modout_pulses = floor(m * mean(modout3_up * (t_grid gt t_start) * (t_grid le t_end)) + 0.5)
    if modout_pulses ne 1
      let modout_errors = modout_errors + 1
    end
    if t_fall - t_start lt t_high
      let t_high = t_fall - t_start
    end
    if t_p2 - t_start gt p_delay
      let p_delay = t_p2 - t_start
    end
    if t_launch + 2 * tck - t_p2 lt setup3
      let setup3 = t_launch + 2 * tck - t_p2
    end
    if t_sample4 - t_p2 lt setup4
      let setup4 = t_sample4 - t_p2
    end
  end
  let j = j + 1
end

* After each release the first ck3 edge must raise fb, and no fb edge may come during the reset.
meas tran t_restart1 when v(fb)=vth rise=1 td=$&t_release1 > /dev/null
meas tran t_restart2 when v(fb)=vth rise=1 td=$&t_release2 > /dev/null
let edges = floor(m * mean(ck3_up * (t_grid gt t_release1) * (t_grid le t_restart1)) + 0.5)
if edges ne 1
  let restart_errors = restart_errors + 1
end
let edges = floor(m * mean(ck3_up * (t_grid gt t_release2) * (t_grid le t_restart2)) + 0.5)
if edges ne 1
  let restart_errors = restart_errors + 1
end
let edges = floor(m * mean(fb_up * (t_grid gt t_assert2 + 0.5e-9) * (t_grid le t_release2)) + 0.5)
if edges ne 0
  let restart_errors = restart_errors + 1
end

* one cell, /2 and /3 in turn, one modout pulse each output period
let single_miscounts = 0
let single_count = floor(m * mean(single_up * (t_grid lt t_assert2)) + 0.5)
let k = 2
while k le 9
  let kk = k + 1
  if kk gt single_count
    let single_miscounts = single_miscounts + 1
  else
    meas tran t_start when v(out_single)=vth rise=$&k > /dev/null
    meas tran t_end when v(out_single)=vth rise=$&kk > /dev/null
    let t_sample = t_end - 0.2e-9
    meas tran p_level find v(p_single) at=$&t_sample > /dev/null
    let expected = 2 + (p_level gt vth)
    if abs(t_end - t_start - expected * tck) gt 0.2 * tck
      let single_miscounts = single_miscounts + 1
    end
    let modout_pulses = floor(m * mean(modout_single_up * (t_grid gt t_start) * (t_grid le t_end)) + 0.5)
    if modout_pulses ne 1
      let modout_errors = modout_errors + 1
    end
  end
  let k = k + 1
end

* power of cells 3 and 4 over one whole counter sequence
meas tran t_power_start when v(fb)=vth rise=2 > /dev/null
meas tran t_power_end when v(fb)=vth rise=6 > /dev/null
meas tran i_cell avg i(vcell) from=$&t_power_start to=$&t_power_end > /dev/null
meas tran v_cell avg v(vcell) from=$&t_power_start to=$&t_power_end > /dev/null
let power = -i_cell * v_cell * 1e6
let t_high = t_high * 1e9
let p_delay = p_delay * 1e9
let setup3 = setup3 * 1e9
let setup4 = setup4 * 1e9
let restart = (t_restart1 - t_release1) * 1e9
set result_miscounts = $&miscounts
set result_single = $&single_miscounts
set result_modout = $&modout_errors
set result_restart_errors = $&restart_errors
set result_glitches = $&fb_glitches
set result_high = $&t_high
set result_delay = $&p_delay
set result_setup3 = $&setup3
set result_setup4 = $&setup4
set result_restart = $&restart
set result_power = $&power

* TOP CLOCK OF CELL 3
* Bisection between 1 and 4.2 GHz with the counter held, so the chain divides by 7. A clock passes
* when the two fb periods after the restart last 7 clock periods each and carry one modout pulse.
alterparam release1=0.6n
alterparam assert2=1
alterparam release2=1.1
alterparam hold=1
set f_low = 1.0e9
set f_high = 4.2e9
repeat 3
  let f_try = ($f_low + $f_high) / 2
  set f_try = $&f_try
  let tck = 1 / f_try
  alterparam tck=$&tck
  reset
  let t_max = tck / 50
  let t_stop = 1e-9 + 18 * tck
  tran $&t_max $&t_stop 0 $&t_max uic
  let vth = $result_vth
  let tck = 1 / $f_try
  let n = length(time)
  let m = n - 1
  let t_grid = time[1,n-1]
  let high = v(fb) gt vth
  let fb_up = (high[1,n-1] - high[0,n-2]) gt 0.5
  let high = v(modout3) gt vth
  let modout3_up = (high[1,n-1] - high[0,n-2]) gt 0.5
  let failures = 0
  if floor(m * mean(fb_up) + 0.5) lt 3
    let failures = 1
  else
    let k = 1
    while k le 2
      let kk = k + 1
      meas tran t_start when v(fb)=vth rise=$&k > /dev/null
      meas tran t_end when v(fb)=vth rise=$&kk > /dev/null
      if abs(t_end - t_start - 7 * tck) gt 0.2 * tck
        let failures = failures + 1
      end
      let modout_pulses = floor(m * mean(modout3_up * (t_grid gt t_start) * (t_grid le t_end)) + 0.5)
      if modout_pulses ne 1
        let failures = failures + 1
      end
      let k = k + 1
    end
  end
  if failures eq 0
    set f_low = $f_try
  else
    set f_high = $f_try
  end
end
let f_max = $f_low * 1e-9

echo "RESULTS"
echo "miscounts = $result_miscounts"
echo "single_miscounts = $result_single"
echo "modout_errors = $result_modout"
echo "restart_errors = $result_restart_errors"
echo "fb_glitches = $result_glitches"
echo "t_high_ns = $result_high"
echo "p_delay_ns = $result_delay"
echo "p_setup_cell3_ns = $result_setup3"
echo "p_setup_cell4_ns = $result_setup4"
echo "restart_ns = $result_restart"
echo "power_uw = $result_power"
echo "f_max_ghz = $&f_max"
.endc
.end
