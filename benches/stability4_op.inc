* ----------------------------------------------------------------------------
* stability4_op.inc   operating point of the probed betony4, saved
* ----------------------------------------------------------------------------
.include stability4.inc

.control
set num_threads=1
op
wrnodev operating_point.ic
.endc
