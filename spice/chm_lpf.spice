.subckt chm_lpf lip lin p1p p1n p2p p2n gp gn vss

* POLE 1
* R1 is two 198 ohm units of the interpolator's resistor width, so pole 1 tracks its Thevenin R.
xr1p0 lip r1p0 vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xr1p1 r1p0 p1p vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xr1n0 lin r1n0 vss sky130_fd_pr__res_high_po w=5.73 l=2.2
xr1n1 r1n0 p1n vss sky130_fd_pr__res_high_po w=5.73 l=2.2
* C1 is four 11.07 um units a side (1.009 pF, as one 22.3 um plate).
xc1p0 p1p vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xc1p1 p1p vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xc1p2 p1p vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xc1p3 p1p vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xc1n0 p1n vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xc1n1 p1n vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xc1n2 p1n vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07
xc1n3 p1n vss sky130_fd_pr__cap_mim_m3_1 w=11.07 l=11.07

* POLE 2
xr2p p2p p3p vss sky130_fd_pr__res_high_po w=1.41 l=4
xr2n p2n p3n vss sky130_fd_pr__res_high_po w=1.41 l=4
* C2 is four 2.32 um units a side (49.1 fF, 0.24 % under one 4.8 um plate).
xc2p0 p3p vss sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
xc2p1 p3p vss sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
xc2p2 p3p vss sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
xc2p3 p3p vss sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
xc2n0 p3n vss sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
xc2n1 p3n vss sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
xc2n2 p3n vss sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32
xc2n3 p3n vss sky130_fd_pr__cap_mim_m3_1 w=2.32 l=2.32

* GATE COUPLING
* Cc in series with the gate load is most of the pole 2 capacitance, so C2 is small.
* Cc is four 20.22 um units a side (3.32 pF, as one 40.6 um plate).
xccp0 p3p gp sky130_fd_pr__cap_mim_m3_1 w=20.22 l=20.22
xccp1 p3p gp sky130_fd_pr__cap_mim_m3_1 w=20.22 l=20.22
xccp2 p3p gp sky130_fd_pr__cap_mim_m3_1 w=20.22 l=20.22
xccp3 p3p gp sky130_fd_pr__cap_mim_m3_1 w=20.22 l=20.22
xccn0 p3n gn sky130_fd_pr__cap_mim_m3_1 w=20.22 l=20.22
xccn1 p3n gn sky130_fd_pr__cap_mim_m3_1 w=20.22 l=20.22
xccn2 p3n gn sky130_fd_pr__cap_mim_m3_1 w=20.22 l=20.22
xccn3 p3n gn sky130_fd_pr__cap_mim_m3_1 w=20.22 l=20.22

.ends
