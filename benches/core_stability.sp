* betony core stability at held codes, AC only
* ----------------------------------------------------------------------------
* core_stability.sp   Tian probes at both OTAs, codes 0, 63 and 32
* ----------------------------------------------------------------------------
.include ../cells/resistor.sp
.include ../cells/capbank.sp
.include ../cells/switches.sp
.include ../cells/ladder.sp
.include ../cells/comparator.sp
.include stability.inc
.param held_code=32
.end
