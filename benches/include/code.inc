* ATTENUATOR CODE
* The parameter code drives the six bit lines b0 to b5 at the supply level.
vbit0 b0 0 {vdd*(code-2*floor(code/2))}
vbit1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vbit5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
