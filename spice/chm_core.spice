.subckt chm_core vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn lqp lqn
+ p1p p1n p2p p2n gp gn xp xn vrf vg itail

* LO GENERATION
xinterp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lip lin lqp lqn vss chm_interp

* I FILTER AND GATE COUPLING
* The attenuator sits outside the core between p1 and p2.
xlpfi lip lin p1p p1n p2p p2n gp gn vss chm_lpf

* MIXER
* xp and xn are brought out so that benches can probe the quad's source nodes.
xmixer rfp rfn gp gn ifp ifn vrf vg itail vdd vss xp xn chm_mixer

.ends chm_core
