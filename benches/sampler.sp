HYDEX sampler: offset, transition width, resolution time, power and trim
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/hydex_dline.sp
.include ../spice/hydex_sampler.sp
.param fb_start=0.45n

* SUPPLIES
vsup vdd 0 {vdd}
vsampler vsampler 0 {vdd}

* STROBE: REFERENCE THROUGH THE DELAY LINE AT MID CODE
vref refsrc 0 pulse({vdd} 0 0.2n 100p 100p 3.9n 8n)
rref refsrc refpad 200
xpad ref refpad vdd 0 sg13g2_inv_4
xcode_hi code_hi 0 vdd 0 sg13g2_inv_1
xcode_lo code_lo vdd vdd 0 sg13g2_inv_1
xdline vdd 0 ref clk code_lo code_lo code_lo code_lo code_lo code_hi hydex_dline
xpfd_ff pfd_q pfd_qn clk 0 vdd vdd 0 sg13g2_dfrbp_1

* FEEDBACK CLOCK
* One rising edge per run. The latch starts at q = 0.
vfb fbsrc 0 pulse({vdd} 0 {fb_start} 100p 100p 4n 16n)
rfb fbsrc fbdrv 200
xfbdrv fb fbdrv vdd 0 sg13g2_inv_2
xcw_fb fb 0 cparasitic c=10f

* DEVICE UNDER TEST AND LOGIC LOAD
* TRIM CODE FROM LOGIC DRIVERS
* Each bit is the inverse of its source, so code 16 has every source high but the last.
vtrim0 trimn0 0 {vdd}
vtrim1 trimn1 0 {vdd}
vtrim2 trimn2 0 {vdd}
vtrim3 trimn3 0 {vdd}
vtrim4 trimn4 0 0
xtrim0 trim0 trimn0 vdd 0 sg13g2_inv_1
xtrim1 trim1 trimn1 vdd 0 sg13g2_inv_1
xtrim2 trim2 trimn2 vdd 0 sg13g2_inv_1
xtrim3 trim3 trimn3 vdd 0 sg13g2_inv_1
xtrim4 trim4 trimn4 vdd 0 sg13g2_inv_1
xdut vsampler 0 clk fb vmid q qb trim0 trim1 trim2 trim3 trim4 hydex_sampler
xlogic_q lq lqn clk q vdd vdd 0 sg13g2_dfrbp_1
xlogic_qb lqb lqbn clk qb vdd vdd 0 sg13g2_dfrbp_1
.ic v(q)=0

.control
set num_threads=1
op
setplot const
let supply = op1.vdd
let half = supply/2
let low = supply/10
let high = supply*0.9
destroy all

* RESULTS KEPT ACROSS RUNS
let points = 31
let leads = vector(points)
let decisions = vector(points)
let resolve = vector(points)
let zero_start = 0
let power_uw = 0
let fb_rise_ps = 0
let clk_rise_ps = 0
let start = 0
let start_zero = 0
let start_one = 0
let lead_last = 0
let resolution_ps = 0

* EDGE POSITION FOR ZERO LEAD, EDGES AND POWER OVER ONE PERIOD
tran 2p 8.4n
meas tran tclk when v(clk)=$&half rise=1
meas tran tfb when v(fb)=$&half rise=1
meas tran fb_rise trig v(fb) val=$&low rise=1 targ v(fb) val=$&high rise=1
meas tran clk_rise trig v(clk) val=$&low rise=1 targ v(clk) val=$&high rise=1
meas tran isampler avg i(vsampler) from=0.1n to=8.1n
let power_uw[0] = -isampler*supply*1e6
let fb_rise_ps[0] = fb_rise*1e12
let clk_rise_ps[0] = clk_rise*1e12
let zero_start[0] = 0.45e-9 + tclk - tfb
destroy all

* SWEEP OF THE FB EDGE ACROSS THE STROBE
* lead is the time by which fb crosses mid-rail before the strobe does.
let index = 0
while index < points
  let start = zero_start + 30e-12 - 2e-12*index
  alterparam fb_start = $&start
  reset
  tran 2p 2n
  meas tran tclk when v(clk)=$&half rise=1
  meas tran tfb when v(fb)=$&half rise=1
  let split = abs(v(xdut.sense_p) - v(xdut.sense_n))
  let window = tclk - 20e-12
  meas tran tsplit when split=$&half rise=1 from=$&window
  meas tran qend find v(q) at=1.95n
  let leads[index] = tclk - tfb
  let decisions[index] = qend gt half
  let resolve[index] = tsplit - tclk
  destroy all
  let index = index + 1
end

* TRANSITION: LAST LEAD BELOW WHICH ALL ARE 0, FIRST ABOVE WHICH ALL ARE 1
let low_end = 0
let high_end = points - 1
let index = 0
while index < points
  if decisions[index] eq 0
    let high_end = index
  end
  let index = index + 1
end
let index = points - 1
while index ge 0
  if decisions[index] eq 1
    let low_end = index
  end
  let index = index - 1
end
let transition_ps = (leads[low_end] - leads[high_end])*1e12
let resolution_ps = vecmax(resolve)*1e12

* BISECTION OF THE 50 % POINT
let start_zero = zero_start + 30e-12 - 2e-12*high_end
let start_one = zero_start + 30e-12 - 2e-12*low_end
let step = 0
while step < 10
  let start = (start_zero + start_one)/2
  alterparam fb_start = $&start
  reset
  tran 2p 2n
  meas tran tclk when v(clk)=$&half rise=1
  meas tran tfb when v(fb)=$&half rise=1
  let split = abs(v(xdut.sense_p) - v(xdut.sense_n))
  let window = tclk - 20e-12
  meas tran tsplit when split=$&half rise=1 from=$&window
  meas tran qend find v(q) at=1.95n
  if qend gt half
    let start_one[0] = start
  else
    let start_zero[0] = start
  end
  let lead_last[0] = tclk - tfb
  if (tsplit - tclk)*1e12 gt resolution_ps
    let resolution_ps[0] = (tsplit - tclk)*1e12
  end
  destroy all
  let step = step + 1
end
let offset_ps = lead_last*1e12
let start_mid = (start_zero + start_one)/2

* FB PATH DELAY AT EVERY CODE
* fb rises 300 ps after the strobe's balance point, away from the decision. The
* delay from fb to the comparator's input equals the shift of the balance point.
let delays = vector(32)
let code = 0
while code < 32
  let level0 = (1 - code % 2)*supply
  let level1 = (1 - floor(code/2) % 2)*supply
  let level2 = (1 - floor(code/4) % 2)*supply
  let level3 = (1 - floor(code/8) % 2)*supply
  let level4 = (1 - floor(code/16) % 2)*supply
  let start = start_mid + 300e-12
  alterparam fb_start = $&start
  reset
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  tran 2p 2n
  meas tran tfb when v(fb)=$&half rise=1
  meas tran tfi when v(xdut.fb_i)=$&half rise=1
  let delays[code] = tfi - tfb
  destroy all
  let code = code + 1
end
let steps = (delays[1,31] - delays[0,30])*1e12
let trim_step_min_ps = vecmin(steps)
let trim_step_max_ps = vecmax(steps)
let trim_monotonic = trim_step_min_ps gt 0

* BALANCE POINT AT CODES 0 AND 31
* The bracket starts +-8 ps around the point that the delays predict and widens by 16 ps
* at a time, because the decision also follows the edge's slope, which the trim changes.
let ends = vector(2)
let ends[1] = 31
let end_offsets = vector(2)
let found_one = 0
let found_zero = 0
let tries = 0
let step = 0
let index = 0
while index < 2
  let code = ends[index]
  let level0 = (1 - code % 2)*supply
  let level1 = (1 - floor(code/2) % 2)*supply
  let level2 = (1 - floor(code/4) % 2)*supply
  let level3 = (1 - floor(code/8) % 2)*supply
  let level4 = (1 - floor(code/16) % 2)*supply
  let predicted = start_mid - (delays[code] - delays[16])
  let start_one[0] = predicted - 8e-12
  let start_zero[0] = predicted + 8e-12
  let found_one[0] = 0
  let found_zero[0] = 0
  let tries[0] = 0
  let step[0] = 0
  while step < 10
    if found_one eq 0
      let start[0] = start_one
    else
      if found_zero eq 0
        let start[0] = start_zero
      else
        let start[0] = (start_zero + start_one)/2
      end
    end
    alterparam fb_start = $&start
    reset
    alter vtrim0 dc = $&level0
    alter vtrim1 dc = $&level1
    alter vtrim2 dc = $&level2
    alter vtrim3 dc = $&level3
    alter vtrim4 dc = $&level4
    tran 2p 2n
    meas tran tclk when v(clk)=$&half rise=1
    meas tran tfb when v(fb)=$&half rise=1
    meas tran qend find v(q) at=1.95n
    if found_one eq 0
      if qend gt half
        let found_one[0] = 1
      else
        let start_one[0] = start_one - 16e-12
        let tries[0] = tries + 1
      end
    else
      if found_zero eq 0
        if qend lt half
          let found_zero[0] = 1
        else
          let start_zero[0] = start_zero + 16e-12
          let tries[0] = tries + 1
        end
      else
        if qend gt half
          let start_one[0] = start
        else
          let start_zero[0] = start
        end
        let end_offsets[index] = (tclk - tfb)*1e12
        let step[0] = step + 1
      end
    end
    destroy all
    if tries gt 4
      echo "error: no balance point for code $&code within 72 ps of the predicted one"
      quit 1
    end
  end
  let index = index + 1
end
let trim_offset0_ps = end_offsets[0]
let trim_offset31_ps = end_offsets[1]
* Code 0 lets fb reach the comparator early and code 31 late, each against code 16.
let trim_reach_early_ps = offset_ps - trim_offset0_ps
let trim_reach_late_ps = trim_offset31_ps - offset_ps
let trim_step_ps = (trim_offset31_ps - trim_offset0_ps)/31

echo "offset_ps = $&offset_ps"
echo "transition_ps = $&transition_ps"
echo "resolution_ps = $&resolution_ps"
echo "power_uw = $&power_uw"
echo "fb_rise_ps = $&fb_rise_ps"
echo "clk_rise_ps = $&clk_rise_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_reach_early_ps = $&trim_reach_early_ps"
echo "trim_reach_late_ps = $&trim_reach_late_ps"
echo "trim_step_min_ps = $&trim_step_min_ps"
echo "trim_step_max_ps = $&trim_step_max_ps"
echo "trim_monotonic = $&trim_monotonic"
print leads decisions resolve
print steps
.endc
.end
