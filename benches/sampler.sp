HYDEX sampler: offset, transition width, resolution time and power
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/hydex_dline.sp
.include ../spice/hydex_sampler.sp
.param vdd=1.2
.param fb_start=0.45n
.temp 27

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
xdut vsampler 0 clk fb vmid q qb hydex_sampler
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

echo "offset_ps = $&offset_ps"
echo "transition_ps = $&transition_ps"
echo "resolution_ps = $&resolution_ps"
echo "power_uw = $&power_uw"
echo "fb_rise_ps = $&fb_rise_ps"
echo "clk_rise_ps = $&clk_rise_ps"
print leads decisions resolve
.endc
.end
