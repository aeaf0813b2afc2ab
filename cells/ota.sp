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
* pmos unit 20u/1u at 25 uA, near weak inversion so the tail keeps headroom.
* Every pmos and most nmos are drawn in 20u fingers, one extracted device each.
xmb1  ib   ib   vdd  vdd  sg13_lv_pmos w=20u  l=1u    ng=1  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u

* Cascoded diode for vbn, two 7.5u/2u fingers at the sinks' density. Every
* device of the sink mirror is drawn in the sinks' own finger width, because
* the narrow-width dependence of the model otherwise moves the mirror ratio
* over the corners. Its cascode runs at the fold cascodes' current density,
* so nbr sits at the fold node's level and the sinks copy it in both ranges.
* Its source, two 9.5u/1u fingers, sets the fixed sinks' share of the
* fold current and with it the output common mode: 2 x 10u gave -0.6 to
* +9.9 mV over the corners, 2 x 9.5u -4.9 to +5.6 mV, and one 20u finger
* -20.2 to -12.3 mV (ota bench, schematic).
xmb2  vbn  ib   vdd  vdd  sg13_lv_pmos w=19u  l=1u    ng=2  as=3.2p  ad=3.6p  ps=21.2u pd=0.76u
xmb3  vbn  vbnc nbr  vss  sg13_lv_nmos w=20u  l=0.25u ng=1  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
xmb4  nbr  vbn  vss  vss  sg13_lv_nmos w=15u  l=2u    ng=2  as=5.1p  ad=2.85p ps=31.4u  pd=0.76u

* NMOS cascode gate. The fold node sits near 0.22 V, above the sinks' Vdsat
* of 0.17 V, and leaves the cascode 0.27 V under x1 (tt, high range). A
* 1u/1.5u diode lifted the fold node at fast_hot until the cascode reached
* triode under x1 and the gain fell to 48.5 dB. The diode is 1.75u wide
* for the gain at fast_hot: 61.6 dB against 60.6 dB at 1.5u and 60.4 dB at
* 2u (ota bench, schematic).
xmb5  vbnc ib   vdd  vdd  sg13_lv_pmos w=20u  l=1u    ng=1  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
xmb6  vbnc vbnc vss  vss  sg13_lv_nmos w=1.75u l=1u  ng=1  as=0.6p  ad=0.6p  ps=4.18u pd=4.18u

* pmos cascode gate, its sink in two 7.5u/2u fingers like xmb4
xmb7  vbpc vbn  vss  vss  sg13_lv_nmos w=15u  l=2u    ng=2  as=5.1p  ad=2.85p ps=31.4u  pd=0.76u
xmb8  vbpc vbpc vdd  vdd  sg13_lv_pmos w=2u   l=1u    ng=1  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ============================================================================
* Input pair and tail
* ============================================================================
* Each pair well is tied to the tail, so the pair sees no body effect and
* keeps its tail above 100 mV at slow_cold. The tail is 8 units (200 uA).
* The pair is 24 fingers of 20u/0.5u a side, three times the old width: it
* runs deeper in weak inversion (gm 2.2 mS at 92 uA), which lowers every
* other device's share of noise and offset, and its own Pelgrom offset is
* 0.2 mV differential.
xmt   tail ib   vdd  vdd  sg13_lv_pmos w=160u l=1u    ng=8  as=36.4p ad=30.4p ps=83.6u pd=3.04u
xmi1  f1   inp  tail tail sg13_lv_pmos w=480u l=0.5u  ng=24 as=97.2p ad=91.2p ps=89.7u pd=9.12u
xmi2  f2   inn  tail tail sg13_lv_pmos w=480u l=0.5u  ng=24 as=97.2p ad=91.2p ps=89.7u pd=9.12u

* ============================================================================
* Folded cascode
* ============================================================================
* The sinks are 7.5u/2u fingers at 12.5 uA, 16 a side (200 uA, the tail
* current). At a fixed current their input-referred flicker falls with 1/L^2
* and their offset with 1/L, so L = 2u quarters their flicker power and
* halves their offset at about the old Vdsat. The fingers are 7.5u rather
* than 5u because 9 and 15 fingers a side cannot be split evenly over the
* two rows of the common-centroid array; the totals are unchanged.
*
* The fixed sink (75 uA, 6 fingers) is kept below the pmos load (100 uA).
* With the pair cut off by a high input common mode, x1 and x2 then rise and
* pull the outputs down, so the filter cannot latch with its outputs at vdd.
xmn1a f1   vbn   vss vss  sg13_lv_nmos w=45u  l=2u    ng=6  as=9.3p  ad=9.3p  ps=13.7u pd=13.7u
xmn1b f2   vbn   vss vss  sg13_lv_nmos w=45u  l=2u    ng=6  as=9.3p  ad=9.3p  ps=13.7u pd=13.7u
* cmfb sinks, 125 uA each, 10 fingers at the cmfb diode's density
xmn2a f1   vcmfb vss vss  sg13_lv_nmos w=75u  l=2u    ng=10 as=15p   ad=15p   ps=16u   pd=16u
xmn2b f2   vcmfb vss vss  sg13_lv_nmos w=75u  l=2u    ng=10 as=15p   ad=15p   ps=16u   pd=16u
* cascodes, 100 uA each, wide so that their Vdsat fits under x1 at fast_hot
xmnca x1   vbnc  f1  vss  sg13_lv_nmos w=80u  l=0.25u ng=4  as=21.2p ad=15.2p ps=82.1u pd=1.52u
xmncb x2   vbnc  f2  vss  sg13_lv_nmos w=80u  l=0.25u ng=4  as=21.2p ad=15.2p ps=82.1u pd=1.52u
xmpca x1   vbpc  p1  vdd  sg13_lv_pmos w=40u  l=0.25u ng=2  as=13.6p ad=7.6p  ps=81.4u pd=0.76u
xmpcb x2   vbpc  p2  vdd  sg13_lv_pmos w=40u  l=0.25u ng=2  as=13.6p ad=7.6p  ps=81.4u pd=0.76u
* pmos loads, 100 uA each, 8 fingers of 20u/2u: four times the old gate
* area at the same gm
xmp3a p1   ib    vdd vdd  sg13_lv_pmos w=160u l=2u    ng=8  as=36.4p ad=30.4p ps=83.6u pd=3.04u
xmp3b p2   ib    vdd vdd  sg13_lv_pmos w=160u l=2u    ng=8  as=36.4p ad=30.4p ps=83.6u pd=3.04u

* ============================================================================
* Output stage and compensation
* ============================================================================
* Second stage, 8 pmos fingers (330 uA at tt). The nmos is 20u wide, half
* the old width, so x1 sits 60 mV higher (0.42 V at fast_hot) and the fold
* cascode keeps its Vdsat there.
xmn5a outp x1    vss vss  sg13_lv_nmos w=20u  l=0.2u  ng=1  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
xmn5b outn x2    vss vss  sg13_lv_nmos w=20u  l=0.2u  ng=1  as=6.8p  ad=6.8p  ps=40.68u pd=40.68u
xmp5a outp ib    vdd vdd  sg13_lv_pmos w=160u l=0.5u  ng=8  as=36.4p ad=30.4p ps=83.6u pd=3.04u
xmp5b outn ib    vdd vdd  sg13_lv_pmos w=160u l=0.5u  ng=8  as=36.4p ad=30.4p ps=83.6u pd=3.04u

* Nulling resistor near 1.25 kOhm, above 1/gm2 in both ranges. On the drawn
* core with 18 um sense capacitors the least differential margin over the
* codes and ranges was 55.19 deg at fast_hot and 58.88 at slow_cold with
* 4.5u, and 55.59 and 56.81 deg with 4.6u (hand runs of the stability bench
* on copies of its extracted netlist).
xrza  x1   za   vss  rppd w=1u l=4.6u b=0
xrzb  x2   zb   vss  rppd w=1u l=4.6u b=0
* Miller capacitor of three 18u x 30u cmim units a side (about 2.45 pF),
* scaled with the pair's gm so that the gain-bandwidth in place stays near
* the 140 MHz that the filter's Q and corner were fitted to. At 5.4 pF the
* calibrated Q read 0.756 at tt, and at 2.0 pF the low range's margins fell
* to 52.2 and 47.1 deg at fast_hot (schematic).
xcca1 outp za   cap_cmim w=18u l=30u
xcca2 outp za   cap_cmim w=18u l=30u
xcca3 outp za   cap_cmim w=18u l=30u
xccb1 outn zb   cap_cmim w=18u l=30u
xccb2 outn zb   cap_cmim w=18u l=30u
xccb3 outn zb   cap_cmim w=18u l=30u

* ============================================================================
* Common-mode feedback
* ============================================================================
* 100 kOhm sense with 0.5 pF bypass. The wide CMFB pair puts about 1 pF of
* gate on scm, and against it the bypass forms a lag in the common-mode
* loop: with 0.3 pF the low range read 47.7 deg at fast_hot on the drawn
* core, 51.7 with 16u, 55.9 with 18u and 60.1 with 20u plates, while each
* step costs the outputs about 0.4 deg of differential margin.
xrsa  senp scm  vss  rppd w=0.5u l=190u b=0
xrsb  senn scm  vss  rppd w=0.5u l=190u b=0
xcsa  senp scm  cap_cmim w=18u l=18u
xcsb  senn scm  cap_cmim w=18u l=18u

* The cmfb sinks load vcmfb with about six times the old gate area. The
* diode runs at 200 uA (16 fingers of 7.5u, the sinks' density and finger
* width), 3.2 times the old current, so the vcmfb pole keeps the
* common-mode margin at 53.0 deg in the low range at fast_hot (schematic core). The pair is 10 fingers of 20u so that its gm keeps
* the output common mode within 8 mV of vcm at every corner.
xmct  ctail ib    vdd   vdd   sg13_lv_pmos w=320u  l=1u    ng=16 as=66.8p ad=60.8p ps=86.7u pd=6.08u
xmc1  vcmfb scm   ctail ctail sg13_lv_pmos w=200u  l=0.5u  ng=10 as=44p   ad=38p   ps=84.4u pd=3.8u
xmc2  cd2   vcm   ctail ctail sg13_lv_pmos w=200u  l=0.5u  ng=10 as=44p   ad=38p   ps=84.4u pd=3.8u
* diode and cascode at the sinks' and fold cascodes' current densities
xmcd1 ncd   vcmfb vss   vss   sg13_lv_nmos w=120u  l=2u    ng=16 as=25.1p ad=22.8p ps=36.7u pd=6.08u
xmcc1 vcmfb vbnc  ncd   vss   sg13_lv_nmos w=160u  l=0.25u ng=8  as=36.4p ad=30.4p ps=83.6u pd=3.04u
xmcd2 cd2   cd2   vss   vss   sg13_lv_nmos w=120u  l=2u    ng=16 as=25.1p ad=22.8p ps=36.7u pd=6.08u

.ends ota
