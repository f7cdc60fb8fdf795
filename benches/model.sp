model: inputs of the Python model from one sample of Consharm (code search, LO harmonics, quad sweep, RF path, noise)
.include $ROOT/spice/consharm.spice
* The extracted core holds dummy MIMs whose plates float, which sends every operating point
* into gmin stepping. A 1 Tohm shunt on every node keeps the direct solution.
.options sparse rshunt=1e12

.param code=32

* DEVICE UNDER TEST
* The detector is held and the comparator is never clocked.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn b0 b1 b2 b3 b4 b5 0 0 0 cmp consharm

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/ifload.inc

* RF SOURCE
* 50 ohm differential. The AC drive is switched on only after the code search.
vrfp rsp 0 dc 0 ac 0
vrfn rsn 0 dc 0 ac 0 180
rsp rsp rfp 25
rsn rsn rfn 25

* QUAD GATE OFFSET
* A DC current through the two gate bias resistors offsets the gates differentially around
* their own bias. It is an open circuit to .ac and .noise.
ilo xdut.gn xdut.gp dc 0

* QUAD CURRENT SHIFT
* Current taken from both quad source nodes adds to the quad's current and raises its
* gate-source voltage. It is zero unless the run moves Vov0.
ishp xdut.xp 0 dc 0
ishn xdut.xn 0 dc 0

.include $ROOT/benches/include/code.inc

.control
set noaskquit

* LO FREQUENCY
* Every setting in capitals is written into the deck by the model's driver.
alterparam lo_hz = $LO_HZ
reset

* CODE SEARCH
* A binary search on the .ac gate amplitude finds the highest code still at or above the
* target, and that code and the next are then compared. The bits are altered without a
* reset, so each operating point starts from the last one. A fixed code skips the search.
op
let vhigh = v(vsrc)
set vhigh = "$&vhigh"
set lo_hz = $LO_HZ
set target = $TARGET_MVPP
set code = $FIXED_CODE
if $code < 0
  set code = 0
  set steps = ( 32 16 8 4 2 1 0 1 )
else
  set steps = ( 0 )
end
foreach step $steps
  if $step = 0
    set low = $code
  end
  let trial = $code + $step
  if trial > 63
    let trial = 63
  end
  set trial = "$&trial"
  let bit0 = $vhigh * (trial - 2 * floor(trial / 2))
  let bit1 = $vhigh * (floor(trial / 2) - 2 * floor(trial / 4))
  let bit2 = $vhigh * (floor(trial / 4) - 2 * floor(trial / 8))
  let bit3 = $vhigh * (floor(trial / 8) - 2 * floor(trial / 16))
  let bit4 = $vhigh * (floor(trial / 16) - 2 * floor(trial / 32))
  let bit5 = $vhigh * (floor(trial / 32) - 2 * floor(trial / 64))
  alter vbit0 dc = $&bit0
  alter vbit1 dc = $&bit1
  alter vbit2 dc = $&bit2
  alter vbit3 dc = $&bit3
  alter vbit4 dc = $&bit4
  alter vbit5 dc = $&bit5
  ac lin 1 $lo_hz $lo_hz
  let amp = 2e3 * mag(v(xdut.gp) - v(xdut.gn))
  echo "scan $trial $&amp"
  let error = abs(amp - $target)
  if $step = 0
    set low_error = "$&error"
  end
  if $step > 1
    if amp >= $target
      set code = $trial
    end
  end
  if $step = 1
    if $?low
      if error < $low_error
        set code = $trial
      end
    else
      if amp >= $target
        set code = $trial
      end
    end
  end
  destroy all
end
echo "lo_hz $lo_hz"
echo "target $target"
echo "fixed $FIXED_CODE"
echo "code $code"

* LO TRANSIENT
* The phases start switching at 5 ns from their running bias, so the gates start close to
* their running state. The first 30 ns and four LO periods are dropped, because the gate
* coupling's high-pass settles more slowly at low LO frequencies, and the next five LO
* periods are kept. The step divides the LO period, so the kept record holds whole periods.
alterparam code = $code
reset
save v(xdut.gp) v(xdut.gn)
let points = ceil(1 / ($lo_hz * 20e-12))
let step = 1 / ($lo_hz * points)
let start = 30e-9 + 4 / $lo_hz
let stop = start + 5 / $lo_hz
tran $&step $&stop $&start 20p
linearize v(xdut.gp) v(xdut.gn)
let last = length(time) - 2
let t = time[0, last]
let lod = v(xdut.gp)[0, last] - v(xdut.gn)[0, last]
let w = 2 * pi * $lo_hz
let c1 = 2 * mean(lod * cos(w * t))
let s1 = 2 * mean(lod * sin(w * t))
let c3 = 2 * mean(lod * cos(3 * w * t))
let s3 = 2 * mean(lod * sin(3 * w * t))
let c5 = 2 * mean(lod * cos(5 * w * t))
let s5 = 2 * mean(lod * sin(5 * w * t))
let c7 = 2 * mean(lod * cos(7 * w * t))
let s7 = 2 * mean(lod * sin(7 * w * t))
echo "lo 1 $&c1 $&s1"
echo "lo 3 $&c3 $&s3"
echo "lo 5 $&c5 $&s5"
echo "lo 7 $&c7 $&s7"
let amplitude = sqrt(c1^2 + s1^2)
set amplitude = "$&amplitude"
destroy all

* RF DRIVE
reset
alter @vph0[acmag] = 0
alter @vph1[acmag] = 0
alter @vph2[acmag] = 0
alter @vph3[acmag] = 0
alter @vph4[acmag] = 0
alter @vph5[acmag] = 0
alter @vph6[acmag] = 0
alter @vph7[acmag] = 0
alter @vrfp[acmag] = 0.5
alter @vrfn[acmag] = 0.5

* VOV0 SHIFT
* The quad's gate-source voltage at rest is moved by the shift with the gates held at VG,
* in three secant steps on the current taken from the source nodes. Body effect then moves
* Vov0 slightly more than the gate-source voltage.
set shift = $VGS_SHIFT_MV
echo "shift $shift"
op
let vgs_rest = (v(xdut.gp) + v(xdut.gn) - v(xdut.xp) - v(xdut.xn)) / 2
set vgs_rest = "$&vgs_rest"
destroy all
set pull = 0
if abs($shift) > 0
  set pull_old = 0
  let miss_old = -1e-3 * $shift
  set miss_old = "$&miss_old"
  let pull = 20e-6 * $shift / abs($shift)
  set pull = "$&pull"
  foreach iteration 1 2 3
    alter ishp dc = $pull
    alter ishn dc = $pull
    op
    let vgs = (v(xdut.gp) + v(xdut.gn) - v(xdut.xp) - v(xdut.xn)) / 2
    let miss = vgs - $vgs_rest - 1e-3 * $shift
    let next = $pull - miss * ($pull - $pull_old) / (miss - $miss_old)
    set pull_old = $pull
    set miss_old = "$&miss"
    set pull = "$&next"
    destroy all
  end
  alter ishp dc = $pull
  alter ishn dc = $pull
end
op
let vgs = (v(xdut.gp) + v(xdut.gn) - v(xdut.xp) - v(xdut.xn)) / 2
echo "vgs $vgs_rest $&vgs $pull"
destroy all

* GATE RESISTANCE
alter ilo dc = 10u
op
let ohms = (v(xdut.gp) - v(xdut.gn)) / 10u
set ohms = "$&ohms"
destroy all

* RF PATH AT REST
* The quad's source nodes against the RF pins at the IF and at each harmonic plus the IF.
alter ilo dc = 0
let top = 5e6 + 7 * $lo_hz
ac lin 8 5meg $&top
let pins = v(rfp) - v(rfn)
let sources = (v(xdut.xp) - v(xdut.xn)) / pins
foreach index 0 1 3 5 7
  let f = frequency[$index]
  let pins_re = real(pins[$index])
  let pins_im = imag(pins[$index])
  let sources_re = real(sources[$index])
  let sources_im = imag(sources[$index])
  echo "path $&f $&pins_re $&pins_im $&sources_re $&sources_im"
end
destroy all

* QUAD SWEEP
* Eleven gate offsets at the Chebyshev-Lobatto points of the sweep amplitude (the LO's own
* unless the run sets one), each with the RF-to-IF transfer and the output noise at the IF.
* At both ends and at rest, the same at the upper sideband too. The quad's source drive at
* the IF and at each harmonic's tone is printed at every offset, because the quad's source
* conductance moves with the LO and its share against the source-node capacitance with it.
if $SWEEP_MVPP > 0
  let amplitude = $SWEEP_MVPP / 2e3
  set amplitude = "$&amplitude"
end
echo "sweep $amplitude"
let upper = $lo_hz + 5e6
set upper = "$&upper"
let top = 5e6 + 7 * $lo_hz
set top = "$&top"
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let offset = $amplitude * cos(pi * $k / 10)
  if $k = 5
    let offset = 0
  end
  let current = offset / $ohms
  alter ilo dc = $&current
  let vd = offset
  set vd = "$&vd"
  if $k = 5
    op
    let drop = v(vdd) - (v(ifp) + v(ifn)) / 2
    echo "ifdrop $&drop"
    destroy all
  end
  ac lin 8 5meg $top
  let transfer = (v(ifp) - v(ifn)) / (v(rfp) - v(rfn))
  let drive = (v(xdut.xp) - v(xdut.xn)) / (v(rfp) - v(rfn))
  foreach index 0 1 3 5 7
    let f = frequency[$index]
    let drive_re = real(drive[$index])
    let drive_im = imag(drive[$index])
    echo "drive $k $&f $&drive_re $&drive_im"
  end
  let transfer_re = real(transfer[0])
  let transfer_im = imag(transfer[0])
  set if_re = "$&transfer_re"
  set if_im = "$&transfer_im"
  let transfer_re = real(transfer[1])
  let transfer_im = imag(transfer[1])
  set upper_re = "$&transfer_re"
  set upper_im = "$&transfer_im"
  destroy all
  noise v(ifp,ifn) vrfp lin 1 5e6 5e6
  let density = onoise_spectrum
  echo "point $k 5e6 $vd $if_re $if_im $&density"
  destroy all
  if $k = 0 | $k = 5 | $k = 10
    noise v(ifp,ifn) vrfp lin 1 $upper $upper
    let density = onoise_spectrum
    echo "point $k $upper $vd $upper_re $upper_im $&density"
    destroy all
  end
end
echo "done"
.endc
.end
