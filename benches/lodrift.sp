lodrift: LO amplitude at the gates at a held code, for supply and temperature moves after calibration
.include $ROOT/spice/consharm.spice

.param code=15

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn b0 b1 b2 b3 b4 b5 0 0 0 cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

.include $ROOT/benches/include/code.inc

.control
set noaskquit
save v(xdut.gp) v(xdut.gn) v(xdut.rp) v(xdut.rn)
foreach code 7 15 28
  alterparam code = $code
  reset
  ac lin 1 200e6 200e6
  let gate = 2e3 * abs(v(xdut.gp) - v(xdut.gn))
  let refer = 2e3 * abs(v(xdut.rp) - v(xdut.rn))
  echo "gate_c{$code}_mvpp = $&gate"
  echo "ref_c{$code}_mvpp = $&refer"
end
.endc
.end
