.subckt chm_mixer rfp rfn gp gn ifp ifn vrf vg itail ibleed vdd vss

* RF INPUT COUPLING
xcinp rfp rgp sky130_fd_pr__cap_mim_m3_1 w=33 l=33 ; 2.2 pF
xcinn rfn rgn sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrinp rgp vrf vss sky130_fd_pr__res_high_po w=0.35 l=39 ; 40 k, 2 MHz input high-pass
xrinn rgn vrf vss sky130_fd_pr__res_high_po w=0.35 l=39

* LO GATE BIAS
* Rb (about 2.9 k) with the 3.3 pF LO coupling MIM and about 2.3 pF of quad and detector
* gates places the LO high-pass near 9.6 MHz. The reference tap and the Q path's dummy
* gate load copy this time constant, so change them together.
xrbp gp vg vss sky130_fd_pr__res_high_po w=1.41 l=11
xrbn gn vg vss sky130_fd_pr__res_high_po w=1.41 l=11

* TAIL
* The tail runs 8 % under its 24:1 ratio because its drain sits 0.5 V below the diode's.
xmtd itail itail vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 25 uA, gm/ID 12.6 at 5 uA/um (nfet_01v8 L=0.5 table)
xmt tail itail vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=24 ad=34.8 as=34.8 pd=253.9 ps=253.9 ; 550 uA

* TRANSCONDUCTOR
xmrp xp rgp tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=211.6 ps=211.6 ; 275 uA, gm/ID 15.4 at 2.8 uA/um (nfet_01v8 L=0.5 table)
xmrn xn rgn tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=211.6 ps=211.6

* BLEED
xmbd ibleed ibleed vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 20 uA, gm/ID 5.7 at 4 uA/um (pfet_01v8 L=1 table)
xmbp xp ibleed vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=9 ad=13.05 as=13.05 pd=95.2 ps=95.2 ; 175 uA
xmbn xn ibleed vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1 nf=9 ad=13.05 as=13.05 pd=95.2 ps=95.2

* QUAD
* 50 uA a device at 1.1 uA/um, Vov0 95 mV, gm/ID 15 (between the nfet_01v8 L=1 and L=2
* tables, 16.4 and 13.6). L is 1.5 um so that the quad's flicker noise at 5 MHz stays
* under half its thermal noise.
xmq1 ifp gp xp vss sky130_fd_pr__nfet_01v8 w=45 l=1.5 nf=6 ad=13.05 as=13.05 pd=93.48 ps=93.48
xmq2 ifn gn xp vss sky130_fd_pr__nfet_01v8 w=45 l=1.5 nf=6 ad=13.05 as=13.05 pd=93.48 ps=93.48
xmq3 ifp gn xn vss sky130_fd_pr__nfet_01v8 w=45 l=1.5 nf=6 ad=13.05 as=13.05 pd=93.48 ps=93.48
xmq4 ifn gp xn vss sky130_fd_pr__nfet_01v8 w=45 l=1.5 nf=6 ad=13.05 as=13.05 pd=93.48 ps=93.48

* LOADS
xrlp vdd ifp vss sky130_fd_pr__res_high_po w=1.41 l=11.8 ; 3 k, gm RL 12.5
xrln vdd ifn vss sky130_fd_pr__res_high_po w=1.41 l=11.8

* WIRE ESTIMATES
cwgp gp vss 15f
cwgn gn vss 15f
cwxp xp vss 20f
cwxn xn vss 20f
cwifp ifp vss 20f
cwifn ifn vss 20f

.ends
