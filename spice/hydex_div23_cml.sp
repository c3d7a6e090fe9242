.subckt hydex_div23_cml vdd vss inp inn outp outn modinp modinn modoutp modoutn p rst ibias load_length=7.4u

* BIAS
xmpd ibias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; diode for the 40 or 60 uA sink
xmpc nbias ibias vdd vdd sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmnd nbias nbias vss vss sg13_lv_nmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xcnb nbias vss cap_cmim w=6u l=6u

* clock common mode for the AC-coupled input
xrck1 vdd vck vss rppd w=0.5u l=38u b=0
xrck2 vck vss vss rppd w=0.5u l=76u b=0
xcck vck vss cap_cmim w=6u l=6u
xccp inp ckp cap_cmim w=12u l=12u  ; 216 fF against about 30 fF of clock gates
xccn inn ckn cap_cmim w=12u l=12u
xrbp vck ckp vss rppd w=0.5u l=19u b=0  ; 10 kohm, 2 ns with the coupling cap, so a start-up offset dies out quickly
xrbn vck ckn vss rppd w=0.5u l=19u b=0

* LOADS
* 2.1 kohm at the default length. The second cell runs at two thirds of the first cell's
* current on loads 1.25 times as long (hydex_div), so it keeps about 0.42 V of swing.

* PRESCALER MASTER, transparent while the clock is low, d = not(out) unless swallowing
* The swallow branch, 8u over the 16u program switch, wins over outn when both gates are high.
* It was 12u over 24u, and its gate load slowed modout too much at the slow corner.
xrl1p vdd mp vss rppd w=1u l={load_length} b=0
xrl1n vdd mn vss rppd w=1u l={load_length} b=0
xm1op mp outp t1 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm1on mn outn t1 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm1m mp modoutp sw1 vss sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xm1p sw1 p t1 vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u  ; program bit in series, wide so the branch keeps its share
xm1xp mp mn h1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1xn mn mp h1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1ct t1 ckn c1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1ch h1 ckp c1 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1t c1 nbias vss vss sg13_lv_nmos w=16u l=0.3u ad=5.44p as=5.44p pd=32.68u ps=32.68u  ; four times the diode
xm1z mp rst vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* PRESCALER SLAVE
xrl2p vdd outp vss rppd w=1u l={load_length} b=0
xrl2n vdd outn vss rppd w=1u l={load_length} b=0
xm2p outn mp t2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2n outp mn t2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2xp outp outn h2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2xn outn outp h2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2ct t2 ckp c2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2ch h2 ckn c2 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm2t c2 nbias vss vss sg13_lv_nmos w=16u l=0.3u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* END-OF-CYCLE MASTER, d = out unless modin is low
xrl3p vdd qp vss rppd w=1u l={load_length} b=0
xrl3n vdd qn vss rppd w=1u l={load_length} b=0
xm3op qn outp t3 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3on qp outn t3 vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xm3i qp modinn t3 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.7u ps=12.7u  ; twice the pair, on the previous cell's modout
xm3xp qp qn h3 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3xn qn qp h3 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3ct t3 ckn c3 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3ch h3 ckp c3 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm3t c3 nbias vss vss sg13_lv_nmos w=16u l=0.3u ad=5.44p as=5.44p pd=32.68u ps=32.68u
xm3z qp rst vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* END-OF-CYCLE SLAVE
xrl4p vdd modoutp vss rppd w=1u l={load_length} b=0
xrl4n vdd modoutn vss rppd w=1u l={load_length} b=0
xm4p modoutn qp t4 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4n modoutp qn t4 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4xp modoutp modoutn h4 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4xn modoutn modoutp h4 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4ct t4 ckp c4 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4ch h4 ckn c4 vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm4t c4 nbias vss vss sg13_lv_nmos w=16u l=0.3u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* WIRING
xcw_ckp ckp vss cparasitic c=3f
xcw_ckn ckn vss cparasitic c=3f
xcw_mp mp vss cparasitic c=2f
xcw_mn mn vss cparasitic c=2f
xcw_qp qp vss cparasitic c=2f
xcw_qn qn vss cparasitic c=2f
xcw_outp outp vss cparasitic c=5f
xcw_outn outn vss cparasitic c=5f
xcw_modoutp modoutp vss cparasitic c=4f
xcw_modoutn modoutn vss cparasitic c=4f
.ends hydex_div23_cml
