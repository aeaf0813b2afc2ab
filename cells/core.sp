* ----------------------------------------------------------------------------
* core.sp   two OTAs and their shared bias
* ----------------------------------------------------------------------------
.subckt core in1p in1n out1p out1n in2p in2n out2p out2n vcm iref hi vdd vss

x1  in1p in1n out1p out1n out1p out1n vcm ib1 hi vdd vss ota
x2  in2p in2n out2p out2n out2p out2n vcm ib2 hi vdd vss ota
xb  iref hi ib1 ib2 vdd vss bias

.ends core
