.subckt hydex_cp vdd vss i_cp up upb dn dnb vcp hold icp0 icp1 icp2

* REFERENCE
* 7 units carry the 20 uA from hydex_bias, so one unit is 2.86 uA
xpref i_cp i_cp vdd vdd sg13_lv_pmos w=14u l=1u ng=7 ad=2.38p as=2.38p pd=28.7u ps=28.7u
xpcopy vbn i_cp vdd vdd sg13_lv_pmos w=14u l=1u ng=7 ad=2.38p as=2.38p pd=28.7u ps=28.7u
xncr vbn vcas scr vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; same density as the DN cascode
xnref scr vbn vss vss sg13_lv_nmos w=14u l=1u ng=7 ad=2.38p as=2.38p pd=28.7u ps=28.7u

* CASCODE BIAS
* The long diode sets vcas so that the units sit at about 0.17 V under their cascode,
* which still saturates with vcp at 0.3 V.
xpcas vcas i_cp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xncb vcas vcas vss vss sg13_lv_nmos w=1u l=8u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* UP SOURCES
* Their gate vgp comes from the replica amplifier, which sets Iup equal to Idn.
xpbase sp vgp vdd vdd sg13_lv_pmos w=40u l=1u ng=20 ad=6.8p as=6.8p pd=80.7u ps=80.7u  ; 20 units
xpbit0 sp gp0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u  ; 2 units
xpbit1 sp gp1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u  ; 4 units
xpbit2 sp gp2 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=2.72p as=2.72p pd=32.7u ps=32.7u  ; 8 units

* DN SOURCES
* Units of 2 um by 1 um under one cascode, so Idn keeps the reference's ratio over the window.
xnbase sc vbn vss vss sg13_lv_nmos w=40u l=1u ng=20 ad=6.8p as=6.8p pd=80.7u ps=80.7u  ; 20 units
xnbit0 sc gn0 vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u  ; 2 units
xnbit1 sc gn1 vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u  ; 4 units
xnbit2 sc gn2 vss vss sg13_lv_nmos w=16u l=1u ng=8 ad=2.72p as=2.72p pd=32.7u ps=32.7u  ; 8 units
xncas sn vcas sc vss sg13_lv_nmos w=15u l=0.5u ng=3 ad=2.55p as=2.55p pd=30.7u ps=30.7u  ; narrow, so sn carries little charge between the paths

* TRIM GATES
xinv0 icp0b icp0 vdd vss sg13g2_inv_1
xinv1 icp1b icp1 vdd vss sg13g2_inv_1
xinv2 icp2b icp2 vdd vss sg13g2_inv_1
xtp0n vgp icp0 gp0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp0p vgp icp0b gp0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup0 gp0 icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp1n vgp icp1 gp1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp1p vgp icp1b gp1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup1 gp1 icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp2n vgp icp2 gp2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtp2p vgp icp2b gp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup2 gp2 icp2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtn0n vbn icp0 gn0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtn0p vbn icp0b gn0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn0 gn0 icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtn1n vbn icp1 gn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtn1p vbn icp1b gn1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn1 gn1 icp1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtn2n vbn icp2 gn2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtn2p vbn icp2b gn2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdn2 gn2 icp2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* UP STEERING
* Each path has two switches in series so that the source sees the same drop
* whether it feeds vcp or the dummy.
xholdinv holdb hold vdd vss sg13g2_inv_1
xsup_out sp upb up_o vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=2.04p pd=24.7u ps=24.7u
xhup_out up_o hold vcp vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=2.04p pd=24.7u ps=24.7u  ; opens in hold
xsup_dum sp up up_d vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=2.04p pd=24.7u ps=24.7u
xhup_dum up_d vss dummy vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=2.04p pd=24.7u ps=24.7u  ; always on
xhup_par sp holdb dummy vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=2.04p pd=24.7u ps=24.7u  ; dummy path in hold

* DN STEERING
xsdn_out sn dn dn_o vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u
xhdn_out dn_o holdb vcp vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u  ; opens in hold
xsdn_dum sn dnb dn_d vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u
xhdn_dum dn_d vdd dummy vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u  ; always on
xhdn_par sn hold dummy vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u

* REPLICA AMPLIFIER
* The tail runs into triode at the bottom of the window, so the pair keeps working
* from 0.3 V to vdd - 0.3 V. It drives vgp
* until the dummy, which takes Iup - Idn while both currents are steered there,
* sits at vcp.
xra1 ra dummy rtail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u
xra2 vgp vcp rtail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u
xrat rtail vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u  ; 2 units, in triode below vcp = 0.4 V
xra3 ra ra vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; one up unit, so ra sits near vgp
xra4 vgp ra vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrz vgp vgz vss rppd w=1u l=38u b=0  ; 10 kohm zero
xcz vgz vdd cap_cmim w=73u l=73u  ; 8 pF
xcd dummy vss cap_cmim w=36.5u l=36.5u  ; 2 pF holds the dummy through one-sided pulses

* WIRING
xcw_sp sp vss cparasitic c=10f
xcw_sn sn vss cparasitic c=10f
xcw_sc sc vss cparasitic c=10f
xcw_dummy dummy vss cparasitic c=10f
xcw_vcp vcp vss cparasitic c=10f
xcw_vgp vgp vss cparasitic c=5f
xcw_icp i_cp vss cparasitic c=10f
.ends hydex_cp
