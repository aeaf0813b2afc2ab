* ----------------------------------------------------------------------------
* hold.inc   logic outputs held in reset, for small-signal runs
* ----------------------------------------------------------------------------
* The state of cal_logic while rst_n is low and code_load is 1: loop closed,
* rounding unit in, code = code_in (held_code) and hi = range (held_hi).
* codebits comes from sources.inc.
.param held_code=32 held_hi=1

* Operating point of the extracted core. Pivots under 1% of their column are
* passed over, and gmin is stepped down by 3 at a time, not 10. With the
* defaults, the operating point failed at ff, 1.32 V, 85 C, passives wcs and
* for one slow_cold mismatch sample, when each sense resistor was still drawn
* as ten series bars (Design notes, section 6). The options were kept when
* the sense resistors became single devices.
.option pivrel=1e-2 gminfactor=3

.subckt logic clk rst_n range code_load dec ci0 ci1 ci2 ci3 ci4 ci5
+ c0 c1 c2 c3 c4 c5 rnd cal reset sample strobe hi cal_done cal_error vdd vss
xcode    c0 c1 c2 c3 c4 c5 vss codebits value={held_code}
vrnd     rnd       vss {vdd}
vhi      hi        vss {vdd*held_hi}
vcal     cal       vss 0
vreset   reset     vss 0
vsample  sample    vss 0
vstrobe  strobe    vss 0
vdone    cal_done  vss 0
verror   cal_error vss 0
.ends logic
