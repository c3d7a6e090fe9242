.subckt hydex_vco vdd vss tp tn vctrl band0 band1 band2 band3 band4 i_vco en

* TAIL BIAS AND ENABLE
* en low opens the gate switch and pulls the tail gate to vdd, so the tail and the oscillator stop.
xinv_en enb en vdd vss sg13g2_inv_1
xmdiode i_vco i_vco vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=3.2p as=3.2p pd=10.4u ps=10.4u  ; 100 uA at about 0.65 V, leaves the bias sink its headroom
xmpass_p i_vco enb pgate vdd sg13_lv_pmos w=1u l=0.13u ad=0.2p as=0.2p pd=1.4u ps=1.4u
xmpass_n i_vco en pgate vss sg13_lv_nmos w=1u l=0.13u ad=0.2p as=0.2p pd=1.4u ps=1.4u
xmoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.2p as=0.2p pd=1.4u ps=1.4u
xcgate pgate vdd cap_cmim w=20u l=20u  ; 0.6 pF, keeps tank ripple off the tail gate
xmtail tail pgate vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32 ad=64p as=64p pd=192.8u ps=192.8u  ; 20 times the diode, 2 mA

* CROSS-COUPLED PAIRS
* Both pairs run near threshold, because their two gate-source voltages and the tail
* must fit in 1.2 V. The width buys that, and its capacitance is part of the tank.
xmp1 tp tn tail vdd sg13_lv_pmos w=120u l=0.13u ng=60 ad=24p as=24p pd=72.8u ps=72.8u
xmp2 tn tp tail vdd sg13_lv_pmos w=120u l=0.13u ng=60 ad=24p as=24p pd=72.8u ps=72.8u
xmn1 tp tn vss vss sg13_lv_nmos w=60u l=0.13u ng=30 ad=12p as=12p pd=36.8u ps=36.8u
xmn2 tn tp vss vss sg13_lv_nmos w=60u l=0.13u ng=30 ad=12p as=12p pd=36.8u ps=36.8u

* FIXED CAPACITANCE
xcfix tp tn cap_cmim w=25.1u l=25.1u  ; 0.95 pF, puts band 31 at 3.45 GHz

* VARACTOR GATE BIASES
xmladder_en lbot en vss vss sg13_lv_nmos w=2u l=0.13u ad=0.4p as=0.4p pd=2u ps=2u
xrl1 vdd vb1 vss rppd w=1u l=48.08u b=0  ; 60 kohm ladder, vb1 at 0.79 vdd
xrl2 vb1 vb0 vss rppd w=1u l=57.69u b=0  ; vb0 at 0.54 vdd
xrl3 vb0 lbot vss rppd w=1u l=125u b=0
xcvb0 vb0 vss cap_cmim w=12u l=12u
xcvb1 vb1 vss cap_cmim w=12u l=12u

* VARACTORS
* Gates are AC-coupled to the tank and biased through 20 kohm. Source and drain sit on
* vctrl, so frequency rises with vctrl. The three groups turn on at staggered vctrl to
* spread Kvco over the window. Group 2 is long-channel for a lower threshold, which
* moves its transition up towards the top of the window.
xcc0p tp g0p cap_cmim w=17.55u l=17.55u  ; about twice the varactor's largest capacitance
xrb0p g0p vb0 vss rppd w=0.5u l=38.5u b=0
xmv0p vctrl g0p vctrl vss sg13_lv_nmos w=22u l=0.5u ng=22 ad=4.4p as=4.4p pd=14u ps=14u rfmode=1  ; low end of the window
xcc0n tn g0n cap_cmim w=17.55u l=17.55u
xrb0n g0n vb0 vss rppd w=0.5u l=38.5u b=0
xmv0n vctrl g0n vctrl vss sg13_lv_nmos w=22u l=0.5u ng=22 ad=4.4p as=4.4p pd=14u ps=14u rfmode=1
xcc1p tp g1p cap_cmim w=12.41u l=12.41u
xrb1p g1p vb1 vss rppd w=0.5u l=38.5u b=0
xmv1p vctrl g1p vctrl vss sg13_lv_nmos w=11u l=0.5u ng=11 ad=2.2p as=2.2p pd=7.4u ps=7.4u rfmode=1  ; mid-window, small because the other two overlap here
xcc1n tn g1n cap_cmim w=12.41u l=12.41u
xrb1n g1n vb1 vss rppd w=0.5u l=38.5u b=0
xmv1n vctrl g1n vctrl vss sg13_lv_nmos w=11u l=0.5u ng=11 ad=2.2p as=2.2p pd=7.4u ps=7.4u rfmode=1
xcc2p tp g2p cap_cmim w=15.43u l=15.43u
xrb2p g2p vdd vss rppd w=0.5u l=38.5u b=0
xmv2p vctrl g2p vctrl vss sg13_lv_nmos w=17u l=1u ng=17 ad=3.4p as=3.4p pd=11u ps=11u rfmode=1  ; high end of the window
xcc2n tn g2n cap_cmim w=15.43u l=15.43u
xrb2n g2n vdd vss rppd w=0.5u l=38.5u b=0
xmv2n vctrl g2n vctrl vss sg13_lv_nmos w=17u l=1u ng=17 ad=3.4p as=3.4p pd=11u ps=11u rfmode=1

* BAND BANK
* A bit at 1 turns its switch off and lifts both plates to vdd through 20 kohm, which
* shrinks the junction capacitance left on the tank, so the code raises the frequency.
* Plate sizes include the perimeter term so the five bits are exactly binary.
xinv_b0 bandb0 band0 vdd vss sg13g2_inv_1
xcb0p tp sp0 cap_cmim w=5.68u l=5.68u  ; 49 fF a side, about 19 MHz near 3.11 GHz
xcb0n tn sn0 cap_cmim w=5.68u l=5.68u
xmsw0 sp0 bandb0 sn0 vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.4p as=2.4p pd=8u ps=8u  ; 55 ohm, bank Q near 40
xrs0p sp0 band0 vss rppd w=0.5u l=38.5u b=0
xrs0n sn0 band0 vss rppd w=0.5u l=38.5u b=0
xinv_b1 bandb1 band1 vdd vss sg13g2_inv_1
xcb1p tp sp1 cap_cmim w=8.055u l=8.055u
xcb1n tn sn1 cap_cmim w=8.055u l=8.055u
xmsw1 sp1 bandb1 sn1 vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.8p as=4.8p pd=15.2u ps=15.2u
xrs1p sp1 band1 vss rppd w=0.5u l=38.5u b=0
xrs1n sn1 band1 vss rppd w=0.5u l=38.5u b=0
xinv_b2 bandb2 band2 vdd vss sg13g2_inv_1
xcb2p tp sp2 cap_cmim w=11.413u l=11.413u
xcb2n tn sn2 cap_cmim w=11.413u l=11.413u
xmsw2 sp2 bandb2 sn2 vss sg13_lv_nmos w=48u l=0.13u ng=8 ad=9.6p as=9.6p pd=29.6u ps=29.6u
xrs2p sp2 band2 vss rppd w=0.5u l=38.5u b=0
xrs2n sn2 band2 vss rppd w=0.5u l=38.5u b=0
xinv_b3 bandb3 band3 vdd vss sg13g2_inv_1
xcb3p tp sp3 cap_cmim w=16.162u l=16.162u
xcb3n tn sn3 cap_cmim w=16.162u l=16.162u
xmsw3 sp3 bandb3 sn3 vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=19.2p as=19.2p pd=58.4u ps=58.4u
xrs3p sp3 band3 vss rppd w=0.5u l=38.5u b=0
xrs3n sn3 band3 vss rppd w=0.5u l=38.5u b=0
xinv_b4 bandb4 band4 vdd vss sg13g2_inv_1
xcb4p tp sp4 cap_cmim w=22.879u l=22.879u
xcb4n tn sn4 cap_cmim w=22.879u l=22.879u
xmsw4 sp4 bandb4 sn4 vss sg13_lv_nmos w=192u l=0.13u ng=32 ad=38.4p as=38.4p pd=116u ps=116u
xrs4p sp4 band4 vss rppd w=0.5u l=38.5u b=0
xrs4n sn4 band4 vss rppd w=0.5u l=38.5u b=0

* WIRING
xcw_tp tp vss cparasitic c=20f
xcw_tn tn vss cparasitic c=20f
xcw_tail tail vss cparasitic c=10f
xcw_pgate pgate vss cparasitic c=5f
xcw_vctrl vctrl vss cparasitic c=10f
.ends hydex_vco
