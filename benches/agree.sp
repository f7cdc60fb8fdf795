agree: Consharm at a fixed code and LO frequency where the quad's own HRR3 dominates, two tones
.include $ROOT/spice/consharm.spice
.options sparse rshunt=1e12

* The driver writes the code and LO frequency into the deck.
.param code=$FIXED_CODE

* DEVICE UNDER TEST
* The detector is held and the comparator is never clocked.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn b0 b1 b2 b3 b4 b5 0 0 0 cmp consharm

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/ifload.inc
.include $ROOT/benches/include/code.inc

* RF SOURCE
* The wanted tone at fLO + 5 MHz and the third harmonic's at 3 fLO + 10 MHz, each -30 dBm
* available from 50 ohm differential. With two tones no IM3 product lands on the 10 MHz bin.
vrfp1 rp1 0 sin(0 10m {lo_hz + 5e6})
vrfp3 rp3 rp1 sin(0 10m {3 * lo_hz + 10e6})
vrfn1 rn1 0 sin(0 -10m {lo_hz + 5e6})
vrfn3 rn3 rn1 sin(0 -10m {3 * lo_hz + 10e6})
rrfp rp3 rfp 25
rrfn rn3 rfn 25

.control
set noaskquit
alterparam lo_hz = $LO_HZ
reset
save v(ifp) v(ifn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn)
tran 20p 0.61u 0 20p
let ifd = v(ifp) - v(ifn)
let lod = v(xdut.gp) - v(xdut.gn)
let rfd = v(rfp) - v(rfn)
let xd = v(xdut.xp) - v(xdut.xn)
set wr_singlescale
set wr_vecnames
wrdata agree.dat ifd lod rfd xd
echo "done"
.endc
.end
