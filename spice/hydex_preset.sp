.subckt hydex_preset vdd vss i_cp vcp preset tap0 tap1

* ENABLE
xpreinv presetb preset vdd vss sg13g2_inv_1

* STRING SOURCE
* 207 units of the pump's reference PMOS, with the gate on its diode. The drain switch
* turns the source off outside preset.
xps ps i_cp vdd vdd sg13_lv_pmos w=414u l=1u ng=207 ad=70.4p as=70.4p pd=849u ps=849u  ; span near 0.48 V, so the high tap clears vdd - 0.3 V at ss
xpsw ps presetb top vdd sg13_lv_pmos w=64u l=0.13u ng=16 ad=10.9p as=10.9p pd=131u ps=131u

* STRING
* Each half is fourteen rppd units of R1's width and half its length in parallel, so the
* span is the string current times R1/14 at every corner.
xrh0 top mid vss rppd w=2u l=45u b=0
xrh1 top mid vss rppd w=2u l=45u b=0
xrh2 top mid vss rppd w=2u l=45u b=0
xrh3 top mid vss rppd w=2u l=45u b=0
xrh4 top mid vss rppd w=2u l=45u b=0
xrh5 top mid vss rppd w=2u l=45u b=0
xrh6 top mid vss rppd w=2u l=45u b=0
xrh7 top mid vss rppd w=2u l=45u b=0
xrh8 top mid vss rppd w=2u l=45u b=0
xrh9 top mid vss rppd w=2u l=45u b=0
xrh10 top mid vss rppd w=2u l=45u b=0
xrh11 top mid vss rppd w=2u l=45u b=0
xrh12 top mid vss rppd w=2u l=45u b=0
xrh13 top mid vss rppd w=2u l=45u b=0
xrl0 mid bot vss rppd w=2u l=45u b=0
xrl1 mid bot vss rppd w=2u l=45u b=0
xrl2 mid bot vss rppd w=2u l=45u b=0
xrl3 mid bot vss rppd w=2u l=45u b=0
xrl4 mid bot vss rppd w=2u l=45u b=0
xrl5 mid bot vss rppd w=2u l=45u b=0
xrl6 mid bot vss rppd w=2u l=45u b=0
xrl7 mid bot vss rppd w=2u l=45u b=0
xrl8 mid bot vss rppd w=2u l=45u b=0
xrl9 mid bot vss rppd w=2u l=45u b=0
xrl10 mid bot vss rppd w=2u l=45u b=0
xrl11 mid bot vss rppd w=2u l=45u b=0
xrl12 mid bot vss rppd w=2u l=45u b=0
xrl13 mid bot vss rppd w=2u l=45u b=0

* MID REFERENCE
xrr1 rtop vref vss rppd w=0.5u l=190u b=0  ; 100 kohm
xrr2 vref rbot vss rppd w=0.5u l=190u b=0
xrsp rtop presetb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrsn rbot preset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* MID REGULATOR
* An NMOS pair compares mid with vdd/2 and sets the sink at the string's bottom, which
* takes whatever the source and the tap's load leave. The sink's ratio to the tail puts
* the pair near balance when it carries the string current.
xpt tsrc i_cp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u  ; 2 units
xpts tsrc presetb tdio vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xntd tdio tdio vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xntoff tdio presetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xntail tail tdio vss vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.36p as=1.36p pd=16.7u ps=16.7u
xna amid mid tail vss sg13_lv_nmos w=40u l=1u ng=8 ad=6.8p as=6.8p pd=81.4u ps=81.4u  ; weak inversion for the most gm
xnb aref vref tail vss sg13_lv_nmos w=40u l=1u ng=8 ad=6.8p as=6.8p pd=81.4u ps=81.4u
* The cross-coupled pair takes 0.4 of the diodes' conductance, which lifts the gain 1.7 times.
xpla amid amid vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xplb aref aref vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u
xpxa amid aref vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpxb aref amid vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpm gn amid vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ad=2.72p as=2.72p pd=32.7u ps=32.7u
xnd gn gn vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xnoff gn presetb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xns bot gn vss vss sg13_lv_nmos w=88u l=0.5u ng=22 ad=15p as=15p pd=180u ps=180u  ; 22 units
* With the high tap selected, C1 grounds the string's top and the loop keeps a gain of about 4
* up to its parasitic poles. The network on gn rolls it off and holds 60 degrees of margin
* in every tap's case.
xrgn gn gnz vss rppd w=2u l=7.5u b=0  ; 1 kohm
xcgn gnz vss cap_cmim w=36.5u l=36.5u  ; 2 pF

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
xshi_n top sel_hi vcp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xshi_p top sel_hib vcp vdd sg13_lv_pmos w=96u l=0.13u ng=24 ad=16.3p as=16.3p pd=196u ps=196u
xsmid_n mid sel_mid vcp vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=4.08p as=4.08p pd=49u ps=49u
xsmid_p mid sel_midb vcp vdd sg13_lv_pmos w=48u l=0.13u ng=12 ad=8.16p as=8.16p pd=98.1u ps=98.1u
xslo_n bot sel_lo vcp vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=5.44p pd=65.4u ps=65.4u
xslo_p bot sel_lob vcp vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.68p as=0.68p pd=8.7u ps=8.7u

* WIRING
xcw_vcp vcp vss cparasitic c=5f
xcw_top top vss cparasitic c=10f
xcw_mid mid vss cparasitic c=10f
xcw_bot bot vss cparasitic c=10f
xcw_gn gn vss cparasitic c=5f
xcw_icp i_cp vss cparasitic c=10f
.ends hydex_preset
