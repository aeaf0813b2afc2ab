* ----------------------------------------------------------------------------
* sources.inc   bench supply, references and ADC load
* ----------------------------------------------------------------------------
* bench defaults, which a deck overrides after this include
.param t_ramp=1u t_iref=0

* supply and references, ramped in a transient and at full value in op
vsupply  supply  0    dc {vdd} pwl(0 0 {t_ramp} {vdd})
rsupply  supply  vdd  0.2
vvref    vref_s  0    dc 0.8 pwl(0 0 {t_ramp} 0.8)
rvref    vref_s  vref 100
iiref    0       iref dc 10u pwl(0 0 {t_iref+1n} 0 {t_iref+t_ramp} 10u)
riref    iref    0    20meg

* ADC sampling capacitors, 2 pF per side
xadcp    outp 0 cap_cmim w=36.51u l=36.51u
xadcn    outn 0 cap_cmim w=36.51u l=36.51u

* logic levels of a 6-bit code, bit 0 first
.subckt codebits b0 b1 b2 b3 b4 b5 vss params: value=0
vb0      b0      vss  {vdd*(floor(value/1)-2*floor(value/2))}
vb1      b1      vss  {vdd*(floor(value/2)-2*floor(value/4))}
vb2      b2      vss  {vdd*(floor(value/4)-2*floor(value/8))}
vb3      b3      vss  {vdd*(floor(value/8)-2*floor(value/16))}
vb4      b4      vss  {vdd*(floor(value/16)-2*floor(value/32))}
vb5      b5      vss  {vdd*(floor(value/32)-2*floor(value/64))}
.ends codebits
