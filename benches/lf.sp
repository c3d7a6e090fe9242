* hydex_lf testbench: impedance at vcp, transfer to vctrl, preset switch

vdd vdd 0 {vdd}
vbias vbias 0 {vdd/2}
iin 0 vcp dc 0 ac 1
rdc vcp vbias 10meg
xlf vdd 0 vcp vctrl preset hydex_lf

* PRESET FROM A LOGIC DRIVER
vpresetn presetn 0 {vdd}
xpreset preset presetn vdd 0 sg13g2_inv_1

.control
set num_threads=1
op
setplot const
let supply = op1.vdd
destroy all

* ZERO AND SECOND POLE, PRESET LOW
* For Z = (1 + s/wz) / (s C (1 + s/wp)) the two -45 degree crossings of the phase
* satisfy f1 f2 = fz fp and f1 + f2 = fp - fz.
ac dec 100 1k 1g
meas ac phase_rise_hz when vp(vcp)=-0.785398 rise=1
meas ac phase_fall_hz when vp(vcp)=-0.785398 fall=1
let sum = phase_rise_hz + phase_fall_hz
let lf_zero_hz = (sqrt(sum^2 + 4 * phase_rise_hz * phase_fall_hz) - sum) / 2
let lf_pole2_hz = lf_zero_hz + sum
echo "lf_zero_hz = $&lf_zero_hz"
echo "lf_pole2_hz = $&lf_pole2_hz"

* THIRD POLE
let h3 = db(v(vctrl) / v(vcp))
meas ac lf_pole3_hz when h3=-3.0103 fall=1

* CAPACITANCE
* From the admittance's imaginary part, which rdc does not touch. At 1 kHz it is the
* whole filter, at 500 MHz the node vcp alone, since R1 and R3 then isolate C1 and C3.
let admittance = imag(1 / v(vcp))
meas ac blow find admittance at=1k
meas ac bhigh find admittance at=500meg
let lf_ctotal_pf = 1e12 * blow / (2 * pi * 1e3)
let lf_cvcp_ff = 1e15 * bhigh / (2 * pi * 500e6)
echo "lf_ctotal_pf = $&lf_ctotal_pf"
echo "lf_cvcp_ff = $&lf_cvcp_ff"
let c1 = lf_ctotal_pf * 1e-12
let r1 = 1 / (2 * pi * lf_zero_hz * c1)
set r1_ohm = "$&r1"
set zero_low_hz = "$&lf_zero_hz"
destroy all

* SWITCH RESISTANCE, PRESET HIGH
* R1 in parallel with the switch moves the zero. C1 cancels out of the ratio, so the
* switch follows from the two zero frequencies and R1.
let levels = vector(3)
let levels[0] = 0.35 / 1.2
let levels[1] = 0.5
let levels[2] = 0.85 / 1.2
let switch_ohm = vector(3)
alter vpresetn dc = 0
let i = 0
while i < 3
  let level = levels[i] * supply
  alter vbias dc = $&level
  ac dec 50 10k 100meg
  meas ac zero_rise_hz when vp(vcp)=-0.785398 rise=1
  let switch_ohm[i] = $r1_ohm / (zero_rise_hz / $zero_low_hz - 1)
  destroy all
  let i = i + 1
end
print levels switch_ohm
let lf_switch_tap_low_ohm = switch_ohm[0]
let lf_switch_mid_ohm = switch_ohm[1]
let lf_switch_tap_high_ohm = switch_ohm[2]
echo "lf_switch_tap_low_ohm = $&lf_switch_tap_low_ohm"
echo "lf_switch_mid_ohm = $&lf_switch_mid_ohm"
echo "lf_switch_tap_high_ohm = $&lf_switch_tap_high_ohm"

* LEAKAGE, PRESET LOW
* Current that the open switch draws from the filter, seen as the drop across rdc.
* Junction gmin would hide pA, so it is lowered for this step.
option gmin=1e-15
alter vpresetn dc = $&supply
let leak = vector(3)
let levels[0] = 0.25
let levels[2] = 0.75
let i = 0
while i < 3
  let level = levels[i] * supply
  alter vbias dc = $&level
  op
  let leak[i] = (level - v(vcp)) / 10e6
  destroy all
  let i = i + 1
end
print levels leak
let lf_leak_pa = 1e12 * vecmax(abs(leak))
echo "lf_leak_pa = $&lf_leak_pa"
.endc
.end
