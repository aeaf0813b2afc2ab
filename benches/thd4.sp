* betony4 distortion, 0.5 Vpp differential at 100 kHz, high range
* ----------------------------------------------------------------------------
* thd4.sp   calibrated Butterworth pair driven at full swing
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture4.inc
.param t_ramp=0.2u t_release=0.5u fin=100k vpp_diff=0.5 t_sine=11u

.include thd.inc
.end
