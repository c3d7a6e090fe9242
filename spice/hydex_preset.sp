.subckt hydex_preset vdd vss i_cp vcp preset tap0 tap1

* PRESET LADDER
* 7:5:5:7 units of 100 ohm give vdd/2 and vdd/2 +- 0.25 V with about 500 ohm behind the
* counted taps, so C1 follows a tap within 0.5 us. The ladder takes 0.5 mA, so only the
* top switch opens outside preset and the idle ladder rests at vss instead of floating.
xpreinv presetb preset vdd vss sg13g2_inv_1
xltop ltop presetb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 ad=10.9p as=10.9p pd=131u ps=131u
xlbot lbot vdd vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=5.44p as=5.44p pd=65.4u ps=65.4u  ; matches the top switch
xr01 ltop lr01 vss rppd w=8u l=2.8u b=0
xr02 lr01 lr02 vss rppd w=8u l=2.8u b=0
xr03 lr02 lr03 vss rppd w=8u l=2.8u b=0
xr04 lr03 lr04 vss rppd w=8u l=2.8u b=0
xr05 lr04 lr05 vss rppd w=8u l=2.8u b=0
xr06 lr05 lr06 vss rppd w=8u l=2.8u b=0
xr07 lr06 tap_hi vss rppd w=8u l=2.8u b=0
xr08 tap_hi lr08 vss rppd w=8u l=2.8u b=0
xr09 lr08 lr09 vss rppd w=8u l=2.8u b=0
xr10 lr09 lr10 vss rppd w=8u l=2.8u b=0
xr11 lr10 lr11 vss rppd w=8u l=2.8u b=0
xr12 lr11 tap_mid vss rppd w=8u l=2.8u b=0
xr13 tap_mid lr13 vss rppd w=8u l=2.8u b=0
xr14 lr13 lr14 vss rppd w=8u l=2.8u b=0
xr15 lr14 lr15 vss rppd w=8u l=2.8u b=0
xr16 lr15 lr16 vss rppd w=8u l=2.8u b=0
xr17 lr16 tap_lo vss rppd w=8u l=2.8u b=0
xr18 tap_lo lr18 vss rppd w=8u l=2.8u b=0
xr19 lr18 lr19 vss rppd w=8u l=2.8u b=0
xr20 lr19 lr20 vss rppd w=8u l=2.8u b=0
xr21 lr20 lr21 vss rppd w=8u l=2.8u b=0
xr22 lr21 lr22 vss rppd w=8u l=2.8u b=0
xr23 lr22 lr23 vss rppd w=8u l=2.8u b=0
xr24 lr23 lbot vss rppd w=8u l=2.8u b=0

* TAP SELECT
* 00 mid, 01 high, 10 low, 11 mid
* Each switch is wide on the side that conducts at its own tap.
xt0inv tap0b tap0 vdd vss sg13g2_inv_1
xt1inv tap1b tap1 vdd vss sg13g2_inv_1
xhi_n sel_hib preset tap0 tap1b vdd vss sg13g2_nand3_1
xhi sel_hi sel_hib vdd vss sg13g2_inv_1
xlo_n sel_lob preset tap1 tap0b vdd vss sg13g2_nand3_1
xlo sel_lo sel_lob vdd vss sg13g2_inv_1
xeq tap_eq tap0 tap1 vdd vss sg13g2_xnor2_1
xmid_n sel_midb preset tap_eq vdd vss sg13g2_nand2_1
xmid sel_mid sel_midb vdd vss sg13g2_inv_1
xshi_n tap_hi sel_hi vcp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshi_p tap_hi sel_hib vcp vdd sg13_lv_pmos w=48u l=0.13u ng=24 ad=8.16p as=8.16p pd=98.1u ps=98.1u
xsmid_n tap_mid sel_mid vcp vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u
xsmid_p tap_mid sel_midb vcp vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.72p as=2.72p pd=32.7u ps=32.7u
xslo_n tap_lo sel_lo vcp vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=5.44p as=5.44p pd=65.4u ps=65.4u
xslo_p tap_lo sel_lob vcp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u

* WIRING
xcw_vcp vcp vss cparasitic c=5f
.ends hydex_preset
