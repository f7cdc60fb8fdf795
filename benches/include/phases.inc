* LO PHASES
* 200 MHz, 60 ps edges, 50 ohm each; phase k lags by k*45 degrees.
vph0 s0 0 pulse(0 {vdd} 0 60p 60p 2.44n 5n)
vph1 s1 0 pulse(0 {vdd} 625p 60p 60p 2.44n 5n)
vph2 s2 0 pulse(0 {vdd} 1.25n 60p 60p 2.44n 5n)
vph3 s3 0 pulse(0 {vdd} 1.875n 60p 60p 2.44n 5n)
vph4 s4 0 pulse(0 {vdd} 2.5n 60p 60p 2.44n 5n)
vph5 s5 0 pulse(0 {vdd} 3.125n 60p 60p 2.44n 5n)
vph6 s6 0 pulse(0 {vdd} 3.75n 60p 60p 2.44n 5n)
vph7 s7 0 pulse(0 {vdd} 4.375n 60p 60p 2.44n 5n)
rph0 s0 ph0 50
rph1 s1 ph1 50
rph2 s2 ph2 50
rph3 s3 ph3 50
rph4 s4 ph4 50
rph5 s5 ph5 50
rph6 s6 ph6 50
rph7 s7 ph7 50
