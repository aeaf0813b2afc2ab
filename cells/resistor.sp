* ----------------------------------------------------------------------------
* resistor.sp   range-switched rppd resistor, R plus 9R
* ----------------------------------------------------------------------------

.subckt resistor a b hi vdd vss params: rh=15.92k rl=159.2k

* segment geometry
* Lengths are solved from a fit to the tt model, 260 ohm/sq over w + 12 nm
* plus 70e-6/w ohm of heads, which lands both segments within 0.01% at tt
* (schematic, block run not kept). The 3 um high segment gives 0.12% sigma of R1/R
* over 30 seeds at tt and slow_cold (schematic, block run not kept).
.param whigh = 3u
.param wlow  = 1u
.param lhigh = {(rh - 70e-6/whigh)*(whigh + 0.012e-6)/260}
.param llow  = {(rl - rh - 70e-6/wlow)*(wlow + 0.012e-6)/260}

* switch geometry
* NMOS width scales with 1/rh, so Ron is the same fraction of every resistor
* and Q does not move with the switch corner. At 40 um it is 136 ohm, 0.78%
* of 17.3 kOhm, at slow_cold with the joint at 0.40 V (schematic, block run not kept).
.param wn    = {40u*15.92k/rh}
.param fn    = {wn/8}
.param wp    = {wn/4}

* resistor segments
xrhigh a j vss rppd w={whigh} l={lhigh} b=0
xrlow  j b vss rppd w={wlow}  l={llow}  b=0

* range gate
* The PMOS carries almost nothing with both ends at vcm. It is kept small and
* only helps at fast corners.
xmn j hibuf b vss sg13_lv_nmos w={wn} l=0.13u ng=8
+ as={fn*1.82u} ad={wn*0.19u} ps={10*fn + 3.64u} pd={8*fn + 3.04u}
xmp j hibar b vdd sg13_lv_pmos w={wp} l=0.13u ng=2
+ as={wp*0.34u} ad={wp*0.19u} ps={2*wp + 1.36u} pd={wp + 0.76u}

* control buffer
xi1n hibar hi    vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1p hibar hi    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n hibuf hibar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2p hibuf hibar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends resistor
