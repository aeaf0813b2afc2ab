* ----------------------------------------------------------------------------
* ladder.sp   vcm and calibration tap divider from vref
* ----------------------------------------------------------------------------

.subckt ladder vref cal vcm rlo rhi tlo thi vdd vss

* geometry
* rppd at tt is 260 ohm/sq over w + 12 nm plus 70e-6/w ohm of heads, and
* lengths are solved from that fit. The tap string is eight equal units, so
* every tap is a ratio of segments.
.param rhalf  = 200k
.param wvcm   = 0.5u
.param lvcm   = {(rhalf - 70e-6/wvcm)*(wvcm + 0.012e-6)/260}
.param runit  = 1160
.param wunit  = 6u
.param lunit  = {(runit - 70e-6/wunit)*(wunit + 0.012e-6)/260}
* The two middle units are 9.7 % long, which lifts the unloaded ramp drive
* against the threshold by 4.6 %. During a ramp R2 draws about 6.6 uA from
* rhi into rlo against 84 uA in the string, which lowers that ratio by 3.8 %
* (nodal solution of the loaded string). Both are ratios of rppd, so they
* track over corners. The comparator's lag at the ramp rate adds its own
* share, so the 9.7 % was set from the calibrated corner at tt, with R1 set
* for the dominant pole pair, rather than from these terms alone: 1.0005 MHz
* at tt, 0.9998 MHz at slow_cold and 0.9955 MHz at fast_hot (ac_high,
* extracted core). betony4 calibrates to the same code on the same ratio.
.param rmid   = {1.097*runit}
.param lmid   = {(rmid - 70e-6/wunit)*(wunit + 0.012e-6)/260}
.param s_dec  = {(sqrt(0.0256 + 6*2000) - 0.16)/3*1u}

* vcm string, 2 uA
xrv1 vref vcm vss rppd w={wvcm} l={lvcm} b=0
xrv2 vcm  vss vss rppd w={wvcm} l={lvcm} b=0
xcdec vcm vss cap_cmim w={s_dec} l={s_dec}

* tap string, on while cal = 1
xru1 vref    upper   vss rppd w={wunit} l={lunit} b=0
xru2 upper   thi     vss rppd w={wunit} l={lunit} b=0
xru3 thi     rhi     vss rppd w={wunit} l={lunit} b=0
xru4 rhi     middle  vss rppd w={wunit} l={lmid}  b=0
xru5 middle  rlo     vss rppd w={wunit} l={lmid}  b=0
xru6 rlo     tlo     vss rppd w={wunit} l={lunit} b=0
xru7 tlo     lower   vss rppd w={wunit} l={lunit} b=0
xru8 lower   foot    vss rppd w={wunit} l={lunit} b=0

* foot switch
* Its Ron lifts every tap by the same amount and scales rhi - rlo and
* thi - tlo alike, so their ratio holds. It is 9 to 11 ohm, 0.1% of the
* string, over corners (schematic, block run not kept).
xmfoot foot calbuf vss vss sg13_lv_nmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u

* cal buffer
xian calbar cal    vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiap calbar cal    vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xibn calbuf calbar vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xibp calbuf calbar vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends ladder
