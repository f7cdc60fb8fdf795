lohd: LO amplitude and harmonics at the quad gates at attenuator codes 0, 32 and 63
.include $ROOT/spice/consharm.spice

.param code=0

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
* The RF inputs are terminated by the source resistance alone, and the detector is held.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn b0 b1 b2 b3 b4 b5 0 0 0 cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

.include $ROOT/benches/include/code.inc

.control
set noaskquit

* The gate high-pass is near 10 MHz (16 ns), so the first 100 ns are discarded and the
* window is the next 20 LO periods.
set worst = -200
foreach code 0 32 63
  alterparam code = $code
  reset

  save v(xdut.gp) v(xdut.gn) v(xdut.rp) v(xdut.rn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
  + i(vph0) i(vph1) i(vph2) i(vph3) i(vph4) i(vph5) i(vph6) i(vph7)
  tran 10p 200n 100n 10p
  linearize v(xdut.gp) v(xdut.gn) v(xdut.rp) v(xdut.rn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
  + i(vph0) i(vph1) i(vph2) i(vph3) i(vph4) i(vph5) i(vph6) i(vph7)

  * SPECTRAL LINES
  let t = time[0, 9999]
  let lod = v(xdut.gp)[0, 9999] - v(xdut.gn)[0, 9999]
  let refd = v(xdut.rp)[0, 9999] - v(xdut.rn)[0, 9999]
  let w = 2 * pi * 200e6
  let h1 = 2 * sqrt(mean(lod * cos(w * t))^2 + mean(lod * sin(w * t))^2)
  let h3 = 2 * sqrt(mean(lod * cos(3 * w * t))^2 + mean(lod * sin(3 * w * t))^2)
  let h5 = 2 * sqrt(mean(lod * cos(5 * w * t))^2 + mean(lod * sin(5 * w * t))^2)
  let h7 = 2 * sqrt(mean(lod * cos(7 * w * t))^2 + mean(lod * sin(7 * w * t))^2)
  let h9 = 2 * sqrt(mean(lod * cos(9 * w * t))^2 + mean(lod * sin(9 * w * t))^2)
  let r1 = 2 * sqrt(mean(refd * cos(w * t))^2 + mean(refd * sin(w * t))^2)
  let pin = v(ph0) * i(vph0) + v(ph1) * i(vph1) + v(ph2) * i(vph2) + v(ph3) * i(vph3)
  let pin = pin + v(ph4) * i(vph4) + v(ph5) * i(vph5) + v(ph6) * i(vph6) + v(ph7) * i(vph7)
  let pin = pin[0, 9999]

  let amp = 2 * h1 * 1e3
  let ref = 2 * r1 * 1e3
  let hd3 = 20 * log10(h3 / h1)
  let hd5 = 20 * log10(h5 / h1)
  let hd7 = 20 * log10(h7 / h1)
  let hd9 = 20 * log10(h9 / h1)
  let power = -mean(pin) * 1e3
  echo "lo_amp_c{$code}_mvpp = $&amp"
  echo "ref_amp_c{$code}_mvpp = $&ref"
  echo "lo_hd3_c{$code}_dbc = $&hd3"
  echo "lo_hd5_c{$code}_dbc = $&hd5"
  echo "lo_hd7_c{$code}_dbc = $&hd7"
  echo "lo_hd9_c{$code}_dbc = $&hd9"
  echo "lo_phase_c{$code}_mw = $&power"
  if hd3 > $worst
    set worst = "$&hd3"
  end
  if hd5 > $worst
    set worst = "$&hd5"
  end
  if hd7 > $worst
    set worst = "$&hd7"
  end
end

echo "lo_hd_worst_dbc = $worst"
.endc
.end
