* ----------------------------------------------------------------------------
* calresistor.sp   calibration tap shunts of betony4
* ----------------------------------------------------------------------------
.subckt calresistor rlo rhi tlo thi vss

* Over a ramp of 16 clock periods the code sets R2 C in proportion to the
* ratio of the ramp drive (rhi - rlo) to the threshold (thi - tlo), and the
* ladder's ratio was set for betony's -3 dB corner at tt. betony's R1 is
* predistorted for the plain second-order fit, so its dominant pole pair has
* Q 0.688 at its calibrated code and its -3 dB corner lies 2.7 % under the
* pair's pole frequency (1.0255 MHz, ac_high at tt, schematic core).
* betony4's R1 branches put each section's dominant Q on its code's value,
* so its Butterworth corner lies at the pairs' pole frequency.
*
* A shunt across each ladder unit between a drive tap and its threshold tap
* raises the drive against the threshold, so that R2 C lands higher. With
* the OTA of 119 MHz, a rise of 1.0 % (58.4 kOhm) left betony4 at code 32,
* where its refitted sections give about 1.008 MHz (from the Q errors of
* that run). The rise is now 1.8 %, one code step (0.81 %) more, so that
* the code moves by exactly one whatever its residue: code 33 and 1.0002
* MHz at tt against betony's code 30 and 0.9974 MHz (betony4 and ac_high
* benches at tt, schematic core).
* It costs about 1.2 codes at the top of the bank, which capbank.sp's fixed
* part takes back.
*
* The middle units are 2.415 kOhm, 2.243 kOhm with the ramp's load of two
* R2 paths (31.5 kOhm), and each outer unit is 1.16 kOhm. A ratio of
* 2.243/(2.243 + 2 x 1.1193) against 2.243/(2.243 + 2 x 1.160) needs
* 31.9 kOhm across each outer unit.
*
* Two tries moved the corner the other way, because each lowered the drive
* against the threshold: 345 ohm in series with each R2 during the ramp, and
* 52.3 kOhm across the middle units. The first gave code 28 and 1.0426 MHz
* at tt (betony4 bench, extracted core); the second was stopped at code 28.
*
* While cal = 0 the ladder's foot switch is off and the whole string sits at
* vref, so the shunts carry no current outside calibration. rppd like the
* ladder, so the ratio tracks over the resistor corners; 1 um wide, strips
* of about 124 um.
.param rshunt = 31.9k
.param wshunt = 1u
.param lshunt = {(rshunt - 70e-6/wshunt)*(wshunt + 0.012e-6)/260}

xrshi thi rhi vss rppd w={wshunt} l={lshunt} b=0
xrslo rlo tlo vss rppd w={wshunt} l={lshunt} b=0
.ends calresistor
