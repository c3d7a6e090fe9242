.subckt hydex_sampler vdd vss clk dp dn q qb trim0 trim1 trim2 trim3 trim4

* REFERENCE
* dn is made here and left open by the parent. It sits at 0.75 vdd, because at mid-rail the
* reference device had so little overdrive at ss_1v14_105C that the comparator committed late.
xrdiv_top vdd dn vss rppd w=0.5u l=23u b=0  ; 11.8 kohm over 35.3 kohm, 26 uA
xrdiv_bot dn vss vss rppd w=0.5u l=69u b=0
xcdn_vss dn vss cap_cmim w=8u l=8u  ; absorbs the kickback of the input pair
xcdn_vdd dn vdd cap_cmim w=8u l=8u

* FEEDBACK PATH
* The strobe path copies the first inverter, the rppd and the code-16 load, so the two paths
* track over the corners. The two extra inverters here cancel the comparator's commit time.
xmbuf1_n fb_1 dp vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.51p as=0.51p pd=5.04u ps=5.04u
xmbuf1_p fb_1 dp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=1.02p as=1.02p pd=10.1u ps=10.1u
xrtrim fb_1 fb_trim vss rppd w=0.5u l=4.6u b=0  ; 2.5 kohm, sets most of the trim step
xmbuf2_n fb_2 fb_trim vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; small, to keep the fixed load on fb_trim low
xmbuf2_p fb_2 fb_trim vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u
xmbuf3_n fb_3 fb_2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmbuf3_p fb_3 fb_2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u
xmbuf4_n fb_i fb_3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.34p pd=3.36u ps=3.36u
xmbuf4_p fb_i fb_3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 ad=0.68p as=0.68p pd=6.72u ps=6.72u

* TRIM LOADS
* Bit k is 2^k PMOS fingers with source and drain on fb_trim. A set bit pulls the gate low, so a
* channel forms above about 0.4 V and delays the rising fb edge. A clear bit holds the gate at vdd,
* where no channel forms. Long narrow fingers keep the off-state junction and overlap small.
* The three upper bits have stronger gate drivers, because the falling edge pulls their gates
* along through the channel. With an inv_1 on bit 4 the step into code 16 went negative at
* ff_1v26_m40C, and with the earlier, weaker drivers the step into code 8 was 0.12 ps larger.
xtrim0 trimb0 trim0 vdd vss sg13g2_inv_1
xtrim1 trimb1 trim1 vdd vss sg13g2_inv_1
xtrim2 trimb2 trim2 vdd vss sg13g2_inv_2
xtrim3 trimb3 trim3 vdd vss sg13g2_inv_4
xtrim4 trimb4 trim4 vdd vss sg13g2_inv_8
xmt0 fb_trim trimb0 fb_trim vdd sg13_lv_pmos w=0.15u l=0.72u ng=1 ad=0.026p as=0.026p pd=0.83u ps=0.83u  ; unit, about 2.7 ps
xmt1 fb_trim trimb1 fb_trim vdd sg13_lv_pmos w=0.3u l=0.72u ng=2 ad=0.052p as=0.052p pd=1.66u ps=1.66u
xmt2 fb_trim trimb2 fb_trim vdd sg13_lv_pmos w=0.6u l=0.72u ng=4 ad=0.104p as=0.104p pd=3.32u ps=3.32u
xmt3 fb_trim trimb3 fb_trim vdd sg13_lv_pmos w=1.2u l=0.72u ng=8 ad=0.208p as=0.208p pd=6.64u ps=6.64u
xmt4 fb_trim trimb4 fb_trim vdd sg13_lv_pmos w=2.4u l=0.72u ng=16 ad=0.416p as=0.416p pd=13.3u ps=13.3u

* STROBE PATH
* The last inverter is weak on purpose. Its delay into the tail and precharge gates sets the
* offset at code 16, and 0.02/0.04 um more width moves it by 0.8 to 1.8 ps over the corners.
xmclk1_n clk_1 clk vss vss sg13_lv_nmos w=3u l=0.13u ng=3 ad=0.51p as=0.51p pd=5.04u ps=5.04u
xmclk1_p clk_1 clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=1.02p as=1.02p pd=10.1u ps=10.1u
xrclk clk_1 clk_trim vss rppd w=0.5u l=4.6u b=0
xmrep_on clk_trim vss clk_trim vdd sg13_lv_pmos w=2.4u l=0.72u ng=16 ad=0.416p as=0.416p pd=13.3u ps=13.3u  ; bit 4 set
xmrep_off clk_trim vdd clk_trim vdd sg13_lv_pmos w=2.25u l=0.72u ng=15 ad=0.39p as=0.39p pd=12.4u ps=12.4u  ; bits 0 to 3 clear
xmclk2_n clk_i clk_trim vss vss sg13_lv_nmos w=0.62u l=0.13u ng=1 ad=0.105p as=0.105p pd=1.03u ps=1.03u
xmclk2_p clk_i clk_trim vdd vdd sg13_lv_pmos w=1.24u l=0.13u ng=1 ad=0.211p as=0.211p pd=2.06u ps=2.06u

* STRONGARM
xmtail tail clk_i vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=1.02p as=1.36p pd=8.04u ps=10.72u
xmin_p drain_p fb_i tail vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u
xmin_n drain_n dn tail vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.68p as=1.02p pd=5.36u ps=8.04u
xmlatn_p sense_p sense_n drain_p vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmlatn_n sense_n sense_p drain_n vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xmlatp_p sense_p sense_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u
xmlatp_n sense_n sense_p vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u

* PRECHARGE
xmpre_sp sense_p clk_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpre_sn sense_n clk_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpre_drp drain_p clk_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmpre_drn drain_n clk_i vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* SR LATCH
* sense_p falls when dp wins and sets q. Both outputs sit high during precharge, so q holds.
xnand_q q sense_p qb vdd vss sg13g2_nand2_1
xnand_qb qb sense_n q vdd vss sg13g2_nand2_1

* WIRING
xcw_clk clk vss cparasitic c=5f
xcw_clk_trim clk_trim vss cparasitic c=3f
xcw_clk_i clk_i vss cparasitic c=2f
xcw_dp dp vss cparasitic c=5f
xcw_fb_trim fb_trim vss cparasitic c=3f
xcw_fb_i fb_i vss cparasitic c=2f
xcw_q q vss cparasitic c=5f
xcw_qb qb vss cparasitic c=5f
.ends hydex_sampler
