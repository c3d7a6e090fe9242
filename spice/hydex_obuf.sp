.subckt hydex_obuf vdd vss inp inn outp outn i_buf

* TAIL BIAS
* hydex_bias sinks 50 uA from xmpd, which is doubled into the NMOS reference xmnd.
xmpd i_buf i_buf vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpc nbias i_buf vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.36u ps=17.36u  ; 100 uA
xmnd nbias nbias vss vss sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u  ; tail unit, 100 uA

* INPUT COUPLING
* The tank's common mode sits too low for an NMOS pair, so the inputs are AC-coupled
* and rebiased to vcm from a divider.
xcinp inp gp cap_cmim w=11.5u l=11.5u  ; 200 fF against about 25 fF of gate
xcinn inn gn cap_cmim w=11.5u l=11.5u
xrbp gp vcm vss rppd w=0.5u l=38u b=0  ; 20 kohm, corner at 40 MHz
xrbn gn vcm vss rppd w=0.5u l=38u b=0
xrcm1 vdd vcm vss rppd w=0.5u l=30u b=0  ; vcm near 0.88 V, 20 uA
xrcm2 vcm vss vss rppd w=0.5u l=85u b=0
xccm vcm vss cap_cmim w=20u l=20u  ; holds vcm against the differential feedthrough

* FIRST STAGE
xr1p vdd o1n vss rppd w=2u l=3.85u b=0  ; 500 ohm
xr1n vdd o1p vss rppd w=2u l=3.85u b=0
xm1p o1n gp s1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.4p as=2.4p pd=14.4u ps=14.4u  ; switches its tail on the smallest tank swing
xm1n o1p gn s1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.4p as=2.4p pd=14.4u ps=14.4u
xmt1 s1 nbias vss vss sg13_lv_nmos w=48u l=0.5u ng=8 ad=9.6p as=9.6p pd=57.6u ps=57.6u  ; eight units

* OUTPUT STAGE
xr2p vdd outn vss rppd w=4u l=3.8u b=0  ; 250 ohm, pole near 5 GHz with the serializer
xr2n vdd outp vss rppd w=4u l=3.8u b=0
xm2p outn o1p s2 vss sg13_lv_nmos w=30u l=0.13u ng=8 ad=6p as=6p pd=36u ps=36u
xm2n outp o1n s2 vss sg13_lv_nmos w=30u l=0.13u ng=8 ad=6p as=6p pd=36u ps=36u
xmt2 s2 nbias vss vss sg13_lv_nmos w=144u l=0.5u ng=24 ad=28.8p as=28.8p pd=172.8u ps=172.8u  ; 24 units keep 300 mV of swing at slow and cold

* WIRING
xcw_gp gp vss cparasitic c=5f
xcw_gn gn vss cparasitic c=5f
xcw_o1p o1p vss cparasitic c=10f
xcw_o1n o1n vss cparasitic c=10f
xcw_outp outp vss cparasitic c=15f
xcw_outn outn vss cparasitic c=15f
xcw_nbias nbias vss cparasitic c=10f
.ends hydex_obuf
