.subckt chm_reftap pa pb pc na nb nc vg rp rn vss

* CAPACITIVE INTERPOLATOR
* Three adjacent phases are summed onto rp (and the opposite three onto rn) by unit MIMs
* in the ratio 5:7:5 (1 : 1.4 : 1) against the node's load. The tap is a ratio of MIM
* arrays driven from the stiff phase inputs, with no resistor in the path, so the
* reference follows the supply and not the RC corner.
xcpa0 pa rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpa1 pa rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpa2 pa rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpa3 pa rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpa4 pa rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpb0 pb rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpb1 pb rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpb2 pb rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpb3 pb rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpb4 pb rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpb5 pb rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpb6 pb rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpc0 pc rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpc1 pc rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpc2 pc rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpc3 pc rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcpc4 pc rp sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcna0 na rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcna1 na rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcna2 na rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcna3 na rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcna4 na rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnb0 nb rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnb1 nb rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnb2 nb rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnb3 nb rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnb4 nb rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnb5 nb rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnb6 nb rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnc0 nc rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnc1 nc rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnc2 nc rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnc3 nc rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83
xcnc4 nc rn sky130_fd_pr__cap_mim_m3_1 w=2.83 l=2.83

* LOAD AND BIAS
* The followers' gate capacitance (about 1.45 pF) follows the bias current and the process,
* so the MIM load is about 10 pF to hold it near an eighth of the node. The 33rd strip sets
* the balance 3 % lower, midway between the supply crossings, because at ss, 1.89 V, -40 C
* it lay within one code of 115 mVpp. The load is drawn as 1.4 um strips because the
* kit's MIM edge term (sw_cap_mim_dw, +-0.095 um) moves small units and a large plate
* differently. Strips that narrow carry the tap units' edge share, so the ratio holds at
* the cap corners. Rb keeps the node's high-pass time constant near the gates', so reset
* kicks decay alike on D1 and D2.
xclp0 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp1 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp2 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp3 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp4 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp5 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp6 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp7 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp8 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp9 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp10 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp11 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp12 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp13 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp14 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp15 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp16 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp17 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp18 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp19 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp20 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp21 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp22 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp23 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp24 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp25 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp26 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp27 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp28 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp29 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp30 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp31 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xclp32 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln0 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln1 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln2 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln3 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln4 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln5 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln6 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln7 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln8 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln9 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln10 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln11 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln12 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln13 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln14 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln15 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln16 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln17 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln18 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln19 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln20 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln21 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln22 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln23 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln24 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln25 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln26 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln27 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln28 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln29 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln30 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln31 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xcln32 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.4 l=100.5
xrbp rp vg vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xrbn rn vg vss sky130_fd_pr__res_high_po w=1.41 l=4.48

* WIRE ESTIMATES
cwrp rp vss 10f
cwrn rn vss 10f

.ends
