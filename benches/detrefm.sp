detrefm: reference amplitude of chm_reftapm in each amp mode against chm_reftap
.include $ROOT/spice/chm_reftapm.spice

.param amp0=0 amp1=0

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

* LO PHASES
* ph0..ph7 drive today's taps. q0..q7 are a second set of 50 ohm phases on the same sources
* for the new taps, so the two paths do not load each other.
.include $ROOT/benches/include/phases.inc
rq0 s0 q0 50
rq1 s1 q1 50
rq2 s2 q2 50
rq3 s3 q3 50
rq4 s4 q4 50
rq5 s5 q5 50
rq6 s6 q6 50
rq7 s7 q7 50

* TODAY'S PATH
* The I and Q taps, balance units and Q follower copies as in consharm. D1's gates sit at
* VG and both detectors are held. xbiaso and vamp0 open the two paths, where
* benches/detrefm.py cuts the deck to time each path alone.
xbiaso vdd 0 itailo vgo vrfo ideto chm_bias
xmtdo itailo itailo 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xrefi ph7 ph0 ph1 ph3 ph4 ph5 vgo rpo rno 0 chm_reftap
xrefq ph1 ph2 ph3 ph5 ph6 ph7 vgo rqpo rqno 0 chm_reftap
xcfqpo rqpo 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcfqno rqno 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcb0o ph0 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb1o ph0 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb2o ph0 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb3o ph2 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb4o ph2 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb5o ph2 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb6o ph4 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb7o ph4 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb8o ph4 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb9o ph6 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb10o ph6 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb11o ph6 0 sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xdeto vgo vgo rpo rno 0 pko refo ideto vdd 0 chm_peakdet

* NEW PATH
* The same arrangement with chm_reftapm, which carries its own balance units.
vamp0 amp0 0 {amp0*vdd}
vamp1 amp1 0 {amp1*vdd}
xbiasm vdd 0 itailm vgm vrfm idetm chm_bias
xmtdm itailm itailm 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xnewi q7 q0 q1 q3 q4 q5 vgm rpm rnm amp0 amp1 vdd 0 chm_reftapm
xnewq q1 q2 q3 q5 q6 q7 vgm rqpm rqnm amp0 amp1 vdd 0 chm_reftapm
xcfqpm rqpm 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcfqnm rqnm 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xdetm vgm vgm rpm rnm 0 pkm refm idetm vdd 0 chm_peakdet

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
  save v(rpo) v(rno) v(rpm) v(rnm)
  echo "timing amp$mode"
  tran 10p 400n 200n 10p
  rusage time
  linearize v(rpo) v(rno) v(rpm) v(rnm)

  * SPECTRAL LINES
  * 40 whole LO periods after the tap high-passes have settled.
  let t = time
  let new = v(rpm) - v(rnm)
  let n1 = 2 * sqrt(mean(new * cos(w * t))^2 + mean(new * sin(w * t))^2)
  let n3 = 2 * sqrt(mean(new * cos(3 * w * t))^2 + mean(new * sin(3 * w * t))^2)
  let n5 = 2 * sqrt(mean(new * cos(5 * w * t))^2 + mean(new * sin(5 * w * t))^2)
  let n7 = 2 * sqrt(mean(new * cos(7 * w * t))^2 + mean(new * sin(7 * w * t))^2)
  let ref_mvpp = 2 * n1 * 1e3
  let hd3 = 20 * log10(n3 / n1)
  let hd5 = 20 * log10(n5 / n1)
  let hd7 = 20 * log10(n7 / n1)
  echo "ref_mvpp_amp$mode = $&ref_mvpp"
  echo "ref_hd3_dbc_amp$mode = $&hd3"
  echo "ref_hd5_dbc_amp$mode = $&hd5"
  echo "ref_hd7_dbc_amp$mode = $&hd7"
  set mvpp$mode = $&ref_mvpp

  * TODAY'S TAP
  * Its reference does not depend on the mode, so the first run gives it.
  if $mode = 0
    let old = v(rpo) - v(rno)
    let o1 = 2 * sqrt(mean(old * cos(w * t))^2 + mean(old * sin(w * t))^2)
    let o3 = 2 * sqrt(mean(old * cos(3 * w * t))^2 + mean(old * sin(3 * w * t))^2)
    let o5 = 2 * sqrt(mean(old * cos(5 * w * t))^2 + mean(old * sin(5 * w * t))^2)
    let o7 = 2 * sqrt(mean(old * cos(7 * w * t))^2 + mean(old * sin(7 * w * t))^2)
    let old_mvpp = 2 * o1 * 1e3
    let old_hd3 = 20 * log10(o3 / o1)
    let old_hd5 = 20 * log10(o5 / o1)
    let old_hd7 = 20 * log10(o7 / o1)
    echo "today_ref_mvpp = $&old_mvpp"
    echo "today_hd3_dbc = $&old_hd3"
    echo "today_hd5_dbc = $&old_hd5"
    echo "today_hd7_dbc = $&old_hd7"
    set mvppold = $&old_mvpp
  end
  destroy all
end

* RATIOS
let ratio_50 = $mvpp0 / $mvpp1
let ratio_200 = $mvpp2 / $mvpp1
let ratio_100_today = $mvpp1 / $mvppold
echo "ratio_50 = $&ratio_50"
echo "ratio_200 = $&ratio_200"
echo "ratio_100_today = $&ratio_100_today"
.endc
.end
