* ----------------------------------------------------------------------------
* model_blocks.inc   resistor and capbank two-ports at the common mode
* ----------------------------------------------------------------------------
.include codebits.inc
.include hold.inc

vsupply  vdd 0 {vdd}

* code bits and range from the held logic state
xhold    0 0 0 0 dec 0 0 0 0 0 0 t0 t1 t2 t3 t4 t5 rnd cal reset sample
+        strobe hi cal_done cal_error vdd 0                       logic

* each port at vcm, driven at a, b held by a current probe
* R and R1 are typed with the values of their instances in section.sp and
* network.sp, the design's values, so that a slip there shows as a model error.
.param vport=0.4
xr       ra rb hi vdd 0 resistor rh=15.12k rl=154.3k
xr1      qa qb hi vdd 0 resistor rh=10.527k rl=108.50k
xc       co cv t0 t1 t2 t3 t4 t5 rnd vdd 0 capbank
vra      ra 0 dc {vport} ac 1
vrb      rb 0 dc {vport}
vqa      qa 0 dc {vport} ac 1
vqb      qb 0 dc {vport}
vcv      cv 0 dc {vport} ac 1
vco      co 0 dc {vport}

.control
set num_threads=1
foreach hi 1 0
  alterparam held_hi = $hi
  reset
  ac lin 3 0.5meg 1.5meg
  let yr_in = -i(vra)
  let yr_out = i(vrb)
  let yq_in = -i(vqa)
  let yq_out = i(vqb)
  let yc_in = -i(vcv)
  let yc_out = i(vco)
  wrdata blocks_{$hi}.txt yr_in yr_out yq_in yq_out yc_in yc_out
end
.endc
