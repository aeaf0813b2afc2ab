* ----------------------------------------------------------------------------
* qresistor.sp   Q-programmable R1 of one section
* ----------------------------------------------------------------------------

.subckt qresistor bpp bpn sum1a sum1b hi q0 q1 vdd vss

* ============================================================================
* Branch values
* ============================================================================
* One branch per Q code (q1 q0). R1 = Q R, with R = 15.12 kOhm in the high
* range and 154.3 kOhm in the low range, less the lift in the dominant pole
* pair's Q that finite OTA bandwidth gives at that Q. Each lift is the mean
* of sections A and B in place in betony4, from the dominant-pair fits of
* the betony4 bench at tt (calibrated code 32, schematic core, OTA of
* 119 MHz): every branch of the earlier fit was divided by one plus the Q
* error read on it. A and B differ by 0.02 % of Q at most, so one value
* centres both. After the refit every section's Q lies within 0.05 % of its
* code's value in both ranges, in the same bench.
*                                               Q lift at Q R, high and low
.param rhigh0 = 7.4802k    rlow0 = 76.839k    $ Q 0.5000, +1.07 % and +0.40 %
.param rhigh1 = 8.0881k    rlow1 = 83.144k    $ Q 0.5412, +1.17 % and +0.44 %
.param rhigh2 = 10.527k    rlow2 = 108.50k    $ Q 0.7071, +1.56 % and +0.56 %
.param rhigh3 = 19.211k    rlow3 = 199.67k    $ Q 1.3066, +2.84 % and +0.97 %

* segment geometry, as in the resistor cell
.param whigh  = 3u
.param wlow   = 1u
.param lhigh0 = {(rhigh0 - 70e-6/whigh)*(whigh + 0.012e-6)/260}
.param lhigh1 = {(rhigh1 - 70e-6/whigh)*(whigh + 0.012e-6)/260}
.param lhigh2 = {(rhigh2 - 70e-6/whigh)*(whigh + 0.012e-6)/260}
.param lhigh3 = {(rhigh3 - 70e-6/whigh)*(whigh + 0.012e-6)/260}
.param llow0  = {(rlow0 - rhigh0 - 70e-6/wlow)*(wlow + 0.012e-6)/260}
.param llow1  = {(rlow1 - rhigh1 - 70e-6/wlow)*(wlow + 0.012e-6)/260}
.param llow2  = {(rlow2 - rhigh2 - 70e-6/wlow)*(wlow + 0.012e-6)/260}
.param llow3  = {(rlow3 - rhigh3 - 70e-6/wlow)*(wlow + 0.012e-6)/260}

* select gate geometry
* The high-range gate scales with 1/rhigh exactly as the resistor cell's
* range gate, so its Ron is the same fraction of R1 as of R2, R3 and R4 and
* Q holds over the switch corners. In the low range R2, R3 and R4 carry no
* switch, and the low-range gate is half as wide, about 0.15 % of R1 at
* slow_cold, for half the capacitance on the virtual ground. Against the
* resistor cell, R1/R of every branch moves by 0.12 % at most from tt to
* slow_cold and fast_hot in either range (schematic, block run not kept).
.param wnh0 = {40u*15.92k/rhigh0}
.param wnh1 = {40u*15.92k/rhigh1}
.param wnh2 = {40u*15.92k/rhigh2}
.param wnh3 = {40u*15.92k/rhigh3}
.param wnl0 = {wnh0/2}
.param wnl1 = {wnh1/2}
.param wnl2 = {wnh2/2}
.param wnl3 = {wnh3/2}

* ============================================================================
* Branches, positive half (bpp to sum1a)
* ============================================================================
* Each range has one gate in series, at the virtual ground: the high-range
* gate from the joint j to sum, the low-range gate from the far end k of the
* 9R segment to sum. An unselected branch carries no current, so it only
* hangs its segments and gate junctions on bp. Drains face the virtual
* ground.

* Q 0.5000
xrh0p bpp   jp0 vss rppd w={whigh} l={lhigh0} b=0
xrl0p jp0   kp0 vss rppd w={wlow}  l={llow0}  b=0
xmh0pn sum1a high0    jp0 vss sg13_lv_nmos w={wnh0}   l=0.13u ng=8
+ as={wnh0/8*1.82u} ad={wnh0*0.19u} ps={wnh0*10/8 + 3.64u} pd={wnh0 + 3.04u}
xmh0pp sum1a high0bar jp0 vdd sg13_lv_pmos w={wnh0/4} l=0.13u ng=2
+ as={wnh0/4*0.34u} ad={wnh0/4*0.19u} ps={wnh0/2 + 1.36u} pd={wnh0/4 + 0.76u}
xml0pn sum1a low0     kp0 vss sg13_lv_nmos w={wnl0}   l=0.13u ng=4
+ as={wnl0/4*1.06u} ad={wnl0/4*0.76u} ps={wnl0*6/4 + 2.12u} pd={wnl0 + 1.52u}
xml0pp sum1a low0bar  kp0 vdd sg13_lv_pmos w={wnl0/4} l=0.13u ng=2
+ as={wnl0/4*0.34u} ad={wnl0/4*0.19u} ps={wnl0/2 + 1.36u} pd={wnl0/4 + 0.76u}

* Q 0.5412
xrh1p bpp   jp1 vss rppd w={whigh} l={lhigh1} b=0
xrl1p jp1   kp1 vss rppd w={wlow}  l={llow1}  b=0
xmh1pn sum1a high1    jp1 vss sg13_lv_nmos w={wnh1}   l=0.13u ng=8
+ as={wnh1/8*1.82u} ad={wnh1*0.19u} ps={wnh1*10/8 + 3.64u} pd={wnh1 + 3.04u}
xmh1pp sum1a high1bar jp1 vdd sg13_lv_pmos w={wnh1/4} l=0.13u ng=2
+ as={wnh1/4*0.34u} ad={wnh1/4*0.19u} ps={wnh1/2 + 1.36u} pd={wnh1/4 + 0.76u}
xml1pn sum1a low1     kp1 vss sg13_lv_nmos w={wnl1}   l=0.13u ng=4
+ as={wnl1/4*1.06u} ad={wnl1/4*0.76u} ps={wnl1*6/4 + 2.12u} pd={wnl1 + 1.52u}
xml1pp sum1a low1bar  kp1 vdd sg13_lv_pmos w={wnl1/4} l=0.13u ng=2
+ as={wnl1/4*0.34u} ad={wnl1/4*0.19u} ps={wnl1/2 + 1.36u} pd={wnl1/4 + 0.76u}

* Q 0.7071
xrh2p bpp   jp2 vss rppd w={whigh} l={lhigh2} b=0
xrl2p jp2   kp2 vss rppd w={wlow}  l={llow2}  b=0
xmh2pn sum1a high2    jp2 vss sg13_lv_nmos w={wnh2}   l=0.13u ng=8
+ as={wnh2/8*1.82u} ad={wnh2*0.19u} ps={wnh2*10/8 + 3.64u} pd={wnh2 + 3.04u}
xmh2pp sum1a high2bar jp2 vdd sg13_lv_pmos w={wnh2/4} l=0.13u ng=2
+ as={wnh2/4*0.34u} ad={wnh2/4*0.19u} ps={wnh2/2 + 1.36u} pd={wnh2/4 + 0.76u}
xml2pn sum1a low2     kp2 vss sg13_lv_nmos w={wnl2}   l=0.13u ng=4
+ as={wnl2/4*1.06u} ad={wnl2/4*0.76u} ps={wnl2*6/4 + 2.12u} pd={wnl2 + 1.52u}
xml2pp sum1a low2bar  kp2 vdd sg13_lv_pmos w={wnl2/4} l=0.13u ng=2
+ as={wnl2/4*0.34u} ad={wnl2/4*0.19u} ps={wnl2/2 + 1.36u} pd={wnl2/4 + 0.76u}

* Q 1.3066
xrh3p bpp   jp3 vss rppd w={whigh} l={lhigh3} b=0
xrl3p jp3   kp3 vss rppd w={wlow}  l={llow3}  b=0
xmh3pn sum1a high3    jp3 vss sg13_lv_nmos w={wnh3}   l=0.13u ng=8
+ as={wnh3/8*1.82u} ad={wnh3*0.19u} ps={wnh3*10/8 + 3.64u} pd={wnh3 + 3.04u}
xmh3pp sum1a high3bar jp3 vdd sg13_lv_pmos w={wnh3/4} l=0.13u ng=2
+ as={wnh3/4*0.34u} ad={wnh3/4*0.19u} ps={wnh3/2 + 1.36u} pd={wnh3/4 + 0.76u}
xml3pn sum1a low3     kp3 vss sg13_lv_nmos w={wnl3}   l=0.13u ng=4
+ as={wnl3/4*1.06u} ad={wnl3/4*0.76u} ps={wnl3*6/4 + 2.12u} pd={wnl3 + 1.52u}
xml3pp sum1a low3bar  kp3 vdd sg13_lv_pmos w={wnl3/4} l=0.13u ng=2
+ as={wnl3/4*0.34u} ad={wnl3/4*0.19u} ps={wnl3/2 + 1.36u} pd={wnl3/4 + 0.76u}

* ============================================================================
* Branches, negative half (bpn to sum1b)
* ============================================================================

* Q 0.5000
xrh0n bpn   jn0 vss rppd w={whigh} l={lhigh0} b=0
xrl0n jn0   kn0 vss rppd w={wlow}  l={llow0}  b=0
xmh0nn sum1b high0    jn0 vss sg13_lv_nmos w={wnh0}   l=0.13u ng=8
+ as={wnh0/8*1.82u} ad={wnh0*0.19u} ps={wnh0*10/8 + 3.64u} pd={wnh0 + 3.04u}
xmh0np sum1b high0bar jn0 vdd sg13_lv_pmos w={wnh0/4} l=0.13u ng=2
+ as={wnh0/4*0.34u} ad={wnh0/4*0.19u} ps={wnh0/2 + 1.36u} pd={wnh0/4 + 0.76u}
xml0nn sum1b low0     kn0 vss sg13_lv_nmos w={wnl0}   l=0.13u ng=4
+ as={wnl0/4*1.06u} ad={wnl0/4*0.76u} ps={wnl0*6/4 + 2.12u} pd={wnl0 + 1.52u}
xml0np sum1b low0bar  kn0 vdd sg13_lv_pmos w={wnl0/4} l=0.13u ng=2
+ as={wnl0/4*0.34u} ad={wnl0/4*0.19u} ps={wnl0/2 + 1.36u} pd={wnl0/4 + 0.76u}

* Q 0.5412
xrh1n bpn   jn1 vss rppd w={whigh} l={lhigh1} b=0
xrl1n jn1   kn1 vss rppd w={wlow}  l={llow1}  b=0
xmh1nn sum1b high1    jn1 vss sg13_lv_nmos w={wnh1}   l=0.13u ng=8
+ as={wnh1/8*1.82u} ad={wnh1*0.19u} ps={wnh1*10/8 + 3.64u} pd={wnh1 + 3.04u}
xmh1np sum1b high1bar jn1 vdd sg13_lv_pmos w={wnh1/4} l=0.13u ng=2
+ as={wnh1/4*0.34u} ad={wnh1/4*0.19u} ps={wnh1/2 + 1.36u} pd={wnh1/4 + 0.76u}
xml1nn sum1b low1     kn1 vss sg13_lv_nmos w={wnl1}   l=0.13u ng=4
+ as={wnl1/4*1.06u} ad={wnl1/4*0.76u} ps={wnl1*6/4 + 2.12u} pd={wnl1 + 1.52u}
xml1np sum1b low1bar  kn1 vdd sg13_lv_pmos w={wnl1/4} l=0.13u ng=2
+ as={wnl1/4*0.34u} ad={wnl1/4*0.19u} ps={wnl1/2 + 1.36u} pd={wnl1/4 + 0.76u}

* Q 0.7071
xrh2n bpn   jn2 vss rppd w={whigh} l={lhigh2} b=0
xrl2n jn2   kn2 vss rppd w={wlow}  l={llow2}  b=0
xmh2nn sum1b high2    jn2 vss sg13_lv_nmos w={wnh2}   l=0.13u ng=8
+ as={wnh2/8*1.82u} ad={wnh2*0.19u} ps={wnh2*10/8 + 3.64u} pd={wnh2 + 3.04u}
xmh2np sum1b high2bar jn2 vdd sg13_lv_pmos w={wnh2/4} l=0.13u ng=2
+ as={wnh2/4*0.34u} ad={wnh2/4*0.19u} ps={wnh2/2 + 1.36u} pd={wnh2/4 + 0.76u}
xml2nn sum1b low2     kn2 vss sg13_lv_nmos w={wnl2}   l=0.13u ng=4
+ as={wnl2/4*1.06u} ad={wnl2/4*0.76u} ps={wnl2*6/4 + 2.12u} pd={wnl2 + 1.52u}
xml2np sum1b low2bar  kn2 vdd sg13_lv_pmos w={wnl2/4} l=0.13u ng=2
+ as={wnl2/4*0.34u} ad={wnl2/4*0.19u} ps={wnl2/2 + 1.36u} pd={wnl2/4 + 0.76u}

* Q 1.3066
xrh3n bpn   jn3 vss rppd w={whigh} l={lhigh3} b=0
xrl3n jn3   kn3 vss rppd w={wlow}  l={llow3}  b=0
xmh3nn sum1b high3    jn3 vss sg13_lv_nmos w={wnh3}   l=0.13u ng=8
+ as={wnh3/8*1.82u} ad={wnh3*0.19u} ps={wnh3*10/8 + 3.64u} pd={wnh3 + 3.04u}
xmh3np sum1b high3bar jn3 vdd sg13_lv_pmos w={wnh3/4} l=0.13u ng=2
+ as={wnh3/4*0.34u} ad={wnh3/4*0.19u} ps={wnh3/2 + 1.36u} pd={wnh3/4 + 0.76u}
xml3nn sum1b low3     kn3 vss sg13_lv_nmos w={wnl3}   l=0.13u ng=4
+ as={wnl3/4*1.06u} ad={wnl3/4*0.76u} ps={wnl3*6/4 + 2.12u} pd={wnl3 + 1.52u}
xml3np sum1b low3bar  kn3 vdd sg13_lv_pmos w={wnl3/4} l=0.13u ng=2
+ as={wnl3/4*0.34u} ad={wnl3/4*0.19u} ps={wnl3/2 + 1.36u} pd={wnl3/4 + 0.76u}

* ============================================================================
* Decoder, shared by both halves
* ============================================================================

* input buffers
xiq0n  q0bar q0    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiq0p  q0bar q0    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbq0n  q0buf q0bar vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbq0p  q0buf q0bar vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xiq1n  q1bar q1    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiq1p  q1bar q1    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbq1n  q1buf q1bar vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbq1p  q1buf q1bar vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xihin  hibar hi    vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xihip  hibar hi    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbhin  hibuf hibar vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbhip  hibuf hibar vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate drives
* Each control is a three-input NAND of the range and code levels, whose
* output drives the PMOS gates, and an inverter for the NMOS gates. The
* inverter drives up to 2 x 85 um of NMOS gate and settles within a few
* nanoseconds, while a Q or range change is static.

* branch 0, high range
xnh0a  high0bar  hibuf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh0b  high0bar  q1bar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh0c  high0bar  q0bar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh0a  high0bar  hibuf  h0s1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsh0b  h0s1      q1bar  h0s2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsh0c  h0s2      q0bar  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xih0n  high0     high0bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xih0p  high0     high0bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* branch 1, high range
xnh1a  high1bar  hibuf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh1b  high1bar  q1bar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh1c  high1bar  q0buf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh1a  high1bar  hibuf  h1s1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsh1b  h1s1      q1bar  h1s2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsh1c  h1s2      q0buf  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xih1n  high1     high1bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xih1p  high1     high1bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* branch 2, high range
xnh2a  high2bar  hibuf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh2b  high2bar  q1buf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh2c  high2bar  q0bar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh2a  high2bar  hibuf  h2s1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsh2b  h2s1      q1buf  h2s2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsh2c  h2s2      q0bar  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xih2n  high2     high2bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xih2p  high2     high2bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* branch 3, high range
xnh3a  high3bar  hibuf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh3b  high3bar  q1buf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnh3c  high3bar  q0buf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh3a  high3bar  hibuf  h3s1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsh3b  h3s1      q1buf  h3s2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsh3c  h3s2      q0buf  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xih3n  high3     high3bar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xih3p  high3     high3bar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* branch 0, low range
xnl0a  low0bar   hibar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl0b  low0bar   q1bar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl0c  low0bar   q0bar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl0a  low0bar   hibar  l0s1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsl0b  l0s1      q1bar  l0s2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsl0c  l0s2      q0bar  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xil0n  low0      low0bar  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xil0p  low0      low0bar  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* branch 1, low range
xnl1a  low1bar   hibar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl1b  low1bar   q1bar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl1c  low1bar   q0buf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl1a  low1bar   hibar  l1s1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsl1b  l1s1      q1bar  l1s2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsl1c  l1s2      q0buf  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xil1n  low1      low1bar  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xil1p  low1      low1bar  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* branch 2, low range
xnl2a  low2bar   hibar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl2b  low2bar   q1buf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl2c  low2bar   q0bar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl2a  low2bar   hibar  l2s1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsl2b  l2s1      q1buf  l2s2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsl2c  l2s2      q0bar  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xil2n  low2      low2bar  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xil2p  low2      low2bar  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* branch 3, low range
xnl3a  low3bar   hibar  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl3b  low3bar   q1buf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnl3c  low3bar   q0buf  vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl3a  low3bar   hibar  l3s1  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsl3b  l3s1      q1buf  l3s2  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsl3c  l3s2      q0buf  vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xil3n  low3      low3bar  vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xil3p  low3      low3bar  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ============================================================================
* Wire load estimates
* ============================================================================
* bp and sum run along four branch pairs; every gate line crosses both halves
cwbpp   bpp   vss 10f
cwbpn   bpn   vss 10f
cws1a   sum1a vss 10f
cws1b   sum1b vss 10f
cwjp0   jp0   vss 3f
cwjp1   jp1   vss 3f
cwjp2   jp2   vss 3f
cwjp3   jp3   vss 3f
cwjn0   jn0   vss 3f
cwjn1   jn1   vss 3f
cwjn2   jn2   vss 3f
cwjn3   jn3   vss 3f
cwkp0   kp0   vss 3f
cwkp1   kp1   vss 3f
cwkp2   kp2   vss 3f
cwkp3   kp3   vss 3f
cwkn0   kn0   vss 3f
cwkn1   kn1   vss 3f
cwkn2   kn2   vss 3f
cwkn3   kn3   vss 3f
cwh0    high0    vss 20f
cwh1    high1    vss 20f
cwh2    high2    vss 20f
cwh3    high3    vss 20f
cwh0b   high0bar vss 20f
cwh1b   high1bar vss 20f
cwh2b   high2bar vss 20f
cwh3b   high3bar vss 20f
cwl0    low0     vss 20f
cwl1    low1     vss 20f
cwl2    low2     vss 20f
cwl3    low3     vss 20f
cwl0b   low0bar  vss 20f
cwl1b   low1bar  vss 20f
cwl2b   low2bar  vss 20f
cwl3b   low3bar  vss 20f
cwq0b   q0buf    vss 5f
cwq0n   q0bar    vss 5f
cwq1b   q1buf    vss 5f
cwq1n   q1bar    vss 5f
cwhib   hibuf    vss 5f
cwhin   hibar    vss 5f

.ends qresistor
