* betony AC response, low range, code held
* ----------------------------------------------------------------------------
* held_low.sp   AC at a held code, no calibration transient
* ----------------------------------------------------------------------------
.include ac_low.inc
.include held_code.inc
.end
