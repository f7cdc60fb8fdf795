loband: LO frequencies over which the calibration lands within 85 to 115 mVpp at the gates
.include $ROOT/spice/consharm.spice

.param code=0

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
* The whole IP, detector tracking with its reset held low, RF inputs terminated.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn b0 b1 b2 b3 b4 b5 0 0 0 cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

.include $ROOT/benches/include/code.inc

.control
set noaskquit

* CODES AROUND THE BALANCE AT 200 MHZ
let first = 0
let error_min = 1e9
let code = 0
while code < 64
  alterparam code = $&code
  reset
  save v(xdut.gp) v(xdut.gn) v(xdut.rp) v(xdut.rn)
  ac lin 1 200e6 200e6
  let ratio = abs(v(xdut.gp) - v(xdut.gn)) / abs(v(xdut.rp) - v(xdut.rn))
  if abs(ratio - 1.07) < error_min
    let error_min = abs(ratio - 1.07)
    let first = code
  end
  let code = code + 1
end
let second = first + 3
if second > 63
  let second = first - 3
end
set first = "$&first"
set second = "$&second"

* DETECTOR BALANCE
* pk - ref at two codes, interpolated to zero, gives the gate amplitude at which the
* comparator flips against the stepped reference. Its ratio to the reference's fundamental
* is taken as constant over the band, although the hold node droops more per period at low
* LO frequencies.
foreach which 1 2
  if $which = 1
    alterparam code = $first
  else
    alterparam code = $second
  end
  reset
  save v(xdut.gp) v(xdut.gn) v(xdut.rp) v(xdut.rn) v(xdut.pk) v(xdut.ref)
  tran 10p 400n 100n 10p
  linearize v(xdut.gp) v(xdut.gn) v(xdut.rp) v(xdut.rn) v(xdut.pk) v(xdut.ref)
  let t = time
  let lod = v(xdut.gp) - v(xdut.gn)
  let refd = v(xdut.rp) - v(xdut.rn)
  let w = 2 * pi * 200e6
  let gate = 4e3 * sqrt(mean(lod * cos(w * t))^2 + mean(lod * sin(w * t))^2)
  let refer = 4e3 * sqrt(mean(refd * cos(w * t))^2 + mean(refd * sin(w * t))^2)
  let difference = v(xdut.pk) - v(xdut.ref)
  let half = length(t) / 2
  let late = mean(difference[half, length(t) - 1]) * 1e3
  set gate_$which = "$&gate"
  set ref_$which = "$&refer"
  set diff_$which = "$&late"
end
let balance = $gate_1 - $diff_1 * ($gate_2 - $gate_1) / ($diff_2 - $diff_1)
let balance_ratio = balance / $ref_1
set balance_ratio = "$&balance_ratio"
echo "balance_mvpp = $&balance"
echo "balance_ratio = $&balance_ratio"
let detector_mv_per_code = abs($diff_2 - $diff_1) / abs($second - $first)
echo "detector_mv_per_code = $&detector_mv_per_code"

* SEARCH OVER FREQUENCY
* The SAR keeps the largest code whose gate amplitude is still above the threshold, so
* the codes are taken from 63 down and each frequency keeps the first code that passes.
* A frequency that no code passes ends at code 0.
let code = 63
while code >= 0
  alterparam code = $&code
  reset
  save v(xdut.gp) v(xdut.gn) v(xdut.rp) v(xdut.rn)
  ac lin 221 50e6 600e6
  let gate = 2e3 * abs(v(xdut.gp) - v(xdut.gn))
  let threshold = $balance_ratio * 2e3 * abs(v(xdut.rp) - v(xdut.rn))
  if code = 63
    let found = gate * 0
    let calibrated = gate * 0
    let selected = gate * 0
  else
    let found = {$previous}.found
    let calibrated = {$previous}.calibrated
    let selected = {$previous}.selected
  end
  let pass = (gate ge threshold) * (1 - found)
  let calibrated = calibrated + pass * gate
  let selected = selected + pass * code
  let found = found + pass
  if code = 0
    let calibrated = calibrated + (1 - found) * gate
  end
  set previous = $curplot
  let code = code - 1
end

* BAND AROUND 200 MHZ
let mhz = real(frequency) / 1e6
let inside = (calibrated ge 85) * (calibrated le 115)
let centre = 60
let low = centre
let high = centre
let last = length(mhz) - 1
if inside[centre] = 0
  echo "loband: 200 MHz itself is outside 85 to 115 mVpp"
  let band_low_mhz = 0
  let band_high_mhz = 0
else
  while low > 0
    if inside[low - 1] = 0
      break
    end
    let low = low - 1
  end
  while high < last
    if inside[high + 1] = 0
      break
    end
    let high = high + 1
  end
  let band_low_mhz = mhz[low]
  let band_high_mhz = mhz[high]
end
let cal_200_mvpp = calibrated[centre]
let code_200 = selected[centre]
let code_low = selected[low]
let code_high = selected[high]
echo "cal_200_mvpp = $&cal_200_mvpp"
echo "code_200 = $&code_200"
echo "band_low_mhz = $&band_low_mhz"
echo "band_high_mhz = $&band_high_mhz"
echo "code_at_band_low = $&code_low"
echo "code_at_band_high = $&code_high"
.endc
.end
