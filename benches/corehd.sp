corehd: LO harmonics at the quad gates of chm_core at attenuator codes 0, 32 and 63
.include $ROOT/spice/chm_atten.spice
.include $ROOT/spice/chm_bias.spice
.include $ROOT/spice/chm_lpf.spice

.param code=0

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
xcore vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn lqp lqn p1p p1n p2p p2n gp gn
+ xp xn vrf vg itail chm_core
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

* I ATTENUATOR
xatti p1p p1n p2p p2n b0 b1 b2 b3 b4 b5 vdd 0 chm_atten

* Q PATH LOAD
* The Q filter and attenuator end in MIM copies of the quad and follower gate loads, as in the IP.
xlpfq lqp lqn q1p q1n q2p q2n gqp gqn 0 chm_lpf
xattq q1p q1n q2p q2n b0 b1 b2 b3 b4 b5 vdd 0 chm_atten
xcgqp gqp 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcgqn gqn 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xrgqp gqp vg 0 sky130_fd_pr__res_high_po w=1.41 l=11
xrgqn gqn vg 0 sky130_fd_pr__res_high_po w=1.41 l=11

* DETECTOR GATE LOAD
* The followers of the amplitude detector sit on gp and gn.
xcdp gp 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcdn gn 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* BIAS
xbias vdd 0 itail vg vrf idet chm_bias
xmdet idet idet 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=20 ad=29 as=29 pd=211.6 ps=211.6

.include $ROOT/benches/include/code.inc

.control
set noaskquit

* The gate high-pass is near 10 MHz, so the first 100 ns are discarded and the window is
* the next 20 LO periods.
set worst = -200
foreach code 0 32 63
  alterparam code = $code
  reset

  save v(gp) v(gn)
  tran 10p 200n 100n 10p
  linearize v(gp) v(gn)

  * SPECTRAL LINES
  let t = time[0, 9999]
  let lod = v(gp)[0, 9999] - v(gn)[0, 9999]
  let w = 2 * pi * 200e6
  let h1 = 2 * sqrt(mean(lod * cos(w * t))^2 + mean(lod * sin(w * t))^2)
  let h3 = 2 * sqrt(mean(lod * cos(3 * w * t))^2 + mean(lod * sin(3 * w * t))^2)
  let h5 = 2 * sqrt(mean(lod * cos(5 * w * t))^2 + mean(lod * sin(5 * w * t))^2)
  let h7 = 2 * sqrt(mean(lod * cos(7 * w * t))^2 + mean(lod * sin(7 * w * t))^2)

  let amp = 2 * h1 * 1e3
  let hd3 = 20 * log10(h3 / h1)
  let hd5 = 20 * log10(h5 / h1)
  let hd7 = 20 * log10(h7 / h1)
  echo "lo_amp_c{$code}_mvpp = $&amp"
  echo "lo_hd3_c{$code}_dbc = $&hd3"
  echo "lo_hd5_c{$code}_dbc = $&hd5"
  echo "lo_hd7_c{$code}_dbc = $&hd7"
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
