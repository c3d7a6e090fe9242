.subckt hydex_pfd vdd vss ref fb up upb dn dnb wide

* PHASE DETECTOR CORE
xff_up up_q up_qn ref vdd rst_b vdd vss sg13g2_dfrbp_1
xff_dn dn_q dn_qn fb vdd rst_b vdd vss sg13g2_dfrbp_1
xboth both_b up_q dn_q vdd vss sg13g2_nand2_1
* The kit flip-flop releases Q before its reset is complete, so the reset is held
* for one buffer (about 30 ps) beyond the first Q to fall. The flip-flop's own
* reset-to-Q time sets most of the minimum pulse.
xrdly rst_b both_b vdd vss sg13g2_buf_1

* UP DRIVERS
xup_inv up_a up_q vdd vss sg13g2_inv_1
xup_tgn up_q vdd up_t vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u  ; matches up_inv into an inv_2
xup_tgp up_q vss up_t vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xup_drv up up_a vdd vss sg13g2_inv_2
xupb_drv upb up_t vdd vss sg13g2_inv_2
xup_kn1 up upb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak latch pulls the crossings together
xup_kp1 up upb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup_kn2 upb up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xup_kp2 upb up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* DN DRIVERS
* The DN switches are 4 um NMOS against 12 um PMOS on the UP side, so these drivers
* are about 0.4 of an inv_2. That brings the dn/dnb crossing within 5 ps of up/upb.
xdn_inv dn_a dn_q vdd vss sg13g2_inv_1
xdn_tgn dn_q vdd dn_t vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xdn_tgp dn_q vss dn_t vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xdn_dp dn dn_a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xdn_dn dn dn_a vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.190p as=0.190p pd=1.80u ps=1.80u
xdnb_dp dnb dn_t vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xdnb_dn dnb dn_t vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.190p as=0.190p pd=1.80u ps=1.80u
xdn_kn1 dn dnb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdn_kp1 dn dnb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdn_kn2 dnb dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdn_kp2 dnb dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* WIDE PULSE DETECTOR
* det rises when UP or DN has been high for the length of the delay line. The line is 1.8 ns at
* ff_1v26_m40C, so it clears the modulator's two-period excursion plus the reset pulse there, and
* 3.3 ns at ss_1v14_105C, well inside the reference period.
xany any up_q dn_q vdd vss sg13g2_or2_1
xwd1 any_d1 any vdd vss sg13g2_dlygate4sd3_1
xwd2 any_d2 any_d1 vdd vss sg13g2_dlygate4sd3_1
xwd3 any_d3 any_d2 vdd vss sg13g2_dlygate4sd3_1
xwd4 any_d4 any_d3 vdd vss sg13g2_dlygate4sd3_1
xwd5 any_d5 any_d4 vdd vss sg13g2_dlygate4sd3_1
xwd6 any_d6 any_d5 vdd vss sg13g2_dlygate4sd3_1
xwd7 any_d7 any_d6 vdd vss sg13g2_dlygate4sd2_1
xdet det any any_d7 vdd vss sg13g2_and2_1

* WIDE FLAG
* seen is set by det. The output register takes it about 1.3 ns after the ref edge, and
* seen is cleared just after. A DN pulse ends about 0.8 ns after the ref edge that resets
* it, and one just over the line's delay sets seen about 0.2 ns later still, so the
* register must wait that long. An UP pulse sets seen after the clear and is taken one
* cycle later, which needs the line to outlast the clear. det also feeds the register
* directly so that a pulse still running then (a slipping cycle) keeps the flag up.
xlate1 ref_l1 ref vdd vss sg13g2_dlygate4sd3_1
xlate2 ref_l2 ref_l1 vdd vss sg13g2_dlygate4sd3_1
xlate3 ref_l3 ref_l2 vdd vss sg13g2_dlygate4sd3_1
xlate4 ref_l4 ref_l3 vdd vss sg13g2_dlygate4sd2_1
xlate5 ref_late ref_l4 vdd vss sg13g2_dlygate4sd1_1
xseen seen seen_n det vdd clr_b vdd vss sg13g2_dfrbp_1
xwide_d wide_d seen det vdd vss sg13g2_or2_1
xwide wide wide_n ref_late wide_d vdd vdd vss sg13g2_dfrbp_1
xclr1 ref_d1 ref_late vdd vss sg13g2_dlygate4sd1_1
xclr2 ref_d2 ref_d1 vdd vss sg13g2_dlygate4sd2_1
xclr3 ref_d2b ref_d2 vdd vss sg13g2_inv_1
xclr clr_b ref_d1 ref_d2b vdd vss sg13g2_nand2_1

* WIRING
xcw_up up vss cparasitic c=10f
xcw_upb upb vss cparasitic c=10f
xcw_dn dn vss cparasitic c=10f
xcw_dnb dnb vss cparasitic c=10f
xcw_rst rst_b vss cparasitic c=5f
.ends hydex_pfd
