atten: attenuator transfer at 200 MHz against the code in the LO path, and switch HD3
.include $ROOT/spice/consharm.spice

.param code=0

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
* The whole IP, detector held, RF inputs terminated.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn bit0src bit1src bit2src bit3src bit4src bit5src 0 0 0 cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

* ATTENUATOR CODE
vbit0 bit0src 0 {vdd*(code-2*floor(code/2))}
vbit1 bit1src 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 bit2src 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 bit3src 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 bit4src 0 {vdd*(floor(code/16)-2*floor(code/32))}
vbit5 bit5src 0 {vdd*(floor(code/32)-2*floor(code/64))}

.control
set noaskquit

* TRANSFER AGAINST CODE
let code = 0
while code < 64
  alterparam code = $&code
  reset
  save v(xdut.gp) v(xdut.gn)
  ac lin 1 200e6 200e6
  let amp = 2 * abs(v(xdut.gp) - v(xdut.gn)) * 1e3
  set amp_{$&code} = $&amp
  let code = code + 1
end

* RANGE, STEPS AND TARGET CODE
* Steps are judged over the codes that the corners and crossings select (4 to 40).
setplot const
compose amps values $amp_0 $amp_1 $amp_2 $amp_3 $amp_4 $amp_5 $amp_6 $amp_7 $amp_8 $amp_9 $amp_10 $amp_11 $amp_12 $amp_13 $amp_14 $amp_15
+ $amp_16 $amp_17 $amp_18 $amp_19 $amp_20 $amp_21 $amp_22 $amp_23 $amp_24 $amp_25 $amp_26 $amp_27 $amp_28 $amp_29 $amp_30 $amp_31
+ $amp_32 $amp_33 $amp_34 $amp_35 $amp_36 $amp_37 $amp_38 $amp_39 $amp_40 $amp_41 $amp_42 $amp_43 $amp_44 $amp_45 $amp_46 $amp_47
+ $amp_48 $amp_49 $amp_50 $amp_51 $amp_52 $amp_53 $amp_54 $amp_55 $amp_56 $amp_57 $amp_58 $amp_59 $amp_60 $amp_61 $amp_62 $amp_63
let steps = 20 * log10(amps[0, 62] / amps[1, 63])
let range = 20 * log10(amps[0] / amps[63])
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let step_max_used = vecmax(steps[4, 39])
let monotonic = 0
if step_min > 0
  let monotonic = 1
end
let error = abs(amps - 100)
let nearest = vecmin(error)
let target = 0
let index = 0
while index < 64
  if error[index] = nearest
    let target = index
  end
  let index = index + 1
end
let amp_first = amps[0]
let amp_last = amps[63]
echo "atten_range_db = $&range"
echo "atten_min_step_db = $&step_min"
echo "atten_max_step_db = $&step_max"
echo "atten_max_step_used_db = $&step_max_used"
echo "atten_monotonic = $&monotonic"
echo "atten_code = $&target"
echo "atten_amp_c0_mvpp = $&amp_first"
echo "atten_amp_c63_mvpp = $&amp_last"
let amp_target = amps[target]
echo "atten_amp_mvpp = $&amp_target"

* SWITCH HD3 AT THE TARGET CODE
* The line already carries some third harmonic from the interpolator and the gate load, so
* the input's share is removed through the attenuator's linear transfer at 600 MHz.
alterparam code = $&target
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
