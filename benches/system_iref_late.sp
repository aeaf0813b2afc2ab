* betony system run with the bias current 5 us late
* ----------------------------------------------------------------------------
* system_iref_late.sp   power-up order broken, iref after rst_n
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=1u t_release=6u fin=100k vpp_diff=0.4 t_sine=16u t_iref=5u
.include system.inc
.end
