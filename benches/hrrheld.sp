hrrheld: Consharm downconverting the chain's four tones at a held attenuator code, no SAR
.include $ROOT/spice/consharm.spice

* The code that the SAR lands on at the corner is given with --at code=N.
.param code=12

* DEVICE UNDER TEST
* The detector is held and the comparator is never clocked.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn b0 b1 b2 b3 b4 b5 0 0 0 cmp consharm

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/rf4.inc
.include $ROOT/benches/include/ifload.inc
.include $ROOT/benches/include/code.inc

.control
save v(ifp) v(ifn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn)
tran 20p 0.61u 0 20p
let ifd = v(ifp) - v(ifn)
let lod = v(xdut.gp) - v(xdut.gn)
let rfd = v(rfp) - v(rfn)
let xd = v(xdut.xp) - v(xdut.xn)
set wr_singlescale
set wr_vecnames
wrdata hrrheld.dat ifd lod rfd xd
.endc
.end
