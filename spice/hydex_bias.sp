.subckt hydex_bias vdd vss en i_cp i_vco i_cml1 i_cml2 i_buf

* ENABLE
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* CONSTANT-GM CORE
xm1 ng ng vss vss sg13_lv_nmos w=3u l=1u ad=1.02p as=1.02p pd=6.68u ps=6.68u  ; its Vgs is the pump reference, sized near the zero-TC current density
xm2 pg ng ns vss sg13_lv_nmos w=12u l=1u ng=4 ad=4.08p as=4.08p pd=26.72u ps=26.72u  ; four times m1
xrs ns vss vss rppd w=1u l=34.2u b=0  ; sets the core current
xm3 ng pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* START-UP
* The pull-up is a long weak PMOS, so s1 falls to ground once ng has come up and
* the injecting device xmst is fully off in normal operation.
xmsp s1 enb vdd vdd sg13_lv_pmos w=0.3u l=10u ad=0.1p as=0.1p pd=1.28u ps=1.28u  ; about 1 uA
xmsn s1 ng vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsoff s1 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmst pg s1 vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SHUTDOWN CLAMPS
xmoffp pg en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoffn ng enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoffm ngm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoffc vcas enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoffo ocp enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* MIRROR REFERENCE AND CASCODE BIAS
xmpr ngm pg vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; copy of the core current
xmrc ngm vcas nr vss sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmr nr ngm vss vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; mirror unit, 10 uA
xmpc vcas pg vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; half the core current
xmcb vcas vcas vss vss sg13_lv_nmos w=0.4u l=1u ad=0.14p as=0.14p pd=1.48u ps=1.48u  ; narrow diode sets the cascode gate

* SINK OUTPUTS
xmvco nvco ngm vss vss sg13_lv_nmos w=40u l=1u ng=10 ad=13.6p as=13.6p pd=87u ps=87u  ; ten units
xmvcoc i_vco vcas nvco vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=13.6p as=13.6p pd=87u ps=87u
xmcml1 ncml1 ngm vss vss sg13_lv_nmos w=24u l=1u ng=6 ad=8.16p as=8.16p pd=52.8u ps=52.8u  ; six units
xmcml1c i_cml1 vcas ncml1 vss sg13_lv_nmos w=24u l=0.5u ng=6 ad=8.16p as=8.16p pd=52.8u ps=52.8u
xmcml2 ncml2 ngm vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=35.2u ps=35.2u  ; four units, the second cell runs at half the rate
xmcml2c i_cml2 vcas ncml2 vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=5.44p as=5.44p pd=35.2u ps=35.2u
xmbuf nbuf ngm vss vss sg13_lv_nmos w=20u l=1u ng=5 ad=6.8p as=6.8p pd=44u ps=44u
xmbufc i_buf vcas nbuf vss sg13_lv_nmos w=20u l=0.5u ng=5 ad=6.8p as=6.8p pd=44u ps=44u

* PUMP REFERENCE, V(ng) OVER AN RPPD
* rref has the width and type of the loop filter's R1, so Icp*R1 follows only V(ng).
xmta ptail pg vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 5 uA tail
xmpa na ng ptail vdd sg13_lv_pmos w=8u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmpb ocp rtop ptail vdd sg13_lv_pmos w=8u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmla na na vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmlb ocp na vss vss sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcc ocp vss cap_cmim w=10u l=10u  ; dominant pole of the current loop
xmcp i_cp ocp rtop vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u  ; low Vdsat for a high port
xrref rtop vss vss rppd w=2u l=143.4u b=0  ; same width as R1

* WIRING
xcw_ng ng vss cparasitic c=5f
xcw_pg pg vss cparasitic c=5f
xcw_ngm ngm vss cparasitic c=10f
xcw_vcas vcas vss cparasitic c=10f
xcw_i_cp i_cp vss cparasitic c=20f
xcw_i_vco i_vco vss cparasitic c=20f
xcw_i_cml1 i_cml1 vss cparasitic c=20f
xcw_i_cml2 i_cml2 vss cparasitic c=20f
xcw_i_buf i_buf vss cparasitic c=20f
.ends hydex_bias
