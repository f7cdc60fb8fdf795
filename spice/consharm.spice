.subckt consharm vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn att0 att1 att2 att3 att4 att5
+ det_rst strobe swap cmp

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
xrefi ph7 ph0 ph1 ph3 ph4 ph5 vg rp rn vss chm_reftap
xrefq ph1 ph2 ph3 ph5 ph6 ph7 vg rqp rqn vss chm_reftap
xcfqp rqp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcfqn rqn vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* PHASE LOAD BALANCE
* The taps put ten units on each odd phase and seven on each even one; three more units
* on the even phases keep the eight phase delays equal.
xcb00 ph0 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb01 ph0 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb02 ph0 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb20 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb21 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb22 ph2 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb40 ph4 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb41 ph4 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb42 ph4 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb60 ph6 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb61 ph6 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcb62 ph6 vss sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83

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
.ends consharm
