* ----------------------------------------------------------------------------
* codebits.inc   logic levels of a 6-bit code
* ----------------------------------------------------------------------------
* bit 0 first
.subckt codebits b0 b1 b2 b3 b4 b5 vss params: value=0
vb0      b0      vss  {vdd*(floor(value/1)-2*floor(value/2))}
vb1      b1      vss  {vdd*(floor(value/2)-2*floor(value/4))}
vb2      b2      vss  {vdd*(floor(value/4)-2*floor(value/8))}
vb3      b3      vss  {vdd*(floor(value/8)-2*floor(value/16))}
vb4      b4      vss  {vdd*(floor(value/16)-2*floor(value/32))}
vb5      b5      vss  {vdd*(floor(value/32)-2*floor(value/64))}
.ends codebits
