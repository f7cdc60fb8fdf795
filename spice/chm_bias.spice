.subckt chm_bias vdd vss itail vg vrf idet

* CONSTANT-GM CORE
* Two 2 um PMOS fingers and a 3 um NMOS diode carry 5 uA a branch, gm/ID 14.5 at 1.67 uA/um (nfet_01v8 L=1 table).
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xmn2 pb nb ns vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=8 ad=3.48 as=3.48 pd=28.64 ps=28.64
xrs ns vss vss sky130_fd_pr__res_high_po w=0.69 l=27 ; 13 k
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; gm/ID 9.7 at 1.25 uA/um (pfet_01v8 L=1 table)
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* START-UP
* The long pull-up keeps st high only while nb is low, so xmsi carries no current once the core runs.
xmsu st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmss st nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsi pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CURRENTS
xmpt itail pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2 ; 100 uA, the mixer's one reference
xmpd idet pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 10 uA

* RF GATE LEVEL
* Pair replica at the pair's 2.8 uA/um on a resistor drop that tracks the tail's Vdsat.
xmpr vrf pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 10 uA
xmrr vrf vrf tr vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.5 nf=1 ad=1.04 as=1.04 pd=7.78 ps=7.78
xrt tr vss vss sky130_fd_pr__res_high_po w=0.69 l=55 ; 26 k
xcrf vrf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* QUAD GATE LEVEL
* Quad replica at the quad's 1.1 uA/um on a resistor drop that sets the pair's drain level.
* VG charges about 80 pF through the gate, tap and Q-path bias resistors, so the replica
* runs at 40 uA to slew it within the start-up time at ss_cold.
xmpg vg pb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28 ; 40 uA
xmqr vg vg xr vss sky130_fd_pr__nfet_01v8 w=36 l=1.5 nf=4 ad=10.44 as=10.44 pd=74.32 ps=74.32
xrx xr vss vss sky130_fd_pr__res_high_po w=1.41 l=55 ; 13 k
xcvg vg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends
