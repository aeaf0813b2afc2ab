* betony input-pair tail headroom, input common mode vcm + 50 mV
* ----------------------------------------------------------------------------
* headroom.sp   tail, fold node and x1 of each OTA, both ranges
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=0.2u t_release=1 vcm_in=0.45 range_a=1 range_b=0 t_range=4u

.control
set num_threads=1
* Nodes by their names in the extracted core, which is flat (x1/tail
* becomes x1_tail); run on the schematic core, these vectors do not exist.
save vdd xdut.xbiquad.xcore.x1_tail xdut.xbiquad.xcore.x2_tail
+ xdut.xbiquad.xcore.x1_f1 xdut.xbiquad.xcore.x2_f1
+ xdut.xbiquad.xcore.x1_x1 xdut.xbiquad.xcore.x2_x1
tran 2n 8u 0 10n

* tail source-drain voltage
let vsd1 = v(vdd) - xdut.xbiquad.xcore.x1_tail
let vsd2 = v(vdd) - xdut.xbiquad.xcore.x2_tail
meas tran ota1_high find vsd1 at=3.9u
meas tran ota2_high find vsd2 at=3.9u
meas tran ota1_low find vsd1 at=7.9u
meas tran ota2_low find vsd2 at=7.9u
let mv1h = 1e3 * ota1_high
let mv2h = 1e3 * ota2_high
let mv1l = 1e3 * ota1_low
let mv2l = 1e3 * ota2_low
echo "tail_vsd_mv = $&mv1h"
echo "tail_vsd_mv = $&mv2h"
echo "tail_vsd_mv = $&mv1l"
echo "tail_vsd_mv = $&mv2l"

* fold node, the sink's drain
let fold1 = 1e3 * xdut.xbiquad.xcore.x1_f1
let fold2 = 1e3 * xdut.xbiquad.xcore.x2_f1
meas tran fold1_high find fold1 at=3.9u
meas tran fold2_high find fold2 at=3.9u
meas tran fold1_low find fold1 at=7.9u
meas tran fold2_low find fold2 at=7.9u
echo "fold_mv = $&fold1_high"
echo "fold_mv = $&fold2_high"
echo "fold_mv = $&fold1_low"
echo "fold_mv = $&fold2_low"

* x1, the second stage's gate, which the fold cascode must stay under
let gate1 = 1e3 * xdut.xbiquad.xcore.x1_x1
let gate2 = 1e3 * xdut.xbiquad.xcore.x2_x1
meas tran gate1_high find gate1 at=3.9u
meas tran gate2_high find gate2 at=3.9u
meas tran gate1_low find gate1 at=7.9u
meas tran gate2_low find gate2 at=7.9u
echo "x1_mv = $&gate1_high"
echo "x1_mv = $&gate2_high"
echo "x1_mv = $&gate1_low"
echo "x1_mv = $&gate2_low"
.endc
.end
