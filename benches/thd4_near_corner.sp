* betony4 distortion, 0.5 Vpp differential at 300 kHz, high range
* ----------------------------------------------------------------------------
* thd4_near_corner.sp   tone near f0/3 through the loop selector
* ----------------------------------------------------------------------------
* Section A peaks near f0 at the Butterworth code, and its output reaches
* R2 of section B through the loop selector, whose on-resistance moves with
* the signal. Three whole periods of 300 kHz fill the 10 us FFT window.
.include ../cells/logic.sp
.include fixture4.inc
.param t_ramp=0.2u t_release=0.5u fin=300k vpp_diff=0.5 t_sine=11u

.include thd.inc
.end
