* betony calibration from power-up, outputs and code traced
* ----------------------------------------------------------------------------
* calibration_trace.sp   calibration transient written out for a plot
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=0.2u t_release=0.5u

.control
set num_threads=1
save vdd outp outn c0 c1 c2 c3 c4 c5 cal_done cal_error
tran 2n 9.8u 0 10n
meas tran vfull find v(vdd) at=0.4u
let t_read = 9.7u
.include readcode.inc
echo "code = $&code"
echo "cal_done = $&done"
echo "cal_error = $&error"
let out_diff = v(outp) - v(outn)
let code_level = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5)) / vfull
linearize out_diff code_level
wrdata trace.txt out_diff code_level
.endc
.end
