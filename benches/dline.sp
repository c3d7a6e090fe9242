HYDEX delay line: delay over the code, LSB, DNL, monotonicity and power
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/hydex_dline.sp
.include ../spice/hydex_sampler.sp
.param vdd=1.2
.temp 27

* SUPPLIES
vsup vdd 0 {vdd}
vdline vdline 0 {vdd}

* REFERENCE FROM THE PAD BUFFER
vref refsrc 0 pulse({vdd} 0 1n 100p 100p 3.9n 8n)
rref refsrc refpad 200
xpad ref refpad vdd 0 sg13g2_inv_4

* CODE FROM THE LOGIC
* The loop sets each bit through its source, and a kit inverter gives it a real driver.
vbit0 bitn0 0 {vdd}
vbit1 bitn1 0 {vdd}
vbit2 bitn2 0 {vdd}
vbit3 bitn3 0 {vdd}
vbit4 bitn4 0 {vdd}
vbit5 bitn5 0 {vdd}
xdrv0 code0 bitn0 vdd 0 sg13g2_inv_1
xdrv1 code1 bitn1 vdd 0 sg13g2_inv_1
xdrv2 code2 bitn2 vdd 0 sg13g2_inv_1
xdrv3 code3 bitn3 vdd 0 sg13g2_inv_1
xdrv4 code4 bitn4 vdd 0 sg13g2_inv_1
xdrv5 code5 bitn5 vdd 0 sg13g2_inv_1

* DEVICE UNDER TEST
xdut vdline 0 ref ref_d code0 code1 code2 code3 code4 code5 hydex_dline

* LOADS: PFD CLOCK PIN AND SAMPLER STROBE
xpfd_ff pfd_q pfd_qn ref_d 0 vdd vdd 0 sg13g2_dfrbp_1
xdpdrv fb vdd vdd 0 sg13g2_inv_1
xsampler vdd 0 ref_d fb vmid samp_q samp_qb 0 0 0 0 vdd hydex_sampler

.control
set num_threads=1
op
setplot const
let supply = op1.vdd
let half = supply/2
destroy all
let delays = vector(64)
let code = 0
while code < 64
  let bit = 0
  let rest = code
  while bit < 6
    let level = supply*(1 - (rest - 2*floor(rest/2)))
    alter vbit$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  tran 2p 1.6n
  meas tran delay trig v(ref) val=$&half rise=1 targ v(ref_d) val=$&half rise=1
  let delays[code] = delay
  destroy all
  let code = code + 1
end

* LINEARITY
let steps = delays[1,63] - delays[0,62]
let lsb = (delays[63] - delays[0])/63
let dnl = abs(steps/lsb - 1)
let inl = abs((delays - delays[0])/lsb - vector(64))
let lsb_ps = lsb*1e12
let range_ps = (delays[63] - delays[0])*1e12
let delay0_ps = delays[0]*1e12
let dnl_lsb = vecmax(dnl)
let inl_lsb = vecmax(inl)
let monotonic = vecmin(steps) gt 0
let minstep_ps = vecmin(steps)*1e12

* POWER OVER ONE REFERENCE PERIOD, ALL LOADS SWITCHED IN
foreach bit 0 1 2 3 4 5
  alter vbit$bit dc = 0
end
tran 5p 9.2n
meas tran idline avg i(vdline) from=0.9n to=8.9n
let power_uw = -idline*supply*1e6

echo "delay0_ps = $&delay0_ps"
echo "lsb_ps = $&lsb_ps"
echo "range_ps = $&range_ps"
echo "dnl_lsb = $&dnl_lsb"
echo "inl_lsb = $&inl_lsb"
echo "minstep_ps = $&minstep_ps"
echo "monotonic = $&monotonic"
echo "power_uw = $&power_uw"
.endc
.end
