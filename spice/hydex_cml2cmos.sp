.subckt hydex_cml2cmos vdd vss inp inn out

* BIAS
xrb vdd nbias vss rppd w=0.5u l=120u b=0  ; about 10 uA into the diode
xmnd nbias nbias vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcnb nbias vss cap_cmim w=5u l=5u

* INPUT PAIR
xmt tail nbias vss vss sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u  ; 50 uA
xmip da inp tail vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmin db inn tail vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmla da da vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmlb db db vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* PUSH-PULL OUTPUT
* Both mirrors copy at 1:2 so the output node swings rail to rail in about 60 ps.
xmup mid da vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmfb dc db vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnm dc dc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmdn mid dc vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* BUFFER
xmi1n midb mid vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi1p midb mid vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2n out midb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2p out midb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRING
xcw_mid mid vss cparasitic c=2f
xcw_out out vss cparasitic c=5f
.ends hydex_cml2cmos
