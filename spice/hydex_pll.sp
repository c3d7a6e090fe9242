* HYDEX analog top: every block and the coil
.subckt hydex_pll vdd vss refin outp outn en band0 band1 band2 band3 band4
+ icp0 icp1 icp2 hold preset tap0 tap1 code0 code1 code2 code3 code4 code5
+ p0 p1 p2 p3 div_rst ref_d fb wide sample sampleb vctrl trim0 trim1 trim2 trim3 trim4

* BIAS
xbias vdd vss en i_cp i_vco i_cml1 i_cml2 i_buf hydex_bias

* REFERENCE PATH AND MONITOR SAMPLER
xdline vdd vss refin ref_d code0 code1 code2 code3 code4 code5 hydex_dline
* dn is the sampler's own mid-rail reference, so it is left to the cell
xsampler vdd vss ref_d fb sampler_ref sample sampleb trim0 trim1 trim2 trim3 trim4 hydex_sampler

* PHASE DETECTOR, PUMP AND FILTER
xpfd vdd vss ref_d fb up upb dn dnb wide hydex_pfd
xcp vdd vss i_cp up upb dn dnb vcp hold icp0 icp1 icp2 hydex_cp
xpreset vdd vss i_cp vcp preset tap0 tap1 hydex_preset
xlf vdd vss vcp vctrl preset hydex_lf

* OSCILLATOR AND COIL
xvco vdd vss tp tn vctrl band0 band1 band2 band3 band4 i_vco en hydex_vco
xcoil tp tn vss hydex_coil

* DIVIDER AND OUTPUT BUFFER
xdiv vdd vss tp tn fb p0 p1 p2 p3 div_rst i_cml1 i_cml2 hydex_div
xobuf vdd vss tp tn outp outn i_buf hydex_obuf

* WIRING
xcw_tp tp vss cparasitic c=12f
xcw_tn tn vss cparasitic c=12f
xcw_fb fb vss cparasitic c=8f
xcw_refd ref_d vss cparasitic c=8f
.ends hydex_pll
