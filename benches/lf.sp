* hydex_lf testbench: impedance at vcp and transfer to vctrl

iin 0 vcp dc 0 ac 1
xlf vcp vctrl 0 hydex_lf
rdc vcp 0 1e12

.control
set num_threads=1
ac dec 100 1k 1g

* ZERO AND SECOND POLE
* For Z = (1 + s/wz) / (s C (1 + s/wp)) the two -45 degree crossings of the phase
* satisfy f1 f2 = fz fp and f1 + f2 = fp - fz.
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

* TOTAL CAPACITANCE
meas ac zlow find vm(vcp) at=1k
let lf_ctotal_pf = 1e12 / (2 * pi * 1e3 * zlow)
echo "lf_ctotal_pf = $&lf_ctotal_pf"
.endc
.end
