.subckt hydex_cmos2cml vdd vss in outp outn

* DRIVERS
* The modulus input of a CML cell is a single override device. Driven rail to rail it is fully off
* at 0 V, which a CML low level near 0.76 V at the slow corner was not, and the edge arrives about
* 0.15 ns sooner than through the former rppd dividers.
xmi1n inb in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi1p inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmonn outn in vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives the 9 um override
xmonp outn in vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmopn outp inb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmopp outp inb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRING
xcw_inb inb vss cparasitic c=1f
xcw_outp outp vss cparasitic c=4f
xcw_outn outn vss cparasitic c=4f
.ends hydex_cmos2cml
