.subckt chm_peakdet gp gn rp rn rst pk ref idet vdd vss

* SINK REFERENCE
* 10 uA at 0.1 uA/um and L = 20 um, gm/ID 13.5 as at 1 uA/um in the nfet_01v8 L=2 table.
xmd idet idet vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 nf=20 ad=29 as=29 pd=211.6 ps=211.6

* DETECTOR 1
* Followers at 400 um2 each hold the D1 to D2 offset near 0.17 mV (1 sigma).
xmf1p vdd gp pk vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xmf1n vdd gn pk vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xms1 pk idet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; 2 uA
* The reset sink is a quarter of the hold sink. One clock of reset still lowers the held node
* by some 20 mV, far more than a code step moves it, and the kick that this drop couples
* through the followers onto gp/gn and rp/rn, whose capacitances differ twofold, stays
* under a tenth of a code step at the strobe.
xmr1 pk idet sr1 vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 0.5 uA in reset
xmw1 sr1 rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch1 pk vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* DETECTOR 2
xmf2p vdd rp ref vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xmf2n vdd rn ref vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=10 ad=58 as=58 pd=405.8 ps=405.8
xms2 ref idet vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmr2 ref idet sr2 vss sky130_fd_pr__nfet_01v8 w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmw2 sr2 rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xch2 ref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* WIRE ESTIMATES
cwpk pk vss 10f
cwref ref vss 10f
cwsr1 sr1 vss 2f
cwsr2 sr2 vss 2f

.ends
