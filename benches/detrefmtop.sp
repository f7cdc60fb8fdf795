detrefmtop: reference and gate amplitudes at the reset code with chm_reftapm in a copy of the top
.include $ROOT/spice/consharm.spice
.include $ROOT/spice/chm_reftapm.spice

.param amp0=0 amp1=0

* TOP WITH THE SWITCHED TAPS
* consharm with chm_reftapm in place of chm_reftap. The new tap carries its own phase
* balance units, so the top's even-phase units are left out. consharm itself is included
* for benches/detrefm.py, which times today's top on the same stimulus.
.subckt consharm_ampm vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn att0 att1 att2 att3 att4 att5
+ det_rst strobe swap cmp amp0 amp1

* CORE
* Interpolator, I filter with its gate coupling, and mixer, as drawn.
xcore vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn lqp lqn p1p p1n p2p p2n gp gn
+ xp xn vrf vg itail chm_core

* I ATTENUATOR
xatti p1p p1n p2p p2n b0 b1 b2 b3 b4 b5 vdd vss chm_atten

* Q PATH
* The Q outputs carry the I outputs' loads so that all eight phases see the same
* impedance. Its gates and taps end in MIM copies of the quad and follower gate loads
* (about 0.84 and 1.45 pF a side).
xlpfq lqp lqn q1p q1n q2p q2n gqp gqn vss chm_lpf
xattq q1p q1n q2p q2n b0 b1 b2 b3 b4 b5 vdd vss chm_atten
xcgqp gqp vss sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcgqn gqn vss sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xrgqp gqp vg vss sky130_fd_pr__res_high_po w=1.41 l=10.5
xrgqn gqn vg vss sky130_fd_pr__res_high_po w=1.41 l=10.5

* REFERENCE TAPS
xrefi ph7 ph0 ph1 ph3 ph4 ph5 vg rp rn amp0 amp1 vdd vss chm_reftapm
xrefq ph1 ph2 ph3 ph5 ph6 ph7 vg rqp rqn amp0 amp1 vdd vss chm_reftapm
xcfqp rqp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcfqn rqn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* BIAS
xbias vdd vss itail vg vrf idet chm_bias

* CALIBRATION
xdet gp gn rp rn rst pk ref idet vdd vss chm_peakdet
xcomp pk ref stb swp q qb vdd vss chm_comp

* LOGIC INTERFACE
xbuf0 att0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1 att1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2 att2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3 att3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf4 att4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf5 att5 vss vss vdd vdd b5 sky130_fd_sc_hd__buf_2
xbufr det_rst vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbufs strobe vss vss vdd vdd stb sky130_fd_sc_hd__buf_2
xbufw swap vss vss vdd vdd swp sky130_fd_sc_hd__buf_2
xinvc qb vss vss vdd vdd cmp sky130_fd_sc_hd__inv_1

* WIRE ESTIMATES
cwb0 b0 vss 10f
cwb1 b1 vss 10f
cwb2 b2 vss 10f
cwb3 b3 vss 10f
cwb4 b4 vss 10f
cwb5 b5 vss 10f
cwrst rst vss 10f
cwstb stb vss 10f
cwswp swp vss 10f
.ends consharm_ampm

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

* DEVICE UNDER TEST
* Code 32, detector held.
vamp0 amp0 0 {amp0*vdd}
vamp1 amp1 0 {amp1*vdd}
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn 0 0 0 0 0 vdd 0 0 0 cmp amp0 amp1 consharm_ampm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

.control
set noaskquit
let w = 2 * pi * 200e6
foreach mode 0 1 2
  if $mode = 1
    alterparam amp0=1
    reset
  end
  if $mode = 2
    alterparam amp0=0
    alterparam amp1=1
    reset
  end
  save v(xdut.rp) v(xdut.rn) v(xdut.gp) v(xdut.gn)
  echo "timing amp$mode"
  tran 10p 300n 100n 10p
  rusage time
  linearize v(xdut.rp) v(xdut.rn) v(xdut.gp) v(xdut.gn)

  * SPECTRAL LINES
  * 40 whole LO periods after the gate and tap high-passes have settled, as in detref.
  let t = time
  let refd = v(xdut.rp) - v(xdut.rn)
  let lod = v(xdut.gp) - v(xdut.gn)
  let r1 = 2 * sqrt(mean(refd * cos(w * t))^2 + mean(refd * sin(w * t))^2)
  let r3 = 2 * sqrt(mean(refd * cos(3 * w * t))^2 + mean(refd * sin(3 * w * t))^2)
  let r5 = 2 * sqrt(mean(refd * cos(5 * w * t))^2 + mean(refd * sin(5 * w * t))^2)
  let r7 = 2 * sqrt(mean(refd * cos(7 * w * t))^2 + mean(refd * sin(7 * w * t))^2)
  let g1 = 2 * sqrt(mean(lod * cos(w * t))^2 + mean(lod * sin(w * t))^2)
  let ref_mvpp = 2 * r1 * 1e3
  let hd3 = 20 * log10(r3 / r1)
  let hd5 = 20 * log10(r5 / r1)
  let hd7 = 20 * log10(r7 / r1)
  let gate_mvpp = 2 * g1 * 1e3
  echo "ref_mvpp_amp$mode = $&ref_mvpp"
  echo "ref_hd3_dbc_amp$mode = $&hd3"
  echo "ref_hd5_dbc_amp$mode = $&hd5"
  echo "ref_hd7_dbc_amp$mode = $&hd7"
  echo "gate_mvpp_amp$mode = $&gate_mvpp"
  set mvpp$mode = $&ref_mvpp
  destroy all
end

* RATIOS
let ratio_50 = $mvpp0 / $mvpp1
let ratio_200 = $mvpp2 / $mvpp1
echo "ratio_50 = $&ratio_50"
echo "ratio_200 = $&ratio_200"
.endc
.end
