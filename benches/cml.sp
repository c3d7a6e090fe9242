HYDEX CML 2/3 cell: first divider cell alone, ratios 2 and 3, top frequency

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* vcell feeds only the cell under test, so its current is the cell's power
vdd vdd 0 {vdd}
vcell vcell 0 {vdd}

* BIAS
xbias vdd 0 vdd i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias

* INPUT
* Tank levels from the oscillator, 0.38 V peak a side on 0.46 V, behind 100 ohm
.param fin=3.5e9 pbit=0
vtp tp_source 0 sin(0.46 0.38 {fin})
vtn tn_source 0 sin(0.46 -0.38 {fin})
rtp tp_source tp 100
rtn tn_source tn 100
xcw_tp tp 0 cparasitic c=12f
xcw_tn tn 0 cparasitic c=12f

* CONTROL
* modin held high by a converter, p and rst through kit buffers
* rst is held for the first 0.9 ns, as the divider is restarted in use.
vp p_source 0 {pbit * vdd}
rp p_source p_r 200
xpbuf p p_r vdd 0 sg13g2_buf_1
vrst rst_source 0 pwl(0 {vdd} 0.9n {vdd} 1n 0)
rrst rst_source rst_r 200
xrst rst rst_r vdd 0 sg13g2_buf_1
xmodin vdd 0 vdd modinp modinn hydex_cmos2cml

* CELL AND ITS LOAD
* The second cell of the chain loads the output, as in the divider.
xdut vcell 0 tp tn outp outn modinp modinn modoutp modoutn p rst i_cml1 hydex_div23_cml
xnext vdd 0 outp outn out2p out2n modinp modinn mod2p mod2n 0 rst i_cml2 hydex_div23_cml load_length=9.25u
xcw_outp outp 0 cparasitic c=8f
xcw_outn outn 0 cparasitic c=8f
xcw_modoutp modoutp 0 cparasitic c=2f
xcw_modoutn modoutn 0 cparasitic c=2f

.control
set num_threads=1
let fmax = 0
let searching = 1
let power = 0
let ok_3g5 = 0
foreach f 3.5e9 3.75e9 4e9 4.25e9 4.5e9 4.75e9 5e9
  let pass = 1
  foreach ratio 2 3
    alterparam fin = $f
    if $ratio = 3
      alterparam pbit = 1
    else
      alterparam pbit = 0
    end
    reset
    * 2 ns to settle, then a window of exactly 12 output periods
    let window = 12 * $ratio / $f
    let tstop = 2e-9 + window
    let tmax = 1 / $f / 50
    option method=trap
    tran $&tmax $&tstop 0 $&tmax
    * measured on the linearized plot, which stays current until the power is computed
    linearize
    if $ratio = 3
      meas tran icell avg i(vcell) from=2n to=$&tstop
      meas tran vsupply avg v(vdd) from=2n to=$&tstop
    end
    let step = 1 / $f / 50
    let vd = v(outp) - v(outn)
    let above = vd gt 0
    let count = length(above)
    let rising = above[1,count-1] - above[0,count-2]
    let late = time[1,count-1] gt 2e-9
    let rises = mean((rising gt 0.5) * late) * (count - 1)
    echo f $f ratio $ratio rises $&rises
    if abs(rises - 12) > 0.5
      let pass = 0
    end
  end
  if $f = 3.5e9
    let ok_3g5 = pass
    let power = -icell * vsupply * 1e3
  end
  if pass = 0
    let searching = 0
  end
  if searching = 1
    let fmax = $f / 1e9
  end
end
echo f_max_ghz = $&fmax
echo ok_3g5 = $&ok_3g5
echo power_mw = $&power
.endc
.end
