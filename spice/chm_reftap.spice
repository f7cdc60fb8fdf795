.subckt chm_reftap pa pb pc na nb nc vg rp rn vss

* CAPACITIVE INTERPOLATOR
* Three adjacent phases are summed onto rp (and the opposite three onto rn) by unit MIMs
* in the ratio 5:7:5 (1 : 1.4 : 1) against the node's load. The tap is a ratio of MIM
* arrays driven from the stiff phase inputs, with no resistor in the path, so the
* reference follows the supply and not the RC corner.
xcpa0 pa rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpa1 pa rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpa2 pa rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpa3 pa rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpa4 pa rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpb0 pb rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpb1 pb rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpb2 pb rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpb3 pb rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpb4 pb rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpb5 pb rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpb6 pb rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpc0 pc rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpc1 pc rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpc2 pc rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpc3 pc rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcpc4 pc rp sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcna0 na rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcna1 na rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcna2 na rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcna3 na rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcna4 na rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnb0 nb rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnb1 nb rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnb2 nb rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnb3 nb rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnb4 nb rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnb5 nb rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnb6 nb rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnc0 nc rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnc1 nc rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnc2 nc rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnc3 nc rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcnc4 nc rn sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LOAD AND BIAS
* The node carries about 6.2 pF, 11 % more than the quad gate node, which places the
* reference so that the calibrated gates land near 100 mVpp. Rb is shortened to keep the two
* high-pass time constants equal, so reset kicks and their recovery are common to D1 and D2.
xclp rp vss sky130_fd_pr__cap_mim_m3_1 w=48.2 l=48.2
xcln rn vss sky130_fd_pr__cap_mim_m3_1 w=48.2 l=48.2
xrbp rp vg vss sky130_fd_pr__res_high_po w=1.41 l=9.8
xrbn rn vg vss sky130_fd_pr__res_high_po w=1.41 l=9.8

* WIRE ESTIMATES
cwrp rp vss 10f
cwrn rn vss 10f

.ends
