* ----------------------------------------------------------------------------
* system.inc   start-up, code and 100 kHz gain of the system run
* ----------------------------------------------------------------------------
.csparam fin={fin}
.csparam t_release={t_release}

.control
set num_threads=1
save vdd outp outn inp inn cal_done cal_error c0 c1 c2 c3 c4 c5
+ xdut.xbiquad.bpp xdut.xbiquad.bpn xdut.xbiquad.vcm
tran 2n 30u 0 10n

* supply at 90 %
let t_window = t_release - 50n
meas tran vfull find v(vdd) at=$&t_window
let v90 = 0.9 * vfull
meas tran t_supply when v(vdd)=$&v90 rise=1

* both common modes within 10 mV of the vcm tap before rst_n rises
* A common mode still outside 10 mV at the end of the window reads as the
* whole window, so that a dead or stuck OTA fails the row.
let cm1 = (xdut.xbiquad.bpp + xdut.xbiquad.bpn) / 2
let cm2 = (v(outp) + v(outn)) / 2
let e1 = abs(cm1 - xdut.xbiquad.vcm)
let e2 = abs(cm2 - xdut.xbiquad.vcm)
meas tran e1_end find e1 at=$&t_window
meas tran e2_end find e2 at=$&t_window
* A common mode that never left the 10 mV band has no falling crossing; its
* measure then fails and keeps the zero set here.
let t_cm = t_window
let t_cm1 = 0
let t_cm2 = 0
if e1_end lt 0.01
  if e2_end lt 0.01
    meas tran t_cm1 when e1=0.01 fall=last from=0 to=$&t_window
    meas tran t_cm2 when e2=0.01 fall=last from=0 to=$&t_window
    let t_cm = t_cm1
    if t_cm2 gt t_cm1
      let t_cm = t_cm2
    end
  end
end
let startup_us = 1e6 * (t_cm - t_supply)
* Common modes already within 10 mV when the supply reaches 90% have no
* start-up time left to wait: that reads as zero.
if startup_us lt 0
  let startup_us = 0
end

* gain at 100 kHz over one whole period
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let phase = 2 * pi * fin * time
let out_s = vd * sin(phase)
let out_c = vd * cos(phase)
let in_s = vi * sin(phase)
let in_c = vi * cos(phase)
meas tran out_si integ out_s from=20u to=30u
meas tran out_ci integ out_c from=20u to=30u
meas tran in_si integ in_s from=20u to=30u
meas tran in_ci integ in_c from=20u to=30u
let gain_db = 10 * log10((out_si^2 + out_ci^2) / (in_si^2 + in_ci^2))

let t_read = 29.9u
.include readcode.inc
echo "startup_us = $&startup_us"
echo "gain_db = $&gain_db"
echo "cal_done = $&done"
echo "cal_error = $&error"
echo "code = $&code"
.endc
