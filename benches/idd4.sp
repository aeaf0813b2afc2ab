* betony4 supply current after calibration, both ranges
* ----------------------------------------------------------------------------
* idd4.sp   supply current of both sections in each range
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture4.inc
.param t_ramp=0.2u t_release=0.5u range_a=1 range_b=0 t_range=11u

.include idd.inc
.end
