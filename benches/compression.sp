compression: Consharm with one tone swept in level, then a small tone under a blocker at 3 fLO + 10 MHz
.include $ROOT/spice/consharm.spice

* DEVICE UNDER TEST
* The detector is held and the comparator is never clocked.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn a0 a1 a2 a3 a4 a5 0 0 0 cmp consharm

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/ifload.inc

* RF SOURCE
* 50 ohm differential. The wanted tone is at fLO + 5 MHz and the blocker at 3 fLO + 10 MHz.
* The levels are set in the control block below.
vrfpw rpw 0 sin(0 0 205meg)
vrfpb rpb rpw sin(0 0 610meg)
vrfnw rnw 0 sin(0 0 205meg)
vrfnb rnb rnw sin(0 0 610meg)
rrfp rpb rfp 25
rrfn rnb rfn 25

* ATTENUATOR CODE
* Code 12, the code that the SAR lands on at tt.
va0 a0 0 0
va1 a1 0 0
va2 a2 0 {vdd}
va3 a3 0 {vdd}
va4 a4 0 0
va5 a5 0 0

.control
set noaskquit
save v(ifp) v(ifn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn)
set wr_singlescale
set wr_vecnames

* LEVEL SWEEP
* Available power from the 50 ohm source, dBm. Each run is written as compression_N.dat in
* this order, and benches/compression.py holds the same list. The last run adds a -20 dBm
* blocker to the first level.
set levels = ( -40 -30 -26 -22 -18 -40 )
set run = 0
foreach level $levels
  let emf = 0.5 * sqrt(0.4 * 10 ^ ($level / 10))
  let blocker = 0
  if $run = 5
    let blocker = 0.5 * sqrt(0.4 * 10 ^ (-20 / 10))
  end
  let emf_neg = -emf
  let blocker_neg = -blocker
  alter @vrfpw[sin] = [ 0 $&emf 205meg ]
  alter @vrfnw[sin] = [ 0 $&emf_neg 205meg ]
  alter @vrfpb[sin] = [ 0 $&blocker 610meg ]
  alter @vrfnb[sin] = [ 0 $&blocker_neg 610meg ]
  tran 20p 0.31u 0 20p
  let ifd = v(ifp) - v(ifn)
  let lod = v(xdut.gp) - v(xdut.gn)
  let rfd = v(rfp) - v(rfn)
  let xd = v(xdut.xp) - v(xdut.xn)
  wrdata compression_{$run}.dat ifd lod rfd xd
  destroy all
  let next = $run + 1
  set run = "$&next"
end
.endc
.end
