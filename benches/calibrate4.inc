* ----------------------------------------------------------------------------
* calibrate4.inc   power-up and calibration run of betony4
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture4.inc
.param t_ramp=0.2u t_release=0.5u

* ngspice's default reltol, as in calibrate.inc and for its reason
.option reltol=1e-3

.control
set num_threads=1
save vdd outp outn cal_done cal_error c0 c1 c2 c3 c4 c5
+ xdut.xbiquad.bpbp xdut.xbiquad.bpbn xdut.xbiquad.vcm
* 13 us and levels read at 12.9 us, after vcm has settled (calibrate.inc
* gives the reason)
tran 2n 13u 0 10n
meas tran vfull find v(vdd) at=0.4u
let t_read = 12.9u
.include readcode.inc

* mismatch-dependent levels, compared with the small-signal run
let out_diff = v(outp) - v(outn)
let bp_diff = xdut.xbiquad.bpbp - xdut.xbiquad.bpbn
meas tran out_end find out_diff at=$&t_read
meas tran bp_end find bp_diff at=$&t_read
meas tran vcm_end find xdut.xbiquad.vcm at=$&t_read
echo "code = $&code"
echo "cal_done = $&done"
echo "cal_error = $&error"
echo "check_out = $&out_end"
echo "check_bp = $&bp_end"
echo "check_vcm = $&vcm_end"
.endc
