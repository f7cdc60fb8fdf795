* Shared by lofilt and lofilthd: the interpolator, two filters and two identical gate loads.
.include $ROOT/spice/chm_interp.spice
.include $ROOT/spice/chm_lofilt.spice
.include $ROOT/spice/chm_mixer.spice

.param band=3

* LO PHASES
* As the shared phase sources, with the swing scaled about vdd/2 by drive. drive below 1 stands
* in for a level control that keeps the interpolator's Thevenin resistance.
.param lo_hz=200e6 drive=1
.param ph_mid={vdd/2} ph_lo={vdd/2*(1-drive)} ph_hi={vdd/2*(1+drive)}
.param ph_half={0.5/lo_hz} ph_period={1/lo_hz}
vph0 s0 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n {ph_lo} 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} {ph_lo} {5e-9+ph_period} {ph_lo}) r=5n td=0 ac {0.6366*vdd*drive} 0
vph1 s1 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n {ph_lo} 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} {ph_lo} {5e-9+ph_period} {ph_lo}) r=5n td={1*ph_period/8} ac {0.6366*vdd*drive} -45
vph2 s2 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n {ph_lo} 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} {ph_lo} {5e-9+ph_period} {ph_lo}) r=5n td={2*ph_period/8} ac {0.6366*vdd*drive} -90
vph3 s3 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n {ph_lo} 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} {ph_lo} {5e-9+ph_period} {ph_lo}) r=5n td={3*ph_period/8} ac {0.6366*vdd*drive} -135
vph4 s4 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n {ph_lo} 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} {ph_lo} {5e-9+ph_period} {ph_lo}) r=5n td={4*ph_period/8} ac {0.6366*vdd*drive} -180
vph5 s5 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n {ph_lo} 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} {ph_lo} {5e-9+ph_period} {ph_lo}) r=5n td={5*ph_period/8} ac {0.6366*vdd*drive} -225
vph6 s6 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n {ph_lo} 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} {ph_lo} {5e-9+ph_period} {ph_lo}) r=5n td={6*ph_period/8} ac {0.6366*vdd*drive} -270
vph7 s7 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n {ph_lo} 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} {ph_lo} {5e-9+ph_period} {ph_lo}) r=5n td={7*ph_period/8} ac {0.6366*vdd*drive} -315
rph0 s0 ph0 50
rph1 s1 ph1 50
rph2 s2 ph2 50
rph3 s3 ph3 50
rph4 s4 ph4 50
rph5 s5 ph5 50
rph6 s6 ph6 50
rph7 s7 ph7 50

* SUPPLY
vsup vdd 0 {vdd}

* BAND SETTING
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * floor(band / 2)}

* INTERPOLATOR AND FILTERS
xinterp ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lip lin lqp lqn 0 chm_interp
xfilti lip lin gp gn band0 band1 vdd 0 chm_lofilt
xfiltq lqp lqn gqp gqn band0 band1 vdd 0 chm_lofilt

.include $ROOT/benches/include/gateload.inc
xgatei gp gn vdd 0 lofilt_gate
xgateq gqp gqn vdd 0 lofilt_gate

* BAND EDGES (MHz)
.csparam bottom0=100 top0=156 bottom1=148 top1=236 bottom2=224 top2=345 bottom3=328 top3=500
