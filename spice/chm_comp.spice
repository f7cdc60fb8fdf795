.subckt chm_comp inp inn clk swap q qb vdd vss

* BIAS
* About 10 uA from a poly resistor into two diodes. The upper one sets the cascode gates.
xrb vdd nc vss sky130_fd_pr__res_high_po w=0.35 l=77
xmbc nc nc nb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmb nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 ; gm/ID 17 at 0.5 uA/um (nfet_01v8 L=2 table)

* INPUT SWAP
* Four equal switches, so each held input sees one switch opening and one closing on every
* change of swap and their charges cancel. They are small and lvt, because the inputs sit
* near 0.65 V and the gates reach only 1.71 V at ss_cold.
xmswb swb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpswb swb swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw sw swb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpsw sw swb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 inp swb gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw2 inn swb gaten vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw3 inp sw gaten vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsw4 inn sw gatep vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PREAMPLIFIER
* The inputs sit near 0.65 V, below what a pfet_01v8 pair can take with its |Vth| near 1 V,
* so the pair is nfet_01v8_lvt in weak inversion over a wide tail.
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 ; 20 uA
xmip dn gatep tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=10 ad=58 as=58 pd=405.8 ps=405.8 ; gm/ID 24 at 0.05 uA/um (nfet_01v8_lvt L=2 table)
xmin dp gaten tail vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 nf=10 ad=58 as=58 pd=405.8 ps=405.8

* The cascodes keep the StrongARM kickback on pon and pop off the held detector nodes.
xmcn pon nc dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xmcp pop nc dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xrlp vdd pon vss sky130_fd_pr__res_high_po w=1.41 l=340 ; 77 k
xrln vdd pop vss sky130_fd_pr__res_high_po w=1.41 l=340

* STRONGARM
* pop falls when gaten is above gatep, so the side driven by pop discharges oa for a high gatep.
xms tsa clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xm1 xa pop tsa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm2 xb pon tsa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm3 oa ob xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 ob oa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 oa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 ob clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT INVERTERS
* Equal loads on oa and ob whatever the latch holds, so that the last decision biases no other.
xmia sa oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna sa oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmib sb ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb sb ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
xmq1 nq sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2 q qb nq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq3 q sb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmq4 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1 nqb sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 qb q nqb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 qb sa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb4 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE ESTIMATES
cwgp gatep vss 5f
cwgn gaten vss 5f
cwsw sw vss 2f
cwswb swb vss 2f
cwpon pon vss 10f
cwpop pop vss 10f
cwoa oa vss 5f
cwob ob vss 5f
cwsa sa vss 2f
cwsb sb vss 2f
cwq q vss 5f
cwqb qb vss 5f

.ends
