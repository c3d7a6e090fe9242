.subckt hydex_div23_tspc vdd vss ck out modin modout p rst

* CONTROL INPUTS
xmrstb_n rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmrstb_p rstb rst vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u

* NEXT-STATE LOGIC
* swallow_b low when s1 sees modin and p, so the next state is s2
xmswallow_na swallow_b s1 swallow_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmswallow_nb swallow_1 modin swallow_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmswallow_nc swallow_2 p vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmswallow_pa swallow_b s1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmswallow_pb swallow_b modin vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmswallow_pc swallow_b p vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
* s0 follows s2, the reset state and s1 without a swallow
xmnext0_na d_s0 s0b next0_1 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmnext0_nb next0_1 swallow_b next0_2 vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmnext0_nc next0_2 rstb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmnext0_pa d_s0 s0b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmnext0_pb d_s0 swallow_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmnext0_pc d_s0 rstb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
* mod follows s2, s1 with modin but no swallow, and the reset state with modin
xmnextm_na d_mod swallow_b nextm_1 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u  ; four-high stack, so wider than the nand3 devices
xmnextm_nb nextm_1 s0b nextm_2 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmnextm_nc nextm_2 modin nextm_3 vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmnextm_nd nextm_3 rstb vss vss sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmnextm_ne d_mod s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmnextm_pa nextm_4 swallow_b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmnextm_pb nextm_4 s0b vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmnextm_pc nextm_4 modin vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmnextm_pd nextm_4 rstb vdd vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u
xmnextm_pe d_mod s2 nextm_4 vdd sg13_lv_pmos w=0.9u l=0.13u ad=0.306p as=0.306p pd=2.48u ps=2.48u

* STATE FLOPS
* Each flop stores the complement of its d input at the rising clock edge.
* s0 is out, s1 the cycle after it, s2 the swallowed cycle, mod the modout pulse.
* s0 flop
xms0_pin s0_u d_s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; stacked under the clock device, so twice the input nmos
xms0_pck s0_x ck s0_u vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms0_nin s0_x d_s0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms0_ppre s0_y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms0_neval s0_y s0_x s0_v vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; two-high evaluate stack discharges y early in the clock high phase
xms0_nck s0_v ck vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms0_pout s0 s0_y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms0_nckout s0 ck s0_w vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; clock device on top, so the stack node stays low during precharge
xms0_nout s0_w s0_y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms0_prst s0_y rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; reset holds y high, so the output pmos stays off
xms0_nrst s0 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; clears the state also while the clock is stopped
* s1 flop, sized as s0
xms1_pin s1_u s0b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms1_pck s1_x ck s1_u vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms1_nin s1_x s0b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms1_ppre s1_y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms1_neval s1_y s1_x s1_v vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms1_nck s1_v ck vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms1_pout s1 s1_y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms1_nckout s1 ck s1_w vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms1_nout s1_w s1_y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms1_prst s1_y rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms1_nrst s1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* s2 flop, sized as s0
xms2_pin s2_u swallow_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms2_pck s2_x ck s2_u vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xms2_nin s2_x swallow_b vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms2_ppre s2_y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms2_neval s2_y s2_x s2_v vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms2_nck s2_v ck vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms2_pout s2 s2_y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms2_nckout s2 ck s2_w vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms2_nout s2_w s2_y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xms2_prst s2_y rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xms2_nrst s2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* mod flop, sized as s0
xmmod_pin mod_u d_mod vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmmod_pck mod_x ck mod_u vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmmod_nin mod_x d_mod vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmmod_ppre mod_y ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmmod_neval mod_y mod_x mod_v vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmmod_nck mod_v ck vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmmod_pout mod mod_y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmmod_nckout mod ck mod_w vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmmod_nout mod_w mod_y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmmod_prst mod_y rstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmmod_nrst mod rst vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* OUTPUT BUFFERS
xms0b_n s0b s0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; fans out to the out driver, s1 and both next-state gates
xms0b_p s0b s0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmout_n out s0b vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u  ; about 50 fF on fb from the PFD, sampler, logic and wire
xmout_p out s0b vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmmodb_n modb mod vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmmodb_p modb mod vdd vdd sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
xmmodout_n modout modb vss vss sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; hydex_cmos2cml input or the modin of cell 3
xmmodout_p modout modb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* WIRING, ESTIMATED
xcw_ck ck vss cparasitic c=6f
xcw_out out vss cparasitic c=4f
xcw_modout modout vss cparasitic c=3f
xcw_s0b s0b vss cparasitic c=2f
xcw_s0 s0 vss cparasitic c=1f
xcw_s1 s1 vss cparasitic c=2f
xcw_s2 s2 vss cparasitic c=1f
xcw_swallow_b swallow_b vss cparasitic c=1f
xcw_d_s0 d_s0 vss cparasitic c=1f
xcw_d_mod d_mod vss cparasitic c=1f
xcw_mod mod vss cparasitic c=1f
.ends hydex_div23_tspc
