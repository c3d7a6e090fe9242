.subckt hydex_div vdd vss inp inn fb p0 p1 p2 p3 rst i_cml1 i_cml2

* CML CELLS
xcell1 vdd vss inp inn out1p out1n mod2p mod2n mod1p mod1n pr0 rst i_cml1 hydex_div23_cml
xcell2 vdd vss out1p out1n out2p out2n mod3p mod3n mod2p mod2n pr1 rst i_cml2 hydex_div23_cml load_length=9.25u

* CONVERTERS
xtocmos vdd vss out2p out2n ck3 hydex_cml2cmos
xtocml vdd vss mod3r mod3p mod3n hydex_cmos2cml

* TSPC CELLS
xcell3 vdd vss ck3 out3 mod4 mod3 pr2 rst hydex_div23_tspc
xcell4 vdd vss out3 fb vdd mod4 pr3 rst hydex_div23_tspc

* MODULUS RETIMING
* Through the converters mod3 reached cell 2 about 0.67 ns after cell 2's output rose, and cell 2
* samples it two input periods after that rise (0.55 to 0.72 ns over the band). Taken on the falling
* edge of ck3 instead, it is sampled at cell 2's next falling output edge, a whole out2 period later.
xrstb rstb rst vdd vss sg13g2_inv_1
xck3b ck3b ck3 vdd vss sg13g2_inv_1
xmod3r mod3r ck3b mod3 rstb vdd vss sg13g2_dfrbpq_1

* RATIO RETIMING
* The words of one fb period are taken on the next fb rising edge, when every cell's sampling window
* has closed and the first of the next period (cell 3, about 8 input periods on) is still ahead.
* So the logic may move p at any time in the first half of the period, and each word
* divides the period after the one in which it was presented.
xfbk fbk fb vdd vss sg13g2_buf_1
xpr0 pq0 fbk p0 vdd vdd vss sg13g2_dfrbpq_1
xpr1 pq1 fbk p1 vdd vdd vss sg13g2_dfrbpq_1
xpr2 pr2 fbk p2 vdd vdd vss sg13g2_dfrbpq_1
xpr3 pr3 fbk p3 vdd vdd vss sg13g2_dfrbpq_1
* A fast edge on the 24 um swallow switch of a CML cell added swallows at 3.54 GHz, so the CML bits
* are slowed to about 0.9 ns. They are used at the end of the period.
xrpr0 pq0 pr0 vss rppd w=0.5u l=38u b=0  ; 20 kohm
xrpr1 pq1 pr1 vss rppd w=0.5u l=38u b=0

* WIRING
xcw_out1p out1p vss cparasitic c=8f
xcw_out1n out1n vss cparasitic c=8f
xcw_out2p out2p vss cparasitic c=6f
xcw_out2n out2n vss cparasitic c=6f
xcw_mod1p mod1p vss cparasitic c=2f
xcw_mod1n mod1n vss cparasitic c=2f
xcw_mod2p mod2p vss cparasitic c=6f
xcw_mod2n mod2n vss cparasitic c=6f
xcw_mod3p mod3p vss cparasitic c=6f
xcw_mod3n mod3n vss cparasitic c=6f
xcw_ck3 ck3 vss cparasitic c=6f
xcw_mod3 mod3 vss cparasitic c=3f
xcw_mod3r mod3r vss cparasitic c=4f
xcw_out3 out3 vss cparasitic c=4f
xcw_mod4 mod4 vss cparasitic c=4f
xcw_fbk fbk vss cparasitic c=6f
xcw_pq0 pq0 vss cparasitic c=2f
xcw_pq1 pq1 vss cparasitic c=2f
xcw_pr0 pr0 vss cparasitic c=10f
xcw_pr1 pr1 vss cparasitic c=10f
xcw_pr2 pr2 vss cparasitic c=4f
xcw_pr3 pr3 vss cparasitic c=4f
xcw_p0 p0 vss cparasitic c=4f
xcw_p1 p1 vss cparasitic c=4f
xcw_p2 p2 vss cparasitic c=4f
xcw_p3 p3 vss cparasitic c=4f
xcw_rst rst vss cparasitic c=20f
.ends hydex_div
