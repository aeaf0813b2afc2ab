* ----------------------------------------------------------------------------
* calibrate.inc   power-up and calibration run of a two-run bench
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=0.2u t_release=0.5u

* The calibration run only decides the code and settles the DC levels that
* the small-signal run checks, so it runs at ngspice's default reltol, not
* the configuration's 1e-4. In a hand run at tt on the extracted core, the
* code and those levels matched the 1e-4 run within 2e-10 V, in 15% less
* time.
.option reltol=1e-3

.control
set num_threads=1
save vdd outp outn cal_done cal_error c0 c1 c2 c3 c4 c5
+ xdut.xbiquad.bpp xdut.xbiquad.bpn xdut.xbiquad.vcm
* vcm sags with vref while the tap string runs and settles with a time
* constant of some 0.5 us once calibration ends. At 11.9 us it still sat up
* to 65 uV under the operating point's value in mismatch samples at
* slow_cold, over the 50 uV to which calibrated.py holds the two runs, so
* the levels are read 1 us later.
tran 2n 13u 0 10n
meas tran vfull find v(vdd) at=0.4u
let t_read = 12.9u
.include readcode.inc

* mismatch-dependent levels, compared with the small-signal run
let out_diff = v(outp) - v(outn)
let bp_diff = xdut.xbiquad.bpp - xdut.xbiquad.bpn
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
