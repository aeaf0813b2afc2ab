* betony AC response, high range, code held
* ----------------------------------------------------------------------------
* held_high.sp   AC at a held code, no calibration transient
* ----------------------------------------------------------------------------
.include ac_high.inc
.include held_code.inc
.end
