* betony supply current after calibration, both ranges
* ----------------------------------------------------------------------------
* idd.sp   supply current in each range from a transient
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=0.2u t_release=0.5u range_a=1 range_b=0 t_range=11u

.include idd.inc
.end
