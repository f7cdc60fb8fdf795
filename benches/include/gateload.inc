* GATE LOAD
* The quad with its bias network, and D1 at half today's follower area (100/2 each) with its
* own sink mirror fed from the bias. The Q gates carry an exact copy.
.subckt lofilt_gate gp gn vdd vss
xbias vdd vss itail vg vrf idet chm_bias
xmixer rfp rfn gp gn ifp ifn vrf vg itail vdd vss xp xn chm_mixer
rrfp rfp vss 25
rrfn rfn vss 25
xmdh idet idet vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=20 ad=29 as=29 pd=211.6 ps=211.6
xmfp vdd gp pk vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=5 ad=29 as=29 pd=203 ps=203
xmfn vdd gn pk vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=5 ad=29 as=29 pd=203 ps=203
xmsk pk idet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xchk pk vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* NEXT-STAGE LOAD
xclp ifp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcln ifn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xmlp vss ifp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmln vss ifn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
