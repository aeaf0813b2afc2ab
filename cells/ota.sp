* ----------------------------------------------------------------------------
* ota.sp   two-stage fully differential OTA
* ----------------------------------------------------------------------------
* ib: the bias block sinks the OTA bias current out of this pin
* senp, senn: common-mode sense inputs, tied to outp and outn outside the cell
* so that a stability probe can break the output with its sense included
.subckt ota inp inn outp outn senp senn vcm ib vdd vss

* ============================================================================
* Bias from ib
* ============================================================================
* pmos unit 20u/1u at 25 uA, near weak inversion so the tail keeps headroom
xmb1  ib   ib   vdd  vdd  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p  ad=3.8p  ps=41.4u pd=0.76u

* cascoded diode for vbn, nmos unit 5u/1u at 25 uA
xmb2  vbn  ib   vdd  vdd  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p  ad=3.8p  ps=41.4u pd=0.76u
xmb3  vbn  vbnc nbr  vss  sg13_lv_nmos w=5u   l=0.25u ng=1 as=1.7p  ad=1.7p  ps=10.7u pd=10.7u
xmb4  nbr  vbn  vss  vss  sg13_lv_nmos w=5u   l=1u   ng=1  as=1.7p  ad=1.7p  ps=10.7u pd=10.7u

* nmos cascode gate, long device sets the fold node near 0.2 V
xmb5  vbnc ib   vdd  vdd  sg13_lv_pmos w=20u  l=1u   ng=2  as=6.8p  ad=3.8p  ps=41.4u pd=0.76u
xmb6  vbnc vbnc vss  vss  sg13_lv_nmos w=1u   l=1u   ng=1  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pmos cascode gate
xmb7  vbpc vbn  vss  vss  sg13_lv_nmos w=5u   l=1u   ng=1  as=1.7p  ad=1.7p  ps=10.7u pd=10.7u
xmb8  vbpc vbpc vdd  vdd  sg13_lv_pmos w=2u   l=1u   ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Input pair and tail
* ============================================================================
* Each pair well is tied to the tail, so the pair sees no body effect and
* keeps its tail above 100 mV at slow_cold. The pair runs in weak inversion
* at 100 uA per side, and the tail is 8 units (200 uA).
xmt   tail ib   vdd  vdd  sg13_lv_pmos w=160u l=1u   ng=16 as=33.4p ad=30.4p ps=46.1u pd=6.08u
xmi1  f1   inp  tail tail sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=46.1u pd=6.08u
xmi2  f2   inn  tail tail sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=46.1u pd=6.08u

* ============================================================================
* Folded cascode
* ============================================================================
* The fixed sink (75 uA) is kept below the pmos load (100 uA). With the pair
* cut off by a high input common mode, x1 and x2 then rise and pull the
* outputs down, so the filter cannot latch with its outputs at vdd.
xmn1a f1   vbn   vss vss  sg13_lv_nmos w=15u  l=1u   ng=3  as=3.4p  ad=3.8p  ps=11.4u pd=1.52u
xmn1b f2   vbn   vss vss  sg13_lv_nmos w=15u  l=1u   ng=3  as=3.4p  ad=3.8p  ps=11.4u pd=1.52u
* cmfb sinks, 125 uA each, 2x the cmfb diode
xmn2a f1   vcmfb vss vss  sg13_lv_nmos w=25u  l=1u   ng=5  as=5.4p  ad=5.7p  ps=12.1u pd=2.28u
xmn2b f2   vcmfb vss vss  sg13_lv_nmos w=25u  l=1u   ng=5  as=5.4p  ad=5.7p  ps=12.1u pd=2.28u
* cascodes, 100 uA each
xmnca x1   vbnc  f1  vss  sg13_lv_nmos w=20u  l=0.25u ng=2 as=6.8p  ad=3.8p  ps=41.4u pd=0.76u
xmncb x2   vbnc  f2  vss  sg13_lv_nmos w=20u  l=0.25u ng=2 as=6.8p  ad=3.8p  ps=41.4u pd=0.76u
xmpca x1   vbpc  p1  vdd  sg13_lv_pmos w=40u  l=0.25u ng=4 as=10.6p ad=7.6p  ps=42u   pd=1.52u
xmpcb x2   vbpc  p2  vdd  sg13_lv_pmos w=40u  l=0.25u ng=4 as=10.6p ad=7.6p  ps=42u   pd=1.52u
* pmos loads, 4 units
xmp3a p1   ib    vdd vdd  sg13_lv_pmos w=80u  l=1u   ng=8  as=18.2p ad=15.2p ps=43.4u pd=3.04u
xmp3b p2   ib    vdd vdd  sg13_lv_pmos w=80u  l=1u   ng=8  as=18.2p ad=15.2p ps=43.4u pd=3.04u

* ============================================================================
* Output stage and compensation
* ============================================================================
* second stage, 16 pmos units (330 uA at tt, schematic, block run not kept)
xmn5a outp x1    vss vss  sg13_lv_nmos w=40u  l=0.2u ng=4  as=10.6p ad=7.6p  ps=42u   pd=1.52u
xmn5b outn x2    vss vss  sg13_lv_nmos w=40u  l=0.2u ng=4  as=10.6p ad=7.6p  ps=42u   pd=1.52u
xmp5a outp ib    vdd vdd  sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=46.1u pd=6.08u
xmp5b outn ib    vdd vdd  sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=46.1u pd=6.08u

* nulling resistor near 1.1 kOhm, above 1/gm2 in both ranges. At 800 ohm
* the extracted core lost about 4 deg of differential margin to its wiring,
* mostly at the fold nodes.
xrza  x1   za   vss  rppd w=1u l=4.1u b=0
xrzb  x2   zb   vss  rppd w=1u l=4.1u b=0
* 1.5 pF Miller capacitor, two units each: cap_cmim is drawn up to 30 um a
* side, and 2 x 16.52u x 30u keeps the 31.6 um square's carea and cperi
* capacitance within 0.1%
xcca1 outp za   cap_cmim w=16.52u l=30u
xcca2 outp za   cap_cmim w=16.52u l=30u
xccb1 outn zb   cap_cmim w=16.52u l=30u
xccb2 outn zb   cap_cmim w=16.52u l=30u

* ============================================================================
* Common-mode feedback
* ============================================================================
* 100 kOhm sense, 0.3 pF bypass adds lead in the cm loop
xrsa  senp scm  vss  rppd w=0.5u l=190u b=0
xrsb  senn scm  vss  rppd w=0.5u l=190u b=0
xcsa  senp scm  cap_cmim w=14.1u l=14.1u
xcsb  senn scm  cap_cmim w=14.1u l=14.1u

* Wide diodes at 62.5 uA keep the vcmfb pole well above the cm crossover.
xmct  ctail ib    vdd   vdd   sg13_lv_pmos w=100u  l=1u    ng=10 as=22p   ad=19p   ps=44.1u pd=3.8u
xmc1  vcmfb scm   ctail ctail sg13_lv_pmos w=50u   l=0.5u  ng=5  as=11p   ad=11.4p ps=22u   pd=2.28u
xmc2  cd2   vcm   ctail ctail sg13_lv_pmos w=50u   l=0.5u  ng=5  as=11p   ad=11.4p ps=22u   pd=2.28u
xmcd1 ncd   vcmfb vss   vss   sg13_lv_nmos w=12.5u l=1u    ng=2  as=4.25p ad=2.38p ps=26.4u pd=0.76u
xmcc1 vcmfb vbnc  ncd   vss   sg13_lv_nmos w=12.5u l=0.25u ng=2  as=4.25p ad=2.38p ps=26.4u pd=0.76u
xmcd2 cd2   cd2   vss   vss   sg13_lv_nmos w=12.5u l=1u    ng=2  as=4.25p ad=2.38p ps=26.4u pd=0.76u

.ends ota
