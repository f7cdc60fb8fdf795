detripple: LO ripple on the held detector nodes and at the comparator at a held code, in the SAR's timing
.include $ROOT/spice/consharm.spice

.param code=4

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn b0 b1 b2 b3 b4 b5 rsts stbs 0 cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

.include $ROOT/benches/include/code.inc

* RESET AND STROBE
* As the SAR drives them: one clock of reset, one of tracking, then the strobe clock, with
* the strobe about 20 degrees after ph0's rising edge.
vrsts rsts 0 pulse(0 {vdd} 300.1n 100p 100p 49.9n 150n)
vstbs stbs 0 pulse(0 {vdd} 400.1n 100p 100p 49.9n 150n)

.control
set noaskquit
save v(xdut.pk) v(xdut.ref) v(xdut.xcomp.gatep) v(xdut.xcomp.gaten) v(xdut.xcomp.pon) v(xdut.xcomp.pop)
tran 10p 1.0u 0 10p

* THE LAST LO PERIODS BEFORE THE FOURTH STROBE
let detector = v(xdut.pk) - v(xdut.ref)
let input = v(xdut.xcomp.gatep) - v(xdut.xcomp.gaten)
let preamp = v(xdut.xcomp.pon) - v(xdut.xcomp.pop)
meas tran detector_pp pp detector from=840n to=850n
meas tran detector_mean avg detector from=840n to=850n
meas tran input_pp pp input from=840n to=850n
meas tran input_mean avg input from=840n to=850n
meas tran preamp_pp pp preamp from=840n to=850n
meas tran preamp_mean avg preamp from=840n to=850n
let detector_ripple_mvpp = 1e3 * detector_pp
let input_ripple_mvpp = 1e3 * input_pp
let preamp_gain = abs(preamp_mean / input_mean)
let preamp_ripple_in_mvpp = 1e3 * preamp_pp / preamp_gain
let detector_mv = 1e3 * detector_mean
echo "detector_mv = $&detector_mv"
echo "detector_ripple_mvpp = $&detector_ripple_mvpp"
echo "input_ripple_mvpp = $&input_ripple_mvpp"
echo "preamp_ripple_in_mvpp = $&preamp_ripple_in_mvpp"
.endc
.end
