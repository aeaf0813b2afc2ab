* ----------------------------------------------------------------------------
* calresistor.sp   calibration tap shunts of betony4
* ----------------------------------------------------------------------------
.subckt calresistor rlo rhi tlo thi vss

* Over a ramp of 16 clock periods the code sets R2 C in proportion to the
* ratio of the ramp drive (rhi - rlo) to the threshold (thi - tlo), and the
* ladder's ratio was set for betony's -3 dB corner at tt (0.995 MHz).
* betony's R1 is not predistorted, so its dominant pole pair has Q 0.692 at
* its calibrated code and its -3 dB corner lies 2.3 % under the pair's pole
* frequency (1.018 MHz, ac_high at tt, extracted core). betony4's R1
* branches put each section's dominant Q on its code's value, so its
* Butterworth corner lies at the pairs' pole frequency, and on betony's
* ratio it calibrated to 1.0166 MHz at tt against betony's 0.9948 (betony4
* and ac_high benches at tt in one CI run, extracted core).
*
* A shunt across each ladder unit between a drive tap and its threshold tap
* raises the drive against the threshold, so that R2 C lands higher. A
* rise of 2.2 % put betony4's corner where betony's lies (code 33 and
* 1.0012 MHz at tt, 12 at slow_cold), but raised the code at fast_hot from
* 57 to 61, one code under the 63 at which cal_error is set (CI run of
* 18168e8, shunts of 26.4 kOhm). The rise is 1.0 %, which leaves the
* slow_cold corner (1.0304 MHz on betony's ratio) and the fast_hot code
* about the same margin in mismatch sigmas (0.74 % of corner, about 1.3
* codes at fast_hot): some 2 % under the limit of 4 % and 3 codes under 63.
* The middle units are 2.415 kOhm, 2.243 kOhm with the ramp's load of two
* R2 paths (31.5 kOhm), and each outer unit is 1.16 kOhm. A ratio of
* 2.243/(2.243 + 2 x 1.1374) against 2.243/(2.243 + 2 x 1.160) needs
* 58.4 kOhm across each outer unit.
*
* Two tries moved the corner the other way, because each lowered the drive
* against the threshold: 345 ohm in series with each R2 during the ramp, and
* 52.3 kOhm across the middle units. The first gave code 28 and 1.0426 MHz
* at tt (betony4 bench, extracted core); the second was stopped at code 28.
*
* While cal = 0 the ladder's foot switch is off and the whole string sits at
* vref, so the shunts carry no current outside calibration. rppd like the
* ladder, so the ratio tracks over the resistor corners; 1 um wide, strips
* of about 230 um.
.param rshunt = 58.4k
.param wshunt = 1u
.param lshunt = {(rshunt - 70e-6/wshunt)*(wshunt + 0.012e-6)/260}

xrshi thi rhi vss rppd w={wshunt} l={lshunt} b=0
xrslo rlo tlo vss rppd w={wshunt} l={lshunt} b=0
.ends calresistor
