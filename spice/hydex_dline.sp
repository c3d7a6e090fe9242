.subckt hydex_dline vdd vss in out code0 code1 code2 code3 code4 code5

* INPUT INVERTER
xmn_in mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u  ; its pull-down with the loads on mid sets the LSB
xmp_in mid in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u

* SWITCHED LOADS
* Bit k is 2^k unit fingers. A set bit pulls x low so that the gate capacitor on mid inverts.
* A clear bit holds x at vdd, where the channel cannot form, because a floating x would leave
* a delay that depends on how long the bit has been off.
xmc0 x0 mid x0 vss sg13_lv_nmos w=0.6u l=0.4u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  ; unit gate capacitor
xmn0 x0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmp0 x0 code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xmc1 x1 mid x1 vss sg13_lv_nmos w=1.2u l=0.4u ng=2 ad=0.408p as=0.408p pd=3.76u ps=3.76u
xmn1 x1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 ad=0.204p as=0.204p pd=2.56u ps=2.56u
xmp1 x1 code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=2 ad=0.204p as=0.204p pd=2.56u ps=2.56u
xmc2 x2 mid x2 vss sg13_lv_nmos w=2.4u l=0.4u ng=4 ad=0.816p as=0.816p pd=7.52u ps=7.52u
xmn2 x2 code2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4 ad=0.408p as=0.408p pd=5.12u ps=5.12u
xmp2 x2 code2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=4 ad=0.408p as=0.408p pd=5.12u ps=5.12u
xmc3 x3 mid x3 vss sg13_lv_nmos w=4.8u l=0.4u ng=8 ad=1.632p as=1.632p pd=15.04u ps=15.04u
xmn3 x3 code3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 ad=0.816p as=0.816p pd=10.24u ps=10.24u
xmp3 x3 code3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=8 ad=0.816p as=0.816p pd=10.24u ps=10.24u
xmc4 x4 mid x4 vss sg13_lv_nmos w=9.6u l=0.4u ng=16 ad=3.264p as=3.264p pd=30.08u ps=30.08u
xmn4 x4 code4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 ad=1.632p as=1.632p pd=20.48u ps=20.48u
xmp4 x4 code4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=16 ad=1.632p as=1.632p pd=20.48u ps=20.48u
xmc5 x5 mid x5 vss sg13_lv_nmos w=19.2u l=0.4u ng=32 ad=6.528p as=6.528p pd=60.16u ps=60.16u
xmn5 x5 code5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=32 ad=3.264p as=3.264p pd=40.96u ps=40.96u
xmp5 x5 code5 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=32 ad=3.264p as=3.264p pd=40.96u ps=40.96u

* OUTPUT INVERTER
xmn_out out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 ad=0.255p as=0.51p pd=2.18u ps=4.36u
xmp_out out mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.51p as=1.02p pd=3.68u ps=7.36u  ; sharp rising edge for the strobe

* WIRING
xcw_mid mid vss cparasitic c=5f
xcw_out out vss cparasitic c=15f
.ends hydex_dline
