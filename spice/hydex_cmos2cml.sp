.subckt hydex_cmos2cml vdd vss in outp outn

* INVERTERS
xmi1n inb in vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi1p inb in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2n buf inb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi2p buf inb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* LEVEL DIVIDERS
* A low inverter output pulls the CML node to vdd/3 * 2, the level of a CML cell's low output.
xrtp vdd outp vss rppd w=0.5u l=19u b=0  ; 10 kohm
xrbp outp buf vss rppd w=0.5u l=38u b=0  ; 20 kohm
xrtn vdd outn vss rppd w=0.5u l=19u b=0
xrbn outn inb vss rppd w=0.5u l=38u b=0

* WIRING
xcw_outp outp vss cparasitic c=4f
xcw_outn outn vss cparasitic c=4f
.ends hydex_cmos2cml
