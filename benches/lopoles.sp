lopoles: response of the LO path from the phases to the quad gates at codes 0 and 63
.include $ROOT/spice/consharm.spice

.param code=0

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

* model.ladder fits the two poles and the gate high-pass to each record.
save v(xdut.gp) v(xdut.gn)
foreach c 0 63
  alterparam code = $c
  reset
  ac dec 40 1e6 3e9
  let mag = abs(v(xdut.gp) - v(xdut.gn))
  wrdata lopoles_code{$c}.txt mag
end
.endc
.end
