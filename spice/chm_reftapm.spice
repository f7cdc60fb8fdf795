.subckt chm_reftapm pa pb pc na nb nc vg rp rn amp0 amp1 vdd vss

* MODE DECODE
* Slice 1 is half of chm_reftap's tap, slice 2 the other half and slice 3 a whole one.
* amp 0 (50 mVpp) leaves slice 1 alone, amp 1 (100 mVpp) adds slice 2, and amp 2 and 3
* (200 mVpp) add slice 3. An off slice's plates sit at vss and join the load.
xnor2 amp0 amp1 vss vss vdd vdd off2 sky130_fd_sc_hd__nor2_1
xinv2 off2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_1
xinv3a amp1 vss vss vdd vdd off3 sky130_fd_sc_hd__inv_1
xinv3b off3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_1

* RP SLICE 1
* Slice 1 is on in every mode and has no switch. The switched slices' RC moves their
* share of the fundamental by about 0.1 % against it, and the twelve MOS a tap that a
* tied-on gate would add cost more simulation time than the match is worth.
xcpa1_0 pa rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96 ; 8.96 fF, a 34th of chm_reftap's 5:7:5 at tt
xcpa1_1 pa rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa1_2 pa rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa1_3 pa rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa1_4 pa rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb1_0 pb rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb1_1 pb rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb1_2 pb rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb1_3 pb rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb1_4 pb rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb1_5 pb rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb1_6 pb rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcdpb1 pb vss sky130_fd_pr__cap_mim_m3_1 w=3.505 l=3.505 ; 3 units
xcpc1_0 pc rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc1_1 pc rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc1_2 pc rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc1_3 pc rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc1_4 pc rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96

* RP SLICE 2
* One switch finger per unit gives every switched plate the same RC, 25 to 28 ps at tt
* and 37 ps at ss_cold, so slices 2 and 3 keep their ratio at the LO and its harmonics.
* The b plate carries a balance MIM to vss of the a and c plates' excess over it. In
* the I and Q pair an odd phase drives one a and one c plate and an even phase one b
* plate, so every phase then sees the same MIM and switch load in every mode.
xmnpa2 pa on2 pa2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9 ; 1 um a unit, carries the low rail
xmppa2 pa off2 pa2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9 ; 3 um a unit, carries the high rail at the p mobility
xmspa2 pa2 off2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9 ; 0.5 um a unit, holds an off plate against rp's swing
xcpa2_0 pa2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa2_1 pa2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa2_2 pa2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa2_3 pa2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa2_4 pa2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xmnpb2 pb on2 pb2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xmppb2 pb off2 pb2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=8.7 as=8.7 pd=65.8 ps=65.8
xmspb2 pb2 off2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
xcpb2_0 pb2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb2_1 pb2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb2_2 pb2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb2_3 pb2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb2_4 pb2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb2_5 pb2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb2_6 pb2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcdpb2 pb2 vss sky130_fd_pr__cap_mim_m3_1 w=3.505 l=3.505 ; 3 units
xmnpc2 pc on2 pc2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmppc2 pc off2 pc2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9
xmspc2 pc2 off2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
xcpc2_0 pc2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc2_1 pc2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc2_2 pc2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc2_3 pc2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc2_4 pc2 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96

* RP SLICE 3
xmnpa3 pa on3 pa3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xmppa3 pa off3 pa3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=8.7 as=8.7 pd=65.8 ps=65.8
xmspa3 pa3 off3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
xcpa3_0 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_1 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_2 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_3 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_4 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_5 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_6 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_7 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_8 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpa3_9 pa3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xmnpb3 pb on3 pb3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmppb3 pb off3 pb3 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xmspb3 pb3 off3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=20 ad=2.9 as=2.9 pd=31.6 ps=31.6
xcpb3_0 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_1 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_2 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_3 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_4 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_5 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_6 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_7 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_8 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_9 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_10 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_11 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_12 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpb3_13 pb3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcdpb3 pb3 vss sky130_fd_pr__cap_mim_m3_1 w=5.025 l=5.025 ; 6 units
xmnpc3 pc on3 pc3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xmppc3 pc off3 pc3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=8.7 as=8.7 pd=65.8 ps=65.8
xmspc3 pc3 off3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
xcpc3_0 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_1 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_2 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_3 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_4 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_5 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_6 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_7 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_8 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcpc3_9 pc3 rp sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96

* RN SLICE 1
xcna1_0 na rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna1_1 na rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna1_2 na rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna1_3 na rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna1_4 na rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb1_0 nb rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb1_1 nb rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb1_2 nb rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb1_3 nb rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb1_4 nb rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb1_5 nb rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb1_6 nb rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcdnb1 nb vss sky130_fd_pr__cap_mim_m3_1 w=3.505 l=3.505 ; 3 units
xcnc1_0 nc rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc1_1 nc rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc1_2 nc rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc1_3 nc rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc1_4 nc rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96

* RN SLICE 2
xmnna2 na on2 na2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmpna2 na off2 na2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9
xmsna2 na2 off2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
xcna2_0 na2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna2_1 na2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna2_2 na2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna2_3 na2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna2_4 na2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xmnnb2 nb on2 nb2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xmpnb2 nb off2 nb2 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=8.7 as=8.7 pd=65.8 ps=65.8
xmsnb2 nb2 off2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
xcnb2_0 nb2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb2_1 nb2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb2_2 nb2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb2_3 nb2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb2_4 nb2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb2_5 nb2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb2_6 nb2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcdnb2 nb2 vss sky130_fd_pr__cap_mim_m3_1 w=3.505 l=3.505 ; 3 units
xmnnc2 nc on2 nc2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xmpnc2 nc off2 nc2 vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=5 ad=4.35 as=4.35 pd=32.9 ps=32.9
xmsnc2 nc2 off2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
xcnc2_0 nc2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc2_1 nc2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc2_2 nc2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc2_3 nc2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc2_4 nc2 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96

* RN SLICE 3
xmnna3 na on3 na3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xmpna3 na off3 na3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=8.7 as=8.7 pd=65.8 ps=65.8
xmsna3 na3 off3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
xcna3_0 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_1 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_2 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_3 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_4 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_5 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_6 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_7 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_8 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcna3_9 na3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xmnnb3 nb on3 nb3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpnb3 nb off3 nb3 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=131.6 ps=131.6
xmsnb3 nb3 off3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=20 ad=2.9 as=2.9 pd=31.6 ps=31.6
xcnb3_0 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_1 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_2 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_3 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_4 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_5 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_6 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_7 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_8 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_9 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_10 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_11 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_12 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnb3_13 nb3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcdnb3 nb3 vss sky130_fd_pr__cap_mim_m3_1 w=5.025 l=5.025 ; 6 units
xmnnc3 nc on3 nc3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
xmpnc3 nc off3 nc3 vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=10 ad=8.7 as=8.7 pd=65.8 ps=65.8
xmsnc3 nc3 off3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
xcnc3_0 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_1 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_2 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_3 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_4 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_5 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_6 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_7 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_8 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96
xcnc3_9 nc3 rn sky130_fd_pr__cap_mim_m3_1 w=1.96 l=1.96

* LOAD AND BIAS
* A 1.96 um unit has the highest area for its perimeter at 8.96 fF, and a 1.0 um strip
* about 127 um long has the same ratio of the two, so tap and load move alike at the cap
* corners. Wider strips would need shorter lengths and more instances. The node's MIM
* total is chm_reftap's (10.4 pF a side with the slices), so the followers keep their
* share and Rb keeps the high-pass time constant. The strips are 0.3 um longer than the
* exact match, which centres the 100 mVpp mode on chm_reftap over the corners.
xclp0 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725 ; 298 fF, the units' perimeter share
xclp1 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp2 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp3 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp4 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp5 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp6 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp7 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp8 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp9 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp10 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp11 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp12 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp13 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp14 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp15 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp16 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp17 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp18 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp19 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp20 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp21 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp22 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp23 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp24 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp25 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp26 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp27 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp28 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp29 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp30 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp31 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xclp32 rp vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln0 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln1 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln2 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln3 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln4 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln5 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln6 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln7 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln8 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln9 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln10 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln11 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln12 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln13 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln14 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln15 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln16 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln17 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln18 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln19 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln20 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln21 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln22 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln23 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln24 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln25 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln26 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln27 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln28 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln29 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln30 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln31 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xcln32 rn vss sky130_fd_pr__cap_mim_m3_1 w=1.0 l=127.725
xrbp rp vg vss sky130_fd_pr__res_high_po w=1.41 l=4.48
xrbn rn vg vss sky130_fd_pr__res_high_po w=1.41 l=4.48

* WIRE ESTIMATES
cwrp rp vss 10f
cwrn rn vss 10f
cwon2 on2 vss 10f
cwoff2 off2 vss 10f
cwon3 on3 vss 10f
cwoff3 off3 vss 10f

.ends
