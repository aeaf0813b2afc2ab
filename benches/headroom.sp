* betony input-pair tail headroom, input common mode vcm + 50 mV
* ----------------------------------------------------------------------------
* headroom.sp   tail source-drain voltage of each OTA, both ranges
* ----------------------------------------------------------------------------
.include ../cells/logic.sp
.include fixture.inc
.param t_ramp=0.2u t_release=1 vcm_in=0.45 range_a=1 range_b=0 t_range=4u

.control
set num_threads=1
* Tail nodes by their names in the extracted core, which is flat (x1/tail
* becomes x1_tail); run on the schematic core, these vectors do not exist.
save vdd xdut.xbiquad.xcore.x1_tail xdut.xbiquad.xcore.x2_tail
tran 2n 8u 0 10n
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
.endc
.end
