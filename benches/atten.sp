atten: attenuator transfer at 200 MHz against the code in the LO path, and switch HD3
.include $ROOT/spice/consharm.spice

.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

* LO PHASES
* As the shared phase sources (vdd/2 for the operating point, switching from 5 ns), with
* the square wave's fundamental as the AC stimulus.
vph0 s0 0 pwl(0 {vdd/2} 4.99n {vdd/2} 5n 0 5.06n {vdd} 7.5n {vdd} 7.56n 0 10n 0) r=5n td=0 ac {0.6366*vdd} 0
vph1 s1 0 pwl(0 {vdd/2} 4.99n {vdd/2} 5n 0 5.06n {vdd} 7.5n {vdd} 7.56n 0 10n 0) r=5n td=625p ac {0.6366*vdd} -45
vph2 s2 0 pwl(0 {vdd/2} 4.99n {vdd/2} 5n 0 5.06n {vdd} 7.5n {vdd} 7.56n 0 10n 0) r=5n td=1.25n ac {0.6366*vdd} -90
vph3 s3 0 pwl(0 {vdd/2} 4.99n {vdd/2} 5n 0 5.06n {vdd} 7.5n {vdd} 7.56n 0 10n 0) r=5n td=1.875n ac {0.6366*vdd} -135
vph4 s4 0 pwl(0 {vdd/2} 4.99n {vdd/2} 5n 0 5.06n {vdd} 7.5n {vdd} 7.56n 0 10n 0) r=5n td=2.5n ac {0.6366*vdd} -180
vph5 s5 0 pwl(0 {vdd/2} 4.99n {vdd/2} 5n 0 5.06n {vdd} 7.5n {vdd} 7.56n 0 10n 0) r=5n td=3.125n ac {0.6366*vdd} -225
vph6 s6 0 pwl(0 {vdd/2} 4.99n {vdd/2} 5n 0 5.06n {vdd} 7.5n {vdd} 7.56n 0 10n 0) r=5n td=3.75n ac {0.6366*vdd} -270
vph7 s7 0 pwl(0 {vdd/2} 4.99n {vdd/2} 5n 0 5.06n {vdd} 7.5n {vdd} 7.56n 0 10n 0) r=5n td=4.375n ac {0.6366*vdd} -315
rph0 s0 ph0 50
rph1 s1 ph1 50
rph2 s2 ph2 50
rph3 s3 ph3 50
rph4 s4 ph4 50
rph5 s5 ph5 50
rph6 s6 ph6 50
rph7 s7 ph7 50

* DEVICE UNDER TEST
* The whole IP, detector held, RF inputs terminated.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn bit0src bit1src bit2src bit3src bit4src 0 0 cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

* ATTENUATOR CODE
vbit0 bit0src 0 {vdd*bit0}
vbit1 bit1src 0 {vdd*bit1}
vbit2 bit2src 0 {vdd*bit2}
vbit3 bit3src 0 {vdd*bit3}
vbit4 bit4src 0 {vdd*bit4}

.control
set noaskquit

* TRANSFER AGAINST CODE
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k = $code
  let bit = k - 2 * floor(k / 2)
  alterparam bit0 = $&bit
  let bit = floor(k / 2) - 2 * floor(k / 4)
  alterparam bit1 = $&bit
  let bit = floor(k / 4) - 2 * floor(k / 8)
  alterparam bit2 = $&bit
  let bit = floor(k / 8) - 2 * floor(k / 16)
  alterparam bit3 = $&bit
  let bit = floor(k / 16) - 2 * floor(k / 32)
  alterparam bit4 = $&bit
  reset
  save v(xdut.gp) v(xdut.gn)
  ac lin 1 200e6 200e6
  let amp = 2 * abs(v(xdut.gp) - v(xdut.gn)) * 1e3
  set amp_$code = $&amp
end

* RANGE, STEPS AND TARGET CODE
setplot const
compose amps values $amp_0 $amp_1 $amp_2 $amp_3 $amp_4 $amp_5 $amp_6 $amp_7 $amp_8 $amp_9 $amp_10 $amp_11 $amp_12 $amp_13 $amp_14 $amp_15 $amp_16 $amp_17 $amp_18 $amp_19 $amp_20 $amp_21 $amp_22 $amp_23 $amp_24 $amp_25 $amp_26 $amp_27 $amp_28 $amp_29 $amp_30 $amp_31
let steps = 20 * log10(amps[0, 30] / amps[1, 31])
let range = 20 * log10(amps[0] / amps[31])
let step_min = vecmin(steps)
let step_max = vecmax(steps[8, 23])
let monotonic = 0
if step_min > 0
  let monotonic = 1
end
let error = abs(amps - 100)
let nearest = vecmin(error)
let target = 0
let index = 0
while index < 32
  if error[index] = nearest
    let target = index
  end
  let index = index + 1
end
echo "atten_range_db = $&range"
echo "atten_min_step_db = $&step_min"
echo "atten_max_step_db = $&step_max"
echo "atten_monotonic = $&monotonic"
echo "atten_code = $&target"
let amp_target = amps[target]
echo "atten_amp_mvpp = $&amp_target"

* SWITCH HD3 AT THE TARGET CODE
* The line already carries some third harmonic from the interpolator and the gate load, so
* the input's share is removed through the attenuator's linear transfer at 600 MHz.
let k = target
let bit = k - 2 * floor(k / 2)
alterparam bit0 = $&bit
let bit = floor(k / 2) - 2 * floor(k / 4)
alterparam bit1 = $&bit
let bit = floor(k / 4) - 2 * floor(k / 8)
alterparam bit2 = $&bit
let bit = floor(k / 8) - 2 * floor(k / 16)
alterparam bit3 = $&bit
let bit = floor(k / 16) - 2 * floor(k / 32)
alterparam bit4 = $&bit
reset
save v(xdut.p1p) v(xdut.p1n) v(xdut.p2p) v(xdut.p2n)
ac lin 1 600e6 600e6
let ratio = (v(xdut.p2p) - v(xdut.p2n)) / (v(xdut.p1p) - v(xdut.p1n))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
set ratio_re = "$&ratio_re"
set ratio_im = "$&ratio_im"

* The gate high-pass settles in the first 100 ns, then 20 LO periods are taken.
tran 10p 200n 100n 10p
linearize v(xdut.p1p) v(xdut.p1n) v(xdut.p2p) v(xdut.p2n)
let t = time[0, 9999]
let vin = v(xdut.p1p)[0, 9999] - v(xdut.p1n)[0, 9999]
let vout = v(xdut.p2p)[0, 9999] - v(xdut.p2n)[0, 9999]
let w = 2 * pi * 200e6
let out1 = mean(vout * cos(w * t)) - j(1) * mean(vout * sin(w * t))
let out3 = mean(vout * cos(3 * w * t)) - j(1) * mean(vout * sin(3 * w * t))
let in3 = mean(vin * cos(3 * w * t)) - j(1) * mean(vin * sin(3 * w * t))
let through3 = ($ratio_re + j(1) * $ratio_im) * in3
let hd3_line = 20 * log10(abs(out3) / abs(out1))
let hd3 = 20 * log10(abs(out3 - through3) / abs(out1))
echo "atten_line_hd3_dbc = $&hd3_line"
echo "atten_hd3_dbc = $&hd3"
.endc
.end
