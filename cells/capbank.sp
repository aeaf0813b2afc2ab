* ----------------------------------------------------------------------------
* capbank.sp   integrating capacitor with 6-bit binary trim
* ----------------------------------------------------------------------------

.subckt capbank o v t0 t1 t2 t3 t4 t5 rnd vdd vss

* plate sides
* Square cap_cmim of side s gives 1.5 s^2 + 0.16 s fF (s in um), area plus
* the fringe term of the model, so each side below is solved for its value.
* cfix centres the calibrated codes in the bank. betony calibrates from
* code 5 (ff_wcs_hot) to 57 (ss_bcs_cold), and betony4 to the same codes at
* both ends (ac_high at every corner and crossing, betony4 at ff_wcs_hot and
* ss_bcs_cold, extracted core), inside the window of codes 5 to 58. The
* spare code is left at the top, where a code is the smaller share of C and
* mismatch spreads over more codes.
.param cfix   = 7980
.param cunit  = 84
.param s_fix  = {(sqrt(0.0256 + 6*cfix) - 0.16)/3*1u}
.param s_rnd  = {(sqrt(0.0256 + 3*cunit) - 0.16)/3*1u}
.param s_0    = {(sqrt(0.0256 + 6*cunit) - 0.16)/3*1u}
.param s_1    = {(sqrt(0.0256 + 12*cunit) - 0.16)/3*1u}
.param s_2    = {(sqrt(0.0256 + 24*cunit) - 0.16)/3*1u}
.param s_3    = {(sqrt(0.0256 + 48*cunit) - 0.16)/3*1u}
.param s_4    = {(sqrt(0.0256 + 96*cunit) - 0.16)/3*1u}
.param s_5    = {(sqrt(0.0256 + 192*cunit) - 0.16)/3*1u}

* fixed capacitor
* Bottom plates (MINUS) sit on the OTA output so that their substrate
* capacitance never loads the virtual ground.
xcfix v o cap_cmim w={s_fix} l={s_fix}

* wire loads
* Metal5 bottom plates over substrate and routing, both estimates.
cw_bottom o vss 65f
cw_v      v vss 10f

* ============================================================================
* trim units
* ============================================================================
* The select switch has 2 um of NMOS per 84 fF, so every unit has the same
* time constant, 84 ps at tt and 0.32 ns at slow_cold (schematic, block run not kept).
* With v near 0.40 V a PMOS would add only capacitance, so the select side is
* NMOS alone. The release gate only tracks the plate's own junction
* capacitance and stays small.

* rounding unit, 42 fF
xcrnd  prnd o cap_cmim w={s_rnd} l={s_rnd}
xmsrnd v    rndbuf prnd vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnrnd prnd rndbar o    vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmprnd prnd rndbuf o    vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiarnd rndbar rnd    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibrnd rndbar rnd    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xicrnd rndbuf rndbar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xidrnd rndbuf rndbar vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 0, 84 fF
xc0  p0 o cap_cmim w={s_0} l={s_0}
xms0 v  t0buf p0 vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn0 p0 t0bar o  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp0 p0 t0buf o  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xia0 t0bar t0    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib0 t0bar t0    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic0 t0buf t0bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xid0 t0buf t0bar vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 1, 168 fF
xc1  p1 o cap_cmim w={s_1} l={s_1}
xms1 v  t1buf p1 vss sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmn1 p1 t1bar o  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp1 p1 t1buf o  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xia1 t1bar t1    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib1 t1bar t1    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic1 t1buf t1bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xid1 t1buf t1bar vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 2, 336 fF
xc2  p2 o cap_cmim w={s_2} l={s_2}
xms2 v  t2buf p2 vss sg13_lv_nmos w=8u   l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmn2 p2 t2bar o  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp2 p2 t2buf o  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xia2 t2bar t2    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib2 t2bar t2    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic2 t2buf t2bar vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xid2 t2buf t2bar vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 3, 672 fF
xc3  p3 o cap_cmim w={s_3} l={s_3}
xms3 v  t3buf p3 vss sg13_lv_nmos w=16u  l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
xmn3 p3 t3bar o  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp3 p3 t3buf o  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xia3 t3bar t3    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib3 t3bar t3    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic3 t3buf t3bar vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xid3 t3buf t3bar vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bit 4, 1.344 pF
xc4  p4 o cap_cmim w={s_4} l={s_4}
xms4 v  t4buf p4 vss sg13_lv_nmos w=32u  l=0.13u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xmn4 p4 t4bar o  vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 p4 t4buf o  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xia4 t4bar t4    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xib4 t4bar t4    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic4 t4buf t4bar vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xid4 t4buf t4bar vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bit 5, 2.688 pF
xc5  p5 o cap_cmim w={s_5} l={s_5}
xms5 v  t5buf p5 vss sg13_lv_nmos w=64u  l=0.13u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u
xmn5 p5 t5bar o  vss sg13_lv_nmos w=2u   l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xmp5 p5 t5buf o  vdd sg13_lv_pmos w=2u   l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
xia5 t5bar t5    vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xib5 t5bar t5    vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xic5 t5buf t5bar vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xid5 t5buf t5bar vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends capbank
