* ----------------------------------------------------------------------------
* hold.inc   logic outputs held in reset, for small-signal runs
* ----------------------------------------------------------------------------
* The state of cal_logic while rst_n is low and code_load is 1: loop closed,
* rounding unit in, code = code_in (held_code) and hi = range (held_hi).
.param held_code=32 held_hi=1

* 1 TOhm from every node to ground lets the operating point converge at
* slow_cold, where the comparator's floating gate plates leave the matrix
* nearly singular. It adds 1 pA per volt.
.option rshunt=1e12

.subckt logic clk rst_n range code_load dec ci0 ci1 ci2 ci3 ci4 ci5
+ c0 c1 c2 c3 c4 c5 rnd cal reset sample strobe hi cal_done cal_error vdd vss
vc0      c0        vss {vdd*(floor(held_code/1)-2*floor(held_code/2))}
vc1      c1        vss {vdd*(floor(held_code/2)-2*floor(held_code/4))}
vc2      c2        vss {vdd*(floor(held_code/4)-2*floor(held_code/8))}
vc3      c3        vss {vdd*(floor(held_code/8)-2*floor(held_code/16))}
vc4      c4        vss {vdd*(floor(held_code/16)-2*floor(held_code/32))}
vc5      c5        vss {vdd*(floor(held_code/32)-2*floor(held_code/64))}
vrnd     rnd       vss {vdd}
vhi      hi        vss {vdd*held_hi}
vcal     cal       vss 0
vreset   reset     vss 0
vsample  sample    vss 0
vstrobe  strobe    vss 0
vdone    cal_done  vss 0
verror   cal_error vss 0
.ends logic
