.subckt chm_atten inp inn outp outn b0 b1 b2 b3 b4 b5 vdd vss

* SERIES
xrsp inp outp vss sky130_fd_pr__res_high_po w=1.41 l=4.7
xrsn inn outn vss sky130_fd_pr__res_high_po w=1.41 l=4.7

* SWITCHED LEGS
* Half legs are series or parallel copies of one unit (w=1.41 l=5.6), so the binary
* weights hold over corners. Each switch sits at its leg's centre, on the line's common mode.
* The least significant leg is about 0.05 of the line's conductance at 200 MHz, so no step
* passes 0.45 dB and 63 steps give 12 to 13 dB.

xr0p0 outp m0p0 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0p1 m0p0 m0p1 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0p2 m0p1 m0p2 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0p3 m0p2 m0p3 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0p4 m0p3 m0p4 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0p5 m0p4 m0p5 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0p6 m0p5 m0p6 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0p7 m0p6 m0p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0n0 outn m0n0 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0n1 m0n0 m0n1 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0n2 m0n1 m0n2 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0n3 m0n2 m0n3 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0n4 m0n3 m0n4 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0n5 m0n4 m0n5 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0n6 m0n5 m0n6 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr0n7 m0n6 m0n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xms0 m0p b0 m0n vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58

xr1p0 outp m1p0 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr1p1 m1p0 m1p1 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr1p2 m1p1 m1p2 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr1p3 m1p2 m1p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr1n0 outn m1n0 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr1n1 m1n0 m1n1 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr1n2 m1n1 m1n2 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr1n3 m1n2 m1n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xms1 m1p b1 m1n vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16

xr2p0 outp m2p0 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr2p1 m2p0 m2p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr2n0 outn m2n0 vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr2n1 m2n0 m2n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xms2 m2p b2 m2n vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=38.32 ps=38.32

xr3p0 outp m3p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr3n0 outn m3n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xms3 m3p b3 m3n vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=8 ad=10.44 as=10.44 pd=76.64 ps=76.64

xr4p0 outp m4p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr4p1 outp m4p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr4n0 outn m4n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr4n1 outn m4n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xms4 m4p b4 m4n vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=16 ad=20.88 as=20.88 pd=153.3 ps=153.3 ; Ron near 95 ohm at ss_cold, 6 % of the leg

xr5p0 outp m5p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr5p1 outp m5p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr5p2 outp m5p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr5p3 outp m5p vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr5n0 outn m5n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr5n1 outn m5n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr5n2 outn m5n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xr5n3 outn m5n vss sky130_fd_pr__res_high_po w=1.41 l=5.6
xms5 m5p b5 m5n vss sky130_fd_pr__nfet_01v8_lvt w=144 l=0.15 nf=32 ad=41.76 as=41.76 pd=306.6 ps=306.6 ; Ron near 48 ohm at ss_cold, 6 % of the leg

* WIRE ESTIMATES
cwoutp outp vss 10f
cwoutn outn vss 10f

.ends
