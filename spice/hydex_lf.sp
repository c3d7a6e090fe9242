.subckt hydex_lf vdd vss vcp vctrl preset
* C1 93 pF, split in 16 plates
xc1_0 c1top vss cap_cmim w=62.2u l=62.2u
xc1_1 c1top vss cap_cmim w=62.2u l=62.2u
xc1_2 c1top vss cap_cmim w=62.2u l=62.2u
xc1_3 c1top vss cap_cmim w=62.2u l=62.2u
xc1_4 c1top vss cap_cmim w=62.2u l=62.2u
xc1_5 c1top vss cap_cmim w=62.2u l=62.2u
xc1_6 c1top vss cap_cmim w=62.2u l=62.2u
xc1_7 c1top vss cap_cmim w=62.2u l=62.2u
xc1_8 c1top vss cap_cmim w=62.2u l=62.2u
xc1_9 c1top vss cap_cmim w=62.2u l=62.2u
xc1_10 c1top vss cap_cmim w=62.2u l=62.2u
xc1_11 c1top vss cap_cmim w=62.2u l=62.2u
xc1_12 c1top vss cap_cmim w=62.2u l=62.2u
xc1_13 c1top vss cap_cmim w=62.2u l=62.2u
xc1_14 c1top vss cap_cmim w=62.2u l=62.2u
xc1_15 c1top vss cap_cmim w=62.2u l=62.2u
xr1 vcp c1top vss rppd w=2u l=90u b=0  ; 11.7 kohm zero, 2 um wide for matching to the pump's reference
xc2 vcp vss cap_cmim w=27.3u l=27.3u  ; 1.2 pF ripple cap with the 75 fF of the preset switches on vcp

* PRESET SHORT ACROSS R1
* Both devices are needed because the gain step's taps sit near 0.35 V and 0.85 V, where one
* of the pair alone has the overdrive. The body effect leaves the NMOS weak at vdd/2.
xpreinv presetb preset vdd vss sg13g2_inv_1
xsw_n vcp preset c1top vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=5.44p as=5.44p pd=65.4u ps=65.4u
xsw_p vcp presetb c1top vdd sg13_lv_pmos w=48u l=0.13u ng=24 ad=8.16p as=8.16p pd=98.1u ps=98.1u

* THIRD POLE
xr3 vcp vctrl vss rppd w=2u l=45.5u b=0  ; 5.9 kohm, pole at 30 MHz with C3
xc3 vctrl vss cap_cmim w=24.4u l=24.4u  ; 0.9 pF

* WIRING
xcw_vcp vcp vss cparasitic c=15f
xcw_vctrl vctrl vss cparasitic c=10f
.ends hydex_lf
