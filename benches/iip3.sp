iip3: Consharm with two tones at fLO + 6 and + 10 MHz, fixed attenuator code
.include $ROOT/spice/consharm.spice

* DEVICE UNDER TEST
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn a0 a1 a2 a3 a4 a5 0 0 0 cmp consharm

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* RF SOURCE
* Each tone is -20 dBm available from 50 ohm differential: 31.6 mV peak EMF a leg.
vrfp1 rp1 0 sin(0 31.6m 206meg)
vrfp2 rp2 rp1 sin(0 31.6m 210meg)
vrfn1 rn1 0 sin(0 -31.6m 206meg)
vrfn2 rn2 rn1 sin(0 -31.6m 210meg)
rrfp rp2 rfp 25
rrfn rn2 rfn 25

.include $ROOT/benches/include/ifload.inc

* ATTENUATOR CODE
* Code 15, the code that the chain calibrates to at tt, near 100 mVpp at the gates.
va0 a0 0 {vdd}
va1 a1 0 {vdd}
va2 a2 0 {vdd}
va3 a3 0 {vdd}
va4 a4 0 0
va5 a5 0 0

.control
save v(ifp) v(ifn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn)
tran 20p 0.61u 0 20p
let ifd = v(ifp) - v(ifn)
let lod = v(xdut.gp) - v(xdut.gn)
let rfd = v(rfp) - v(rfn)
let xd = v(xdut.xp) - v(xdut.xn)
set wr_singlescale
set wr_vecnames
wrdata iip3.dat ifd lod rfd xd
.endc
.end
