* ----------------------------------------------------------------------------
* sources.inc   bench supply, references and ADC load
* ----------------------------------------------------------------------------
* bench defaults, which a deck overrides after this include
.param t_ramp=1u t_iref=0 iref_dc=10u

* supply and references, ramped in a transient and at full value in op
vsupply  supply  0    dc {vdd} pwl(0 0 {t_ramp} {vdd})
rsupply  supply  vdd  0.2
vvref    vref_s  0    dc 0.8 pwl(0 0 {t_ramp} 0.8)
rvref    vref_s  vref 100
iiref    0       iref dc {iref_dc} pwl(0 0 {t_iref+1n} 0 {t_iref+t_ramp} {iref_dc})
riref    iref    0    20meg

* ADC sampling capacitors, 2 pF per side
xadcp    outp 0 cap_cmim w=36.51u l=36.51u
xadcn    outn 0 cap_cmim w=36.51u l=36.51u

.include codebits.inc
