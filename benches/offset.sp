* ----------------------------------------------------------------------------
* offset.sp   comparator trip point and common-mode shift
* ----------------------------------------------------------------------------

* ============================================================================
* Sources
* ============================================================================
.param vcm_level = 0.4
.param th_half   = 0.2
.param t_sample  = 60n
.param t_strobe  = 80n
.param t_edge    = 75p

vsupply  vdd       0  {vdd}
vground  vss       0  0

* vcm tap and its decoupling
vvcm     vcm_src   0  {vcm_level}
r_vcm    vcm_src   vcm  100k
c_vcm    vcm       0    2p

* threshold taps, ladder source impedance
vthp     thp_src   0  {vcm_level + th_half}
vthn     thn_src   0  {vcm_level - th_half}
r_thp    thp_src   thp  1.5k
r_thn    thn_src   thn  1.5k

* integrator outputs, OTA output impedance and ADC load
voutp    outp_src  0  {vcm_level + th_half}
voutn    outn_src  0  {vcm_level - th_half}
r_outp   outp_src  outp 200
r_outn   outn_src  outn 200
c_outp   outp      0    2p
c_outn   outn      0    2p

* phases, one 50 MHz cycle of hold ahead of the strobe
vsample  sample_src 0 pwl(0 {vdd} {t_sample} {vdd} {t_sample + t_edge} 0)
vstrobe  strobe_src 0 pwl(0 0 {t_strobe} 0 {t_strobe + t_edge} {vdd})
r_sample sample_src sample 200
r_strobe strobe_src strobe 200
vcal     cal_src    0 {vdd}
r_cal    cal_src    cal 200

* ============================================================================
* Device under test and load
* ============================================================================
xdut outp outn thp thn vcm sample strobe cal dec vdd vss comparator

xm_loadn dec_load dec vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_loadp dec_load dec vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_dec   dec 0 5f   $ wire load estimate

.options method=gear reltol=1e-4

* ============================================================================
* Trip-point search
* ============================================================================
* The trip point is the differential input (outp - outn) - (thp - thn) at
* which dec changes, found by bisection. Each trial is a fresh transient from
* the sampling phase, so no decision carries over into the next one, and it
* counts only if dec has settled to a logic level at the end of the strobe
* cycle.
.control
set num_threads=1
option noinit
save v(dec)

let vcm_level = 0.4
let th_half = 0.2
let shifts = vector(3)
let shifts[0] = 0
let shifts[1] = 0.01
let shifts[2] = -0.01
let trips = vector(3)
let bad = 0
let vsupply = @vsupply[dc]
let low = -8e-3
let high = 8e-3
let steps = 13
let mid = 0
let vp = 0
let vn = 0
let last = 0
let level = 0
let i = 0

let k = 0
while k < 3
  if k > 0
    let low = trips[0] - 3e-3
    let high = trips[0] + 3e-3
    let steps = 11
  end
  let i = 0
  while i < steps
    let mid = (low + high) / 2
    let vp = vcm_level + shifts[k] + th_half + mid / 2
    let vn = vcm_level + shifts[k] - th_half - mid / 2
    alter voutp dc = $&vp
    alter voutn dc = $&vn
    tran 50p 100n 0 100p
    let last = length(v(dec)) - 1
    let level = v(dec)[last]
    destroy
    if level > 0.8 * vsupply
      let high = mid
    else
      if level < 0.2 * vsupply
        let low = mid
      else
        let bad = bad + 1
        let low = mid
      end
    end
    let i = i + 1
  end
  let trips[k] = (low + high) / 2
  if abs(trips[k] - trips[0]) > 2.9e-3
    let bad = bad + 1
  end
  if abs(trips[k]) > 7.9e-3
    let bad = bad + 1
  end
  let k = k + 1
end

let offset_mv = trips[0] * 1000
let shift_up = abs(trips[1] - trips[0]) * 1000
let shift_down = abs(trips[2] - trips[0]) * 1000
let offset_cm_shift_mv = shift_up
if shift_down > shift_up
  let offset_cm_shift_mv = shift_down
end
if bad > 0
  echo "error: $&bad trials ended without a logic level at dec"
else
  print offset_mv
  print offset_cm_shift_mv
end
.endc

.end
