lobudget: the best two-pole ladder behind the kept interpolator, into today's gate load
* Pole 1 is the interpolator's own resistance with C1, pole 2 is R2 with the gate
* node seen through Cc.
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
xc1p inp vss sky130_fd_pr__cap_mim_m3_1 w=26.0 l=26.0
xc1n inn vss sky130_fd_pr__cap_mim_m3_1 w=26.0 l=26.0
xr2p inp p3p vss sky130_fd_pr__res_high_po w=1.41 l=3.54
xr2n inn p3n vss sky130_fd_pr__res_high_po w=1.41 l=3.54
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
xdet gp gn vg vg 0 pk ref idet vdd 0 chm_peakdet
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
