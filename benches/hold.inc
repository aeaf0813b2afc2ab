* ----------------------------------------------------------------------------
* hold.inc   logic outputs held in reset, for small-signal runs
* ----------------------------------------------------------------------------
* The state of cal_logic while rst_n is low and code_load is 1: loop closed,
* rounding unit in, code = code_in (held_code) and hi = range (held_hi).
* codebits comes from sources.inc.
.param held_code=32 held_hi=1

* Operating point of the extracted core. Pivots under 1% of their column are
* passed over: with the default 0.1%, the operating point at ff, 1.32 V, 85 C,
* passives wcs met a singular matrix at the nodes between the sense-resistor
* bars. Gmin is stepped down by 3 at a time, not 10: one mismatch sample at
* slow_cold failed gmin and source stepping with the default. With both, one
* tt sample of make mismatch still fails (doc/notes.rst, section 6).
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
