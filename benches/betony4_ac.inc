* ----------------------------------------------------------------------------
* betony4_ac.inc   every AC case of betony4 at the calibrated code
* ----------------------------------------------------------------------------
.include hold.inc
.include fixture4.inc
.param held_hi=1

* Each case's operating point is solved afresh after reset. At slow_cold,
* code 12, high range, Q code 10 failed dynamic and true gmin stepping and
* source stepping with the options of hold.inc, while codes 11 and 13
* passed; with 1 pS from every node to ground it converged, as it did with
* pivrel 1e-3 (hand runs of the small-signal deck of the CI run of 18168e8).
* At tt, code 33, it moved every section and cascade response by 1.1e-5 of
* its value at most and left the noise at 112.04 uVrms (hand run of the
* same deck against that CI run's).
.option rshunt=1e12

.control
set num_threads=1
op
let check_out = v(outp) - v(outn)
let check_bp = xdut.xbiquad.bpbp - xdut.xbiquad.bpbn
let check_vcm = xdut.xbiquad.vcm
echo "check_out = $&check_out"
echo "check_bp = $&check_bp"
echo "check_vcm = $&check_vcm"

* Both sections at each Q code, then the Butterworth pair, in each range.
* The mismatch of the run is kept across alterparam and reset.
foreach hi 1 0
  .include sections4.inc

  alterparam qa = 3
  alterparam qb = 1
  reset
  if $hi eq 1
    ac dec 40 1k 100meg
  else
    ac dec 40 100 10meg
  end
  let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
  wrdata cascade_{$hi}.txt h
end

* output noise, Butterworth pair, high range
alterparam held_hi = 1
alterparam qa = 3
alterparam qb = 1
reset
* The trailing 1 keeps each device's noise density, for the split by block.
* The integrated plot is the current one after the analysis and the
* densities the one before; their numbers depend on the plots made before.
noise v(outp,outn) vinp dec 20 1k 1meg 1
let vn_uvrms = 1e6 * onoise_total
echo "vn_uvrms = $&vn_uvrms"

* Each device's integrated noise in the integrated plot is wrong for the
* kit's compiled models (1.8e5 V for one MOS in a hand run), while their
* densities add up to the output's, so the split integrates the densities.
setplot previous
set wr_vecnames
set wr_singlescale
wrdata noise_density.txt all
.endc
