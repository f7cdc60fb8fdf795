.subckt chm_mixer rfp rfn gp gn ifp ifn vrf vg itail vdd vss xp xn

* RF INPUT COUPLING
xcinp rfp rgp sky130_fd_pr__cap_mim_m3_1 w=33 l=33 ; 2.2 pF
xcinn rfn rgn sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrinp rgp vrf vss sky130_fd_pr__res_high_po w=0.35 l=39 ; 40 k, 2 MHz input high-pass
xrinn rgn vrf vss sky130_fd_pr__res_high_po w=0.35 l=39

* LO GATE BIAS
* Rb (about 2.8 k) with the 3.3 pF LO coupling MIM and about 2.3 pF of quad and detector
* gates places the LO high-pass near 10 MHz, and at 8 MHz or more with ff transistors and
* high passives. The reference tap and the Q path's dummy gate load copy this time
* constant, so change them together.
xrbp gp vg vss sky130_fd_pr__res_high_po w=1.41 l=10.5
xrbn gn vg vss sky130_fd_pr__res_high_po w=1.41 l=10.5

* TAIL
* The tail runs 8 % under its 15:1 ratio because its drain sits 0.5 V below the diode's.
xmtd itail itail vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; 100 uA, gm/ID 12.6 at 5 uA/um (nfet_01v8 L=0.5 table), four fingers for matching
xmt tail itail vss vss sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=60 ad=87 as=87 pd=634.8 ps=634.8 ; 1.4 mA

* TRANSCONDUCTOR
* 2.5 times the first cut's gm at the same gm/ID, so the conversion gain rises about 8 dB at low frequency over
* the quad's and loads' noise, which set the noise figure.
xmrp xp rgp tail vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=529 ps=529 ; 690 uA, gm/ID 15.4 at 2.8 uA/um (nfet_01v8 L=0.5 table)
xmrn xn rgn tail vss sky130_fd_pr__nfet_01v8 w=250 l=0.5 nf=50 ad=72.5 as=72.5 pd=529 ps=529

* BLEED
* The bleed takes the pair's added current, so the quad keeps its 100 uA a side, its Vov0
* and its noise. Its reference is sunk by a copy of the tail diode, so a reference error
* moves tail and bleed together and the quad current only in proportion.
xmbs vbleed itail vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; 100 uA, common centroid with xmtd
xmbd vbleed vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9 ; 100 uA, gm/ID 5.7 at 4 uA/um (pfet_01v8 L=1 table), five fingers for matching
xmbp xp vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=30 ad=43.5 as=43.5 pd=317.6 ps=317.6 ; 580 uA
xmbn xn vbleed vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=30 ad=43.5 as=43.5 pd=317.6 ps=317.6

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

.ends
