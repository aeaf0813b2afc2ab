* ----------------------------------------------------------------------------
* betony4_held.inc   section sweeps of betony4 at a held code
* ----------------------------------------------------------------------------
.include hold.inc
.include fixture4.inc

* The 1 pS of betony4_ac.inc, for the reason given there, so that both
* benches solve the same circuit at the same code
.option rshunt=1e12

* high range only
.control
set num_threads=1
set hi = 1
.include sections4.inc
.endc
