* ----------------------------------------------------------------------------
* core.sp   two OTAs and their shared bias
* ----------------------------------------------------------------------------
.include ota.sp
.include bias.sp

* Sense pins are ports, so that a stability probe breaks each output with
* its own common-mode sense included.
.subckt core in1p in1n out1p out1n sen1p sen1n in2p in2n out2p out2n sen2p
+ sen2n vcm iref hi vdd vss
x1  in1p in1n out1p out1n sen1p sen1n vcm ib1 vdd vss ota
x2  in2p in2n out2p out2n sen2p sen2n vcm ib2 vdd vss ota
xb  iref hi ib1 ib2 vdd vss bias
.ends core
