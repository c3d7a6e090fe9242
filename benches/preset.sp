* hydex_preset testbench: tap voltages, span against Icp times R1, tap settling into the loaded filter, idle current

* SUPPLIES AND BIAS
* The preset cell has a supply of its own, so that its current is read alone.
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
xbias vdd 0 vdd i_cp i_vco aux aux aux hydex_bias
vaux vdd aux 0

* PUMP IN HOLD
xcp vdd 0 i_cp 0 vdd 0 vdd vcp vdd icp0 icp1 icp2 hydex_cp
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
vicp2 icp2 0 0

* ICP AT THE NOMINAL CODE
* A second bias and pump, DN steered to vcp held at vdd/2, UP to the dummy
xbias2 vdd 0 vdd i_cp2 aux2 aux2 aux2 aux2 hydex_bias
vaux2 vdd aux2 0
xcp2 vdd 0 i_cp2 0 vdd vdd 0 vcp2 0 icp0 icp1 icp2 hydex_cp
vcp2 vcp2 0 {vdd/2}

* PRESET, FILTER AND OSCILLATOR
* The oscillator is placed with its coil and en low, on band 17.
xpre vddp 0 i_cp vcp preset tap0 tap1 hydex_preset
xlf vdd 0 vcp vctrl preset hydex_lf
xvco vdd 0 tp tn vctrl vdd 0 0 0 vdd i_vco 0 hydex_vco
xcoil tp tn 0 hydex_coil

* COPY OF R1
* Same rppd, width and length as R1 in hydex_lf.
xr1 r1a 0 0 rppd w=2u l=90u b=0
vr1 r1a 0 0.6

* START LEVEL OF VCP
* A bench clamp holds vcp at 0 or at vdd until preset rises, as the first preset may find it.
vclamp clampsrc 0 dc 0 pulse({vdd} 0 40n 100p 100p 10u 20u)
rclamp clampsrc clampg 100
xclampn vcp clampg 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=41u ps=41u
vclampp clamppsrc 0 dc {vdd} pulse({vdd} {vdd} 40n 100p 100p 10u 20u)
rclampp clamppsrc clamppg 100
xclampp vcp clamppg vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=6.8p as=6.8p pd=82u ps=82u

* PRESET AND TAP SELECT FROM LOGIC DRIVERS
* The DC values serve the operating points. The transient takes mid from the clamp's level
* at 50 ns, then high at 1050 ns and low at 2050 ns, as the gain step does, each for 1 us
* so that a tap slower than the sequencer's allowance is still timed. Preset falls at 3050 ns.
vpre presrc 0 dc {vdd} pwl(0 0 50n 0 50.05n {vdd} 3.05u {vdd} 3.05005u 0)
vtap0 tap0src 0 dc 0 pwl(0 0 1.05u 0 1.05005u {vdd} 2.05u {vdd} 2.05005u 0)
vtap1 tap1src 0 dc 0 pwl(0 0 2.05u 0 2.05005u {vdd})
rpre presrc pre_a 100
rtap0 tap0src tap0_a 100
rtap1 tap1src tap1_a 100
xpbuf preset pre_a vdd 0 sg13g2_buf_4
xtap0 tap0 tap0_a vdd 0 sg13g2_buf_1
xtap1 tap1 tap1_a vdd 0 sg13g2_buf_1

.csparam supply = {vdd}

.control
set num_threads=1
option method=trap

* TAP VOLTAGES, ICP AND R1
* Each operating point makes a plot of its own, so the figures are carried in variables.
op
let reading = v(vctrl)
set mid_v = "$&reading"
let reading = -1000 * i(vddp)
set preset_ma = "$&reading"
let reading = 0.6 / abs(i(vr1))
set r1 = "$&reading"
let reading = 1e6 * abs(i(vcp2))
set icp = "$&reading"
alter vtap0 dc = $&supply
op
let reading = v(vctrl)
set high_v = "$&reading"
alter vtap0 dc = 0
alter vtap1 dc = $&supply
op
let reading = v(vctrl)
set low_v = "$&reading"
alter vtap1 dc = 0
setplot const
let tap_mid_v = $mid_v
let tap_high_v = $high_v
let tap_low_v = $low_v
let icp_ua = $icp
let r1_ohm = $r1
let span_v = tap_high_v - tap_low_v
let span_ratio = span_v / (1e-6 * icp_ua * r1_ohm)
let mid_error_mv = 1000 * (tap_mid_v - supply / 2)
let preset_mw = $preset_ma * supply
echo "tap_mid_v = $&tap_mid_v"
echo "tap_high_v = $&tap_high_v"
echo "tap_low_v = $&tap_low_v"
echo "span_v = $&span_v"
echo "icp_ua = $&icp_ua"
echo "r1_ohm = $&r1_ohm"
echo "span_ratio = $&span_ratio"
echo "mid_error_mv = $&mid_error_mv"
echo "preset_mw = $&preset_mw"
let room_low = tap_low_v - 0.3
let room_high = supply - 0.3 - tap_high_v
if room_low lt 0
  echo "error: the low tap sits at $&tap_low_v V, below 0.3 V"
  quit 1
end
if room_high lt 0
  echo "error: the high tap sits at $&tap_high_v V, above vdd - 0.3 V"
  quit 1
end

* TAP SETTLING INTO THE FILTER
* Run twice, with vcp clamped to 0 and then to vdd before preset rises. Each settling time is
* the last point outside 2 mV of the tap's operating point, from the step that moves to it.
let allowance_ns = 504
let tolerance = 0.002
let settle = vector(6)
* A tap that is still outside 2 mV 1 us after its step reads 2000 ns, a failure.
let idle = vector(2)
let run = 0
while run < 2
  if run eq 1
    alter @vclamp[pulse] = [ 0 0 40n 100p 100p 10u 20u ]
    alter @vclampp[pulse] = [ 0 $&supply 40n 100p 100p 10u 20u ]
  end
  tran 1n 3.3u 0 1n
  let index = vector(length(time))
  let control = v(vctrl)
  let target = $mid_v
  let begin = 50n
  let inside = (time ge begin) * (time lt begin + 1u)
  let away = abs(control - target) gt tolerance
  let next = vecmax(inside * away * index) + 1
  let mid_ns = 1e9 * (time[next] - begin) + 1e9 * 1u * (1 - inside[next])
  let target = $high_v
  let begin = 1.05u
  let inside = (time ge begin) * (time lt begin + 1u)
  let away = abs(control - target) gt tolerance
  let next = vecmax(inside * away * index) + 1
  let high_ns = 1e9 * (time[next] - begin) + 1e9 * 1u * (1 - inside[next])
  let target = $low_v
  let begin = 2.05u
  let inside = (time ge begin) * (time lt begin + 1u)
  let away = abs(control - target) gt tolerance
  let next = vecmax(inside * away * index) + 1
  let low_ns = 1e9 * (time[next] - begin) + 1e9 * 1u * (1 - inside[next])
  meas tran idle_current avg i(vddp) from=3.15u to=3.3u
  let idle_current = -1e9 * idle_current
  set mid_ns = "$&mid_ns"
  set high_ns = "$&high_ns"
  set low_ns = "$&low_ns"
  set idle_now = "$&idle_current"
  destroy all
  setplot const
  let settle[3 * run] = $mid_ns
  let settle[3 * run + 1] = $high_ns
  let settle[3 * run + 2] = $low_ns
  let idle[run] = $idle_now
  let run = run + 1
end
let tap_settle_ns_mid_from_0 = settle[0]
let tap_settle_ns_mid_from_vdd = settle[3]
let tap_settle_ns_high = settle[1]
if settle[4] gt settle[1]
  let tap_settle_ns_high = settle[4]
end
let tap_settle_ns_low = settle[2]
if settle[5] gt settle[2]
  let tap_settle_ns_low = settle[5]
end
let tap_settle_ns = vecmax(settle)
let idle_na = vecmax(abs(idle))
echo "tap_settle_ns_mid_from_0 = $&tap_settle_ns_mid_from_0"
echo "tap_settle_ns_mid_from_vdd = $&tap_settle_ns_mid_from_vdd"
echo "tap_settle_ns_high = $&tap_settle_ns_high"
echo "tap_settle_ns_low = $&tap_settle_ns_low"
echo "tap_settle_ns = $&tap_settle_ns"
echo "tap_allowance_ns = $&allowance_ns"
echo "idle_na = $&idle_na"
if tap_settle_ns gt 1000
  echo "error: a tap has not settled 1 us after its step"
  quit 1
end
if idle_na gt 1000
  echo "error: the preset cell draws $&idle_na nA outside preset"
  quit 1
end
.endc
.end
