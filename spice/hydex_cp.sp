.subckt hydex_cp vdd vss i_cp up upb dn dnb vcp hold preset tap0 tap1 icp0 icp1 icp2

* REFERENCE
* 7 units carry the 20 uA from hydex_bias, so one unit is 2.86 uA
xpref i_cp i_cp vdd vdd sg13_lv_pmos w=14u l=1u ng=7 ad=2.38p as=2.38p pd=28.7u ps=28.7u
xpcopy vbn i_cp vdd vdd sg13_lv_pmos w=14u l=1u ng=7 ad=2.38p as=2.38p pd=28.7u ps=28.7u
xnref vbn vbn vss vss sg13_lv_nmos w=7u l=1u ng=7 ad=1.19p as=1.19p pd=14.7u ps=14.7u

* UP SOURCES
* Their gate vgp comes from the replica amplifier, which sets Iup equal to Idn.
xpbase sp vgp vdd vdd sg13_lv_pmos w=40u l=1u ng=20 ad=6.8p as=6.8p pd=80.7u ps=80.7u  ; 20 units
xpbit0 sp gp0 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u  ; 2 units
xpbit1 sp gp1 vdd vdd sg13_lv_pmos w=8u l=1u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u  ; 4 units
xpbit2 sp gp2 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=2.72p as=2.72p pd=32.7u ps=32.7u  ; 8 units

* DN SOURCES
xnbase sn vbn vss vss sg13_lv_nmos w=20u l=1u ng=20 ad=3.4p as=3.4p pd=40.7u ps=40.7u  ; 20 units
xnbit0 sn gn0 vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u  ; 2 units
xnbit1 sn gn1 vss vss sg13_lv_nmos w=4u l=1u ng=4 ad=0.68p as=0.68p pd=8.7u ps=8.7u  ; 4 units
xnbit2 sn gn2 vss vss sg13_lv_nmos w=8u l=1u ng=8 ad=1.36p as=1.36p pd=16.7u ps=16.7u  ; 8 units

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
xsdn_out sn dn dn_o vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u
xhdn_out dn_o holdb vcp vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u  ; opens in hold
xsdn_dum sn dnb dn_d vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u
xhdn_dum dn_d vdd dummy vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u  ; always on
xhdn_par sn hold dummy vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u

* REPLICA AMPLIFIER
* The tail runs into triode at the bottom of the window, so the pair keeps working
* from 0.3 V to vdd - 0.3 V. It drives vgp
* until the dummy, which takes Iup - Idn while both currents are steered there,
* sits at vcp.
xra1 ra dummy rtail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u
xra2 vgp vcp rtail vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u
xrat rtail vbn vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.34p as=0.34p pd=4.7u ps=4.7u  ; 2 units, in triode below vcp = 0.4 V
xra3 ra ra vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; one up unit, so ra sits near vgp
xra4 vgp ra vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrz vgp vgz vss rppd w=1u l=38u b=0  ; 10 kohm zero
xcz vgz vdd cap_cmim w=73u l=73u  ; 8 pF
xcd dummy vss cap_cmim w=36.5u l=36.5u  ; 2 pF holds the dummy through one-sided pulses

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
xcw_sp sp vss cparasitic c=10f
xcw_sn sn vss cparasitic c=10f
xcw_dummy dummy vss cparasitic c=10f
xcw_vcp vcp vss cparasitic c=10f
xcw_vgp vgp vss cparasitic c=5f
xcw_icp i_cp vss cparasitic c=10f
.ends hydex_cp
