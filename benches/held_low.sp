* betony AC response, low range, code held
* ----------------------------------------------------------------------------
* held_low.sp   AC at a held code, no calibration transient
* ----------------------------------------------------------------------------
.include ac_low.inc
.param held_code=31
.end
