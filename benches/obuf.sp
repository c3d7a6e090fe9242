hydex_obuf at 3.125 GHz into the serializer input, smallest and largest tank swing

* SUPPLY
vsup vdd 0 {vdd}
vown vdd vdd_buf 0
vown_big vdd vdd_big 0

* TANK DRIVE
* Differential sine behind 150 ohm a side, about half the tank's parallel resistance.
* The first buffer sees the smallest swing at the lowest common mode, the second the
* largest at the highest.
vsp srcp 0 sin(0.4 0.2 3.125g 0 0 0)
vsn srcn 0 sin(0.4 0.2 3.125g 0 0 180)
rsp srcp inp 150
rsn srcn inn 150
vsp_big srcp_big 0 sin(0.7 0.5 3.125g 0 0 0)
vsn_big srcn_big 0 sin(0.7 0.5 3.125g 0 0 180)
rsp_big srcp_big inp_big 150
rsn_big srcn_big inn_big 150

* BIAS
* hydex_bias feeds both buffers, its unused outputs sink from a separate supply.
vaux vdd aux 0
xbias vdd 0 vdd aux aux ibuf_big aux ibuf hydex_bias

* DEVICES UNDER TEST
xdut vdd_buf 0 inp inn outp outn ibuf hydex_obuf
xdut_big vdd_big 0 inp_big inn_big outp_big outn_big ibuf_big hydex_obuf

* SERIALIZER INPUT, 100 fF A SIDE
xclp outp 0 cap_cmim w=8.1u l=8.1u
xcln outn 0 cap_cmim w=8.1u l=8.1u
xclp_big outp_big 0 cap_cmim w=8.1u l=8.1u
xcln_big outn_big 0 cap_cmim w=8.1u l=8.1u

.tran 6.4p 9.6n
.options method=trap

.control
set num_threads=1
run

let vout = v(outp)-v(outn)
let vout_big = v(outp_big)-v(outn_big)

* swing over the last 16 cycles
meas tran raw_pmax max v(outp) from=4.48n to=9.6n
meas tran raw_pmin min v(outp) from=4.48n to=9.6n
meas tran raw_nmax max v(outn) from=4.48n to=9.6n
meas tran raw_nmin min v(outn) from=4.48n to=9.6n
meas tran raw_pmax_big max v(outp_big) from=4.48n to=9.6n
meas tran raw_pmin_big min v(outp_big) from=4.48n to=9.6n
meas tran raw_dmax max vout from=4.48n to=9.6n
meas tran raw_dmin min vout from=4.48n to=9.6n

* duty cycle over ten periods of the differential output
meas tran raw_rise_a when vout=0 rise=1 td=4.48n
meas tran raw_fall_a when vout=0 fall=1 td=4.48n
meas tran raw_rise_b when vout=0 rise=11 td=4.48n
meas tran raw_fall_b when vout=0 fall=11 td=4.48n
meas tran raw_rise_a_big when vout_big=0 rise=1 td=4.48n
meas tran raw_fall_a_big when vout_big=0 fall=1 td=4.48n
meas tran raw_rise_b_big when vout_big=0 rise=11 td=4.48n
meas tran raw_fall_b_big when vout_big=0 fall=11 td=4.48n

* 20 to 80% rise of the differential output
let low = raw_dmin+0.2*(raw_dmax-raw_dmin)
let high = raw_dmin+0.8*(raw_dmax-raw_dmin)
meas tran raw_trise trig vout val=$&low rise=1 td=4.48n targ vout val=$&high rise=1 td=4.48n
meas tran raw_tfall trig vout val=$&high fall=1 td=4.48n targ vout val=$&low fall=1 td=4.48n

* supply over whole periods
meas tran raw_idd avg i(vown) from=3.2n to=9.6n
meas tran raw_vsup avg v(vdd) from=3.2n to=9.6n
meas tran raw_idd_big avg i(vown_big) from=3.2n to=9.6n

let value = (raw_pmax-raw_pmin)*1e3
echo "swing_p_mvpp = $&value"
let value = (raw_nmax-raw_nmin)*1e3
echo "swing_n_mvpp = $&value"
let value = (raw_pmax_big-raw_pmin_big)*1e3
echo "swing_p_big_mvpp = $&value"

* high time as a share of the period, from rising to falling zero crossing
let period = (raw_rise_b-raw_rise_a)/10
let share = ((raw_fall_a+raw_fall_b)-(raw_rise_a+raw_rise_b))/(2*period)
let value = 100*(share-floor(share))
echo "duty_pct = $&value"
let period_big = (raw_rise_b_big-raw_rise_a_big)/10
let share = ((raw_fall_a_big+raw_fall_b_big)-(raw_rise_a_big+raw_rise_b_big))/(2*period_big)
let value = 100*(share-floor(share))
echo "duty_big_pct = $&value"
let value = 1e-9/period
echo "frequency_ghz = $&value"
let value = raw_trise*1e12
echo "rise_ps = $&value"
let value = raw_tfall*1e12
echo "fall_ps = $&value"
let value = raw_idd*raw_vsup*1e3
echo "power_mw = $&value"
let value = raw_idd_big*raw_vsup*1e3
echo "power_big_mw = $&value"
.endc

.end
