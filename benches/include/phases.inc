* LO PHASES
* lo_hz (200 MHz unless a bench alters it), 60 ps edges, 50 ohm each; phase k lags by k*45
* degrees. Each phase sits at vdd/2 for the operating point and starts switching at 5 ns, so
* the AC-coupled gate and tap nodes start at their running bias, as after the LO has run for
* a while. The AC stimulus is the square wave's fundamental, for benches that run an .ac.
.param lo_hz=200e6
.param ph_hi={vdd} ph_mid={vdd/2} ph_half={0.5/lo_hz} ph_period={1/lo_hz}
vph0 s0 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n 0 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} 0 {5e-9+ph_period} 0) r=5n td=0 ac {0.6366*vdd} 0
vph1 s1 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n 0 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} 0 {5e-9+ph_period} 0) r=5n td={1*ph_period/8} ac {0.6366*vdd} -45
vph2 s2 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n 0 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} 0 {5e-9+ph_period} 0) r=5n td={2*ph_period/8} ac {0.6366*vdd} -90
vph3 s3 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n 0 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} 0 {5e-9+ph_period} 0) r=5n td={3*ph_period/8} ac {0.6366*vdd} -135
vph4 s4 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n 0 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} 0 {5e-9+ph_period} 0) r=5n td={4*ph_period/8} ac {0.6366*vdd} -180
vph5 s5 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n 0 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} 0 {5e-9+ph_period} 0) r=5n td={5*ph_period/8} ac {0.6366*vdd} -225
vph6 s6 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n 0 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} 0 {5e-9+ph_period} 0) r=5n td={6*ph_period/8} ac {0.6366*vdd} -270
vph7 s7 0 pwl(0 {ph_mid} 4.99n {ph_mid} 5n 0 5.06n {ph_hi} {5e-9+ph_half} {ph_hi} {5.06e-9+ph_half} 0 {5e-9+ph_period} 0) r=5n td={7*ph_period/8} ac {0.6366*vdd} -315
rph0 s0 ph0 50
rph1 s1 ph1 50
rph2 s2 ph2 50
rph3 s3 ph3 50
rph4 s4 ph4 50
rph5 s5 ph5 50
rph6 s6 ph6 50
rph7 s7 ph7 50
