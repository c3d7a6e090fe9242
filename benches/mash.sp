HYDEX MASH 1-1-1 modulator in Icarus through d_cosim, clocked by a 125 MHz fb with kit cells on both sides

* SUPPLY
vvdd vdd 0 {vdd}

* FB CLOCK
* The inverter turns the source's falling edges into fb rising edges at 6 ns + k * 8 ns.
vfbsrc fbsrc 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
rfbsrc fbsrc fbdrv 200
xfbinv fb fbdrv vdd 0 sg13g2_inv_1
xcw_fb fb 0 cparasitic c=5f

* RESET AND CLEAR
* rst_n rises at 3 ns, clear falls at 26 ns, between two fb edges.
vrstsrc rstsrc 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
rrstsrc rstsrc rstdrv 200
xrstinv rst_n rstdrv vdd 0 sg13g2_inv_1
vclrsrc clrsrc 0 pwl(0 0 26n 0 26.05n {vdd})
rclrsrc clrsrc clrdrv 200
xclrinv clear clrdrv vdd 0 sg13g2_inv_1

* RATIO 24.9375, DITHER OFF, NOT BYPASSED
* ratio_int = 11000, ratio_frac = F0000 (hex), bits listed from the top down.
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aadc [fb rst_n clear 0 0
+ vdd vdd 0 0 0
+ vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ [d_fb d_rst_n d_clear d_bypass d_dither_en
+ d_int4 d_int3 d_int2 d_int1 d_int0
+ d_frac19 d_frac18 d_frac17 d_frac16 d_frac15 d_frac14 d_frac13 d_frac12 d_frac11 d_frac10
+ d_frac9 d_frac8 d_frac7 d_frac6 d_frac5 d_frac4 d_frac3 d_frac2 d_frac1 d_frac0] adc_in

* MODULATOR
.model mash_icarus d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/hydex_mash_cosim.vvp"] delay=10p
amash [d_fb d_rst_n d_clear d_bypass d_dither_en
+ d_int4 d_int3 d_int2 d_int1 d_int0
+ d_frac19 d_frac18 d_frac17 d_frac16 d_frac15 d_frac14 d_frac13 d_frac12 d_frac11 d_frac10
+ d_frac9 d_frac8 d_frac7 d_frac6 d_frac5 d_frac4 d_frac3 d_frac2 d_frac1 d_frac0]
+ [d_p4 d_p3 d_p2 d_p1 d_p0] mash_icarus

* RATIO BITS TO THE ANALOG SIDE
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
adac [d_p4 d_p3 d_p2 d_p1 d_p0] [pd4 pd3 pd2 pd1 pd0] dac_out
xbuf4 p4 pd4 vdd 0 sg13g2_buf_2
xbuf3 p3 pd3 vdd 0 sg13g2_buf_2
xbuf2 p2 pd2 vdd 0 sg13g2_buf_2
xbuf1 p1 pd1 vdd 0 sg13g2_buf_2
xbuf0 p0 pd0 vdd 0 sg13g2_buf_2

* The divider's ratio inputs are not drawn yet, so 10 fF stands for a gate and its wire.
xcw_p4 p4 0 cparasitic c=10f
xcw_p3 p3 0 cparasitic c=10f
xcw_p2 p2 0 cparasitic c=10f
xcw_p1 p1 0 cparasitic c=10f
xcw_p0 p0 0 cparasitic c=10f

.control
set num_threads=1
option method=trap
tran 20p 545n
linearize v(vdd) v(fb) v(p4) v(p3) v(p2) v(p1) v(p0)
let supply = v(vdd)[0]
let half = supply / 2

* SETTLING AFTER FB
* Phase in the fb cycle of every sample where a p bit sits between 10% and 90%
* of the supply, from the first counted edge on. fb is strictly periodic here.
meas tran fb_first when v(fb)=$&half rise=4 > /dev/null
let period = 8n
let phase = time - fb_first - period * floor((time - fb_first) / period)
let lo = 0.1 * supply
let hi = 0.9 * supply
let moving = (v(p4) gt lo and v(p4) lt hi) or (v(p3) gt lo and v(p3) lt hi) or (v(p2) gt lo and v(p2) lt hi)
let moving = moving or (v(p1) gt lo and v(p1) lt hi) or (v(p0) gt lo and v(p0) lt hi)
let late = phase * moving * (time gt fb_first - 1n)
let p_delay_ns = vecmax(late) * 1e9

* RATIO SUM OVER 64 CYCLES
* Each cycle is read at its middle, 4 ns after the fb edge.
let step = time[1] - time[0]
let count = 0
let total = 0
repeat 64
  let index = floor((fb_first + (count + 0.5) * period - time[0]) / step + 0.5)
  let word = (v(p4)[index] gt half) * 16 + (v(p3)[index] gt half) * 8 + (v(p2)[index] gt half) * 4
  let word = word + (v(p1)[index] gt half) * 2 + (v(p0)[index] gt half)
  let total = total + 16 + word
  let count = count + 1
end
let ratio_sum_error = total - 1596

print p_delay_ns ratio_sum_error
.endc

.end
