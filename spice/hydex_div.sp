.subckt hydex_div vdd vss inp inn fb p0 p1 p2 p3 rst i_cml1 i_cml2

* CML CELLS
xcell1 vdd vss inp inn out1p out1n mod2p mod2n mod1p mod1n p0 rst i_cml1 hydex_div23_cml
xcell2 vdd vss out1p out1n out2p out2n mod3p mod3n mod2p mod2n p1 rst i_cml2 hydex_div23_cml

* CONVERTERS
xtocmos vdd vss out2p out2n ck3 hydex_cml2cmos
xtocml vdd vss mod3 mod3p mod3n hydex_cmos2cml

* TSPC CELLS
xcell3 vdd vss ck3 out3 mod4 mod3 p2 rst hydex_div23_tspc
xcell4 vdd vss out3 fb vdd mod4 p3 rst hydex_div23_tspc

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
xcw_mod3 mod3 vss cparasitic c=6f
xcw_out3 out3 vss cparasitic c=4f
xcw_mod4 mod4 vss cparasitic c=4f
xcw_p0 p0 vss cparasitic c=10f
xcw_p1 p1 vss cparasitic c=10f
xcw_rst rst vss cparasitic c=20f
.ends hydex_div
