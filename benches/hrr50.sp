hrr50: Consharm with the LO attenuated to about 50 mVpp, four tones
.include $ROOT/spice/consharm.spice

* DEVICE UNDER TEST
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn a0 a1 a2 a3 a4 a5 0 0 0 cmp consharm

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

.include $ROOT/benches/include/rf4.inc
.include $ROOT/benches/include/ifload.inc

* ATTENUATOR CODE
* Code 50 gives about 50 mVpp at the gates at tt; fft.py prints the amplitude as lo_amp_mvpp.
va0 a0 0 0
va1 a1 0 {vdd}
va2 a2 0 0
va3 a3 0 0
va4 a4 0 {vdd}
va5 a5 0 {vdd}

.control
save v(ifp) v(ifn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn)
tran 20p 0.51u 0 20p
let ifd = v(ifp) - v(ifn)
let lod = v(xdut.gp) - v(xdut.gn)
let rfd = v(rfp) - v(rfn)
let xd = v(xdut.xp) - v(xdut.xn)
set wr_singlescale
set wr_vecnames
wrdata hrr50.dat ifd lod rfd xd
.endc
.end
