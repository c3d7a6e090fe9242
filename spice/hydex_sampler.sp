.subckt hydex_sampler vdd vss clk dp dn q qb

* MID-RAIL REFERENCE
* dn is made here and left open by the parent. Half the decoupling goes to each rail
* so that dn follows the middle of a noisy supply.
xrdiv_top vdd dn vss rppd w=0.5u l=46u b=0  ; 23.5 kohm, 26 uA through the pair
xrdiv_bot dn vss vss rppd w=0.5u l=46u b=0
xcdn_vss dn vss cap_cmim w=8u l=8u  ; absorbs the kickback of the input pair
xcdn_vdd dn vdd cap_cmim w=8u l=8u

* FEEDBACK EDGE BUFFER
* Four inverters square fb and delay it by about 115 ps, which matches the time the comparator
* takes after the strobe's mid-rail crossing to commit. Resize them together with the comparator.
xmbuf1_n fb_1 dp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbuf1_p fb_1 dp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmbuf2_n fb_2 fb_1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmbuf2_p fb_2 fb_1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmbuf3_n fb_3 fb_2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmbuf3_p fb_3 fb_2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u
xmbuf4_n fb_i fb_3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmbuf4_p fb_i fb_3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u

* STRONGARM
xmtail tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=1.02p as=1.36p pd=8.04u ps=10.72u
xmin_p drain_p fb_i tail vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u  ; wide, because dn holds its gate at mid-rail
xmin_n drain_n dn tail vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u
xmlatn_p sense_p sense_n drain_p vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmlatn_n sense_n sense_p drain_n vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmlatp_p sense_p sense_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u
xmlatp_n sense_n sense_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u

* PRECHARGE
xmpre_sp sense_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpre_sn sense_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpre_drp drain_p clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpre_drn drain_n clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR LATCH
* sense_p falls when dp wins and sets q. Both outputs sit high during precharge, so q holds.
xnand_q q sense_p qb vdd vss sg13g2_nand2_1
xnand_qb qb sense_n q vdd vss sg13g2_nand2_1

* WIRING
xcw_clk clk vss cparasitic c=5f
xcw_dp dp vss cparasitic c=5f
xcw_q q vss cparasitic c=5f
xcw_qb qb vss cparasitic c=5f
.ends hydex_sampler
