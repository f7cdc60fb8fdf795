.subckt chm_lpf lip lin p1p p1n p2p p2n gp gn vss

* POLE 1
* R1 is two 198 ohm units of the interpolator's resistor width, so pole 1 tracks its Thevenin R.
xr1p0 lip r1p0 vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xr1p1 r1p0 p1p vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xr1n0 lin r1n0 vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xr1n1 r1n0 p1n vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xc1p p1p vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xc1n p1n vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* POLE 2
xr2p p2p p3p vss sky130_fd_pr__res_high_po w=1.41 l=4
xr2n p2n p3n vss sky130_fd_pr__res_high_po w=1.41 l=4
xc2p p3p vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xc2n p3n vss sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* GATE COUPLING
* Cc in series with the gate load is most of the pole 2 capacitance, so C2 is small.
xccp p3p gp sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xccn p3n gn sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6

* WIRE ESTIMATES
cwp1p p1p vss 10f
cwp1n p1n vss 10f
cwp3p p3p vss 10f
cwp3n p3n vss 10f

.ends
