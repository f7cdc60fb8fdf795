lopath8: the 8-bit level ladder and the banded filter together, calibration range of every band
.include $ROOT/spice/chm_level8.spice
.include $ROOT/spice/chm_lofilt.spice
.include $ROOT/spice/chm_mixer.spice
.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/gateload.inc

.param code=255 band=1

* SUPPLY
vsup vdd 0 {vdd}

* LEVEL CODE AND BAND
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vb7 b7 0 {vdd*(floor(code/128)-2*floor(code/256))}
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * floor(band / 2)}

* LO PATH, I AND Q ALIKE
xlevel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b0 b1 b2 b3 b4 b5 b6 b7 lip lin lqp lqn vdd 0 chm_level8
xfilti lip lin gp gn band0 band1 vdd 0 chm_lofilt
xfiltq lqp lqn gqp gqn band0 band1 vdd 0 chm_lofilt
xgatei gp gn vdd 0 lofilt_gate
xgateq gqp gqn vdd 0 lofilt_gate

.control
set noaskquit
save v(gp) v(gn)

* The phases are held low for the .ac, where no switch carries a bias current, as the
* level bench does.
alterparam ph_mid = 0

* LEVEL AGAINST CODE
* Every code at 200 MHz in band 1, one line a code.
let code = 0
while code < 256
  alterparam code = $&code
  alterparam band = 1
  reset
  ac lin 1 200e6 200e6
  let level = 2e3 * abs(v(gp) - v(gn))
  echo "$&code $&level" >> lopath_codes.txt
  let code = code + 1
end

* TOP CODE OVER EACH BAND
foreach b 0 1 2 3
  alterparam code = 255
  alterparam band = $b
  reset
  ac lin 121 60e6 600e6
  let level = 2e3 * abs(v(gp) - v(gn))
  wrdata lopath_b{$b}.txt level
end
.endc
.end
