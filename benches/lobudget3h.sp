lobudget3h: the best three-pole ladder behind the kept interpolator, into a gate load with D1 at half its area
* Three RC sections, the last one ending in the gate node seen through Cc, which needs no
* capacitor of its own.
* The sizes are the best that a search over a linear RC model of the ladder finds
* (python3 -m model.ladder): the most level at 500 MHz at the slow corner, with LO HD7
* held at -47 dBc at 323 MHz at the fast corner, the bottom of a 1.55:1 top band. No level
* control is in the path, so each level is an upper bound for a path with one.

.include $ROOT/spice/chm_interp.spice
.include $ROOT/spice/chm_mixer.spice
.include $ROOT/benches/include/phases.inc

* SUPPLY
vsup vdd 0 {vdd}

* INTERPOLATOR
xinterp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lip lin lqp lqn 0 chm_interp

* LADDER, I AND Q ALIKE
.subckt budget_ladder inp inn gp gn vss
xcap inp vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xcan inn vss sky130_fd_pr__cap_mim_m3_1 w=17.1 l=17.1
xr1p inp p2p vss sky130_fd_pr__res_high_po w=2.85 l=3.49
xr1n inn p2n vss sky130_fd_pr__res_high_po w=2.85 l=3.49
xc1p p2p vss sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
xc1n p2n vss sky130_fd_pr__cap_mim_m3_1 w=16.0 l=16.0
xr2p p2p p3p vss sky130_fd_pr__res_high_po w=2.85 l=3.78
xr2n p2n p3n vss sky130_fd_pr__res_high_po w=2.85 l=3.78
xccp p3p gp sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xccn p3n gn sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
.ends
xladi lip lin gp gn 0 budget_ladder
xladq lqp lqn gqp gqn 0 budget_ladder

* GATE LOAD
* The quad with its bias network and D1, as in the IP; the Q gates end in MIM copies.
xbias vdd 0 itail vg vrf idet chm_bias
xmixer rfp rfn gp gn ifp ifn vrf vg itail vdd 0 xp xn chm_mixer
rrfp rfp 0 25
rrfn rfn 0 25
* D1 at half today's follower area (100/2 each), with its own sink mirror
xmdh idh idh 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=20 ad=29 as=29 pd=211.6 ps=211.6
ridh vdd idh 160k
xmfp vdd gp pk 0 sky130_fd_pr__nfet_01v8 w=100 l=2 nf=5 ad=29 as=29 pd=203 ps=203
xmfn vdd gn pk 0 sky130_fd_pr__nfet_01v8 w=100 l=2 nf=5 ad=29 as=29 pd=203 ps=203
xmsk pk idh 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xchk pk 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.include $ROOT/benches/include/ifload.inc
xcgqp gqp 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xcgqn gqn 0 sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
xrgqp gqp vg 0 sky130_fd_pr__res_high_po w=1.41 l=10.5
xrgqn gqn vg 0 sky130_fd_pr__res_high_po w=1.41 l=10.5

.control
set noaskquit
save v(gp) v(gn)
foreach mhz 100 200 323 500
  let f = $mhz * 1e6
  ac lin 1 $&f $&f
  let fund = abs(v(gp) - v(gn))
  set fund = "$&fund"
  let f7 = 7 * f
  ac lin 1 $&f7 $&f7
  let hd7 = -16.9 + 20 * log10(abs(v(gp) - v(gn)) / $fund)
  let level = 2e3 * $fund
  echo "level_{$mhz}mhz_mvpp = $&level"
  echo "hd7_{$mhz}mhz_dbc = $&hd7"
end
.endc
.end
