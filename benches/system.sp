* betony system bench: power-up, calibration, then a 100 kHz sine
* ----------------------------------------------------------------------------
* system.sp   whole IP from power-up, logic in the loop
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=1u t_release=2u fin=100k vpp_diff=0.4 t_sine=12u
.csparam fin={fin}

.control
set num_threads=1
save vdd outp outn inp inn cal_done cal_error c0 c1 c2 c3 c4 c5
+ xdut.xbiquad.bpp xdut.xbiquad.bpn
tran 2n 36u 0 10n

* supply at 90 %, levels settled before rst_n rises
let t_settled = 1.95u
meas tran vfull find v(vdd) at=$&t_settled
let v90 = 0.9 * vfull
meas tran t_supply when v(vdd)=$&v90 rise=1

* both common modes within 10 mV of their settled value
let cm1 = (xdut.xbiquad.bpp + xdut.xbiquad.bpn) / 2
let cm2 = (v(outp) + v(outn)) / 2
meas tran cm1_final find cm1 at=$&t_settled
meas tran cm2_final find cm2 at=$&t_settled
let e1 = abs(cm1 - cm1_final)
let e2 = abs(cm2 - cm2_final)
meas tran t_cm1 when e1=0.01 fall=last from=0 to=$&t_settled
meas tran t_cm2 when e2=0.01 fall=last from=0 to=$&t_settled
let t_cm = t_cm1
if t_cm2 gt t_cm1
  let t_cm = t_cm2
end
let startup_us = 1e6 * (t_cm - t_supply)

* gain at 100 kHz over two whole periods
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let phase = 2 * pi * fin * time
let out_s = vd * sin(phase)
let out_c = vd * cos(phase)
let in_s = vi * sin(phase)
let in_c = vi * cos(phase)
meas tran out_si integ out_s from=16u to=36u
meas tran out_ci integ out_c from=16u to=36u
meas tran in_si integ in_s from=16u to=36u
meas tran in_ci integ in_c from=16u to=36u
let gain_db = 10 * log10((out_si^2 + out_ci^2) / (in_si^2 + in_ci^2))

let t_read = 35.9u
.include readcode.inc
echo "startup_us = $&startup_us"
echo "gain_db = $&gain_db"
echo "cal_done = $&done"
echo "cal_error = $&error"
echo "code = $&code"
.endc
.end
