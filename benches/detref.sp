detref: reference amplitude at rp/rn and the gate amplitude at the reset code
.include $ROOT/spice/consharm.spice

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
* Code 32, detector held.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn 0 0 0 0 0 vdd 0 0 0 cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

.control
set noaskquit
save v(xdut.rp) v(xdut.rn) v(xdut.gp) v(xdut.gn) v(xdut.pk) v(xdut.ref)
tran 10p 300n 100n 10p
linearize v(xdut.rp) v(xdut.rn) v(xdut.gp) v(xdut.gn) v(xdut.pk) v(xdut.ref)

* SPECTRAL LINES
* 40 whole LO periods after the gate and tap high-passes have settled.
let t = time
let refd = v(xdut.rp) - v(xdut.rn)
let lod = v(xdut.gp) - v(xdut.gn)
let w = 2 * pi * 200e6
let r1 = 2 * sqrt(mean(refd * cos(w * t))^2 + mean(refd * sin(w * t))^2)
let r3 = 2 * sqrt(mean(refd * cos(3 * w * t))^2 + mean(refd * sin(3 * w * t))^2)
let r7 = 2 * sqrt(mean(refd * cos(7 * w * t))^2 + mean(refd * sin(7 * w * t))^2)
let g1 = 2 * sqrt(mean(lod * cos(w * t))^2 + mean(lod * sin(w * t))^2)

let ref_amp_mvpp = 2 * r1 * 1e3
let ref_hd3_dbc = 20 * log10(r3 / r1)
let ref_hd7_dbc = 20 * log10(r7 / r1)
let gate_amp_mvpp = 2 * g1 * 1e3
let ref_level_v = mean(v(xdut.ref))
let pk_level_v = mean(v(xdut.pk))
echo "ref_amp_mvpp = $&ref_amp_mvpp"
echo "ref_hd3_dbc = $&ref_hd3_dbc"
echo "ref_hd7_dbc = $&ref_hd7_dbc"
echo "gate_amp_mvpp = $&gate_amp_mvpp"
echo "ref_level_v = $&ref_level_v"
echo "pk_level_v = $&pk_level_v"
.endc
.end
