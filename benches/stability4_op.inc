* ----------------------------------------------------------------------------
* stability4_op.inc   operating point of the probed betony4, saved
* ----------------------------------------------------------------------------
.include stability4.inc

* 1 pS from every node to ground helps this run find the point; the probe
* run starts from it as a nodeset and solves its own without the 1 pS. At
* slow_cold, low range, Q code 00, code 32, the operating point fell back to
* a transient op without it (CI run of 7c5644a), and converged with it in
* a hand run of a copy of that deck, as did its probe run.
.option rshunt=1e12

.control
set num_threads=1
op
wrnodev operating_point.ic
.endc
