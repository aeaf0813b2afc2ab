* ----------------------------------------------------------------------------
* stability_op.inc   operating point of the probed biquad, saved
* ----------------------------------------------------------------------------
.include stability.inc

.control
set num_threads=1
op
wrnodev operating_point.ic
.endc
