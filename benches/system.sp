* betony system bench: power-up, calibration, then a 100 kHz sine
* ----------------------------------------------------------------------------
* system.sp   whole IP from power-up, logic in the loop
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=1u t_release=6u fin=100k vpp_diff=0.4 t_sine=16u
.include system.inc
.end
