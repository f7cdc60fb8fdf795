detkick: detector reset kick against the code step, in the whole LO path
.include $ROOT/spice/consharm.spice

.param code=16 rsthigh={vdd}

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn b0 b1 b2 b3 b4 b5 rsts 0 0 cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

.include $ROOT/benches/include/code.inc

* DETECTOR RESET
* The SAR's det_rst, high for 50 ns every 150 ns; the strobe would rise 100 ns after it.
vrsts rsts 0 pulse(0 {rsthigh} 200n 100p 100p 50n 150n)

.control
set noaskquit
save v(xdut.pk) v(xdut.ref)

* RESET TOGGLING
* pk - ref at the strobe times of the last three bits.
tran 10p 1110n 0 10p
meas tran ta1 find v(xdut.pk) at=750n
meas tran ta2 find v(xdut.pk) at=900n
meas tran ta3 find v(xdut.pk) at=1050n
meas tran tb1 find v(xdut.ref) at=750n
meas tran tb2 find v(xdut.ref) at=900n
meas tran tb3 find v(xdut.ref) at=1050n
let toggle = ((ta1 - tb1) + (ta2 - tb2) + (ta3 - tb3)) / 3
set toggle = "$&toggle"

* RESET HELD LOW
alterparam rsthigh = 0
reset
tran 10p 1110n 0 10p
meas tran ha1 find v(xdut.pk) at=750n
meas tran ha2 find v(xdut.pk) at=900n
meas tran ha3 find v(xdut.pk) at=1050n
meas tran hb1 find v(xdut.ref) at=750n
meas tran hb2 find v(xdut.ref) at=900n
meas tran hb3 find v(xdut.ref) at=1050n
let held = ((ha1 - hb1) + (ha2 - hb2) + (ha3 - hb3)) / 3
let pk_held = (ha1 + ha2 + ha3) / 3
set held = "$&held"
set pk_held = "$&pk_held"

* CODE STEP
* One more code, reset held low.
alterparam code = 17
reset
tran 10p 1110n 0 10p
meas tran sa1 find v(xdut.pk) at=750n
meas tran sa2 find v(xdut.pk) at=900n
meas tran sa3 find v(xdut.pk) at=1050n
let pk_step = (sa1 + sa2 + sa3) / 3

let pk_ref_toggle_mv = $toggle * 1e3
let pk_ref_held_mv = $held * 1e3
let kick_mv = (($toggle) - ($held)) * 1e3
let det_step_mv = (($pk_held) - pk_step) * 1e3
let kick_over_step = abs(kick_mv / det_step_mv)
let pk_level_v = $pk_held
echo "pk_ref_toggle_mv = $&pk_ref_toggle_mv"
echo "pk_ref_held_mv = $&pk_ref_held_mv"
echo "kick_mv = $&kick_mv"
echo "det_step_mv = $&det_step_mv"
echo "kick_over_step = $&kick_over_step"
echo "pk_level_v = $&pk_level_v"
.endc
.end
