hydex_bias start-up, outputs, shutdown and supply steps

* SUPPLY
* Ramp from zero in 1 us, then steps to -5% and +5% after the enable test.
vsup sup 0 pwl(0 0 1u {vdd} 10u {vdd} 11u {0.95*vdd} 14u {0.95*vdd} 15u {1.05*vdd})
rsup sup vdd 2
cdec vdd 0 100p

* ENABLE
* en rises with the supply, drops at 4 us and returns at 7 us through an inverter.
ven_in enin 0 pulse(0 {vdd} 4u 1n 1n 3u 100u)
rven enin enin_r 1k
xinvp en enin_r vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinvn en enin_r 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DEVICE UNDER TEST
vown vdd vdd_bias 0
xdut vdd_bias 0 en cp vco cml1 cml2 buf hydex_bias

* RECEIVING DIODES
* Diode-connected PMOS at each port, sized like the receiving blocks' mirror inputs.
vmcp vdd acp 0
xlcp cp cp acp vdd sg13_lv_pmos w=14u l=1u ng=7 ad=2.38p as=2.38p pd=28.7u ps=28.7u
vmvco vdd avco 0
xlvco vco vco avco vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.2p as=3.2p pd=10.4u ps=10.4u
vmcml1 vdd acml1 0
xlcml1 cml1 cml1 acml1 vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u
vmcml2 vdd acml2 0
xlcml2 cml2 cml2 acml2 vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u
vmbuf vdd abuf 0
xlbuf buf buf abuf vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.tran 5n 17.5u
.options method=trap

.control
set num_threads=1
run

meas tran raw_i_cp avg i(vmcp) from=3u to=3.8u
meas tran raw_i_vco avg i(vmvco) from=3u to=3.8u
meas tran raw_i_cml1 avg i(vmcml1) from=3u to=3.8u
meas tran raw_i_cml2 avg i(vmcml2) from=3u to=3.8u
meas tran raw_i_buf avg i(vmbuf) from=3u to=3.8u
meas tran raw_idd_own avg i(vown) from=3u to=3.8u
meas tran raw_v_vco avg v(vco) from=3u to=3.8u
meas tran raw_v_sup avg v(vdd_bias) from=3u to=3.8u
meas tran raw_v_cp avg v(cp) from=3u to=3.8u
meas tran raw_i_cp_off avg i(vmcp) from=6u to=6.8u
meas tran raw_i_vco_off avg i(vmvco) from=6u to=6.8u
meas tran raw_i_cml1_off avg i(vmcml1) from=6u to=6.8u
meas tran raw_i_cml2_off avg i(vmcml2) from=6u to=6.8u
meas tran raw_i_buf_off avg i(vmbuf) from=6u to=6.8u
meas tran raw_idd_off avg i(vown) from=6u to=6.8u
meas tran raw_i_vco_reen avg i(vmvco) from=9u to=9.8u
meas tran raw_i_cp_reen avg i(vmcp) from=9u to=9.8u
meas tran raw_i_cp_lo avg i(vmcp) from=13u to=13.8u
meas tran raw_i_vco_lo avg i(vmvco) from=13u to=13.8u
meas tran raw_i_buf_lo avg i(vmbuf) from=13u to=13.8u
meas tran raw_i_cp_hi avg i(vmcp) from=17u to=17.5u
meas tran raw_i_vco_hi avg i(vmvco) from=17u to=17.5u
meas tran raw_i_buf_hi avg i(vmbuf) from=17u to=17.5u

* start-up times to 90% of the settled i_vco
let target = 0.9*raw_i_vco
meas tran raw_t_start when i(vmvco)=$&target rise=1
meas tran raw_t_restart when i(vmvco)=$&target rise=1 td=7u

let value = raw_t_start*1e6
echo "t_start_us = $&value"
let value = (raw_t_restart-7e-6)*1e6
echo "t_restart_us = $&value"
let value = raw_i_cp*1e6
echo "i_cp_ua = $&value"
let value = raw_i_vco*1e6
echo "i_vco_ua = $&value"
let value = raw_i_cml1*1e6
echo "i_cml1_ua = $&value"
let value = raw_i_cml2*1e6
echo "i_cml2_ua = $&value"
let value = raw_i_buf*1e6
echo "i_buf_ua = $&value"
let value = raw_idd_own*1e6
echo "idd_own_ua = $&value"
let value = (raw_idd_own+raw_i_cp+raw_i_vco+raw_i_cml1+raw_i_cml2+raw_i_buf)*raw_v_sup*1e3
echo "power_mw = $&value"
let value = raw_v_vco
echo "v_vco_port_v = $&value"
let value = raw_v_cp
echo "v_cp_port_v = $&value"
let value = raw_i_cp_off*1e9
echo "i_cp_off_na = $&value"
let value = raw_i_vco_off*1e9
echo "i_vco_off_na = $&value"
let value = raw_i_cml1_off*1e9
echo "i_cml1_off_na = $&value"
let value = raw_i_cml2_off*1e9
echo "i_cml2_off_na = $&value"
let value = raw_i_buf_off*1e9
echo "i_buf_off_na = $&value"
let value = raw_idd_off*1e9
echo "idd_off_na = $&value"
let value = raw_i_vco_reen*1e6
echo "i_vco_reen_ua = $&value"
let value = raw_i_cp_reen*1e6
echo "i_cp_reen_ua = $&value"
let value = raw_i_cp_lo*1e6
echo "i_cp_lo_ua = $&value"
let value = raw_i_vco_lo*1e6
echo "i_vco_lo_ua = $&value"
let value = raw_i_buf_lo*1e6
echo "i_buf_lo_ua = $&value"
let value = raw_i_cp_hi*1e6
echo "i_cp_hi_ua = $&value"
let value = raw_i_vco_hi*1e6
echo "i_vco_hi_ua = $&value"
let value = raw_i_buf_hi*1e6
echo "i_buf_hi_ua = $&value"
.endc

.end
