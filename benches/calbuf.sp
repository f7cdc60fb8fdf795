calbuf: calamp's calibration with the SAR's outputs through kit buffers
.include $ROOT/spice/consharm.spice

* DEVICE UNDER TEST
* calamp's deck and timing, with every SAR output reaching its pin through a kit buffer as
* in a user's logic.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn a0 a1 a2 a3 a4 a5 detrst strobe swap cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/ifload.inc

* SAR
* Reset through 0.31 us, both passes end at 2.0 us, and the gates are read over window B.
* clk_phase moves the clock against the LO as in calamp.
.param clk_phase=0
.param clk_delay={clk_phase / 360 / lo_hz}
vclk clkrun 0 pulse(0 {vdd} {0.3u + clk_delay} 100p 100p 24.9n 50n)
vclkstop clkrun clk pulse(0 {vdd} {2.1u + clk_delay} 100p 100p 24.9n 50n)
vrst rstn 0 pwl(0 0 0.31u 0 0.3102u {vdd})
abridge_in [cmp rstn clk] [dcmp drstn dclk] logic_in
asar [dcmp drstn dclk] [dsat ddone dswap dstrobe ddetrst d5 d4 d3 d2 d1 d0] sar
abridge_out [dsat ddone dswap dstrobe ddetrst d5 d4 d3 d2 d1 d0] [osat odone oswap ostrobe odetrst o5 o4 o3 o2 o1 o0] logic_out
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/chm_sar"]

* OUTPUT BUFFERS
xosat osat 0 0 vdd vdd sat sky130_fd_sc_hd__buf_2
xodone odone 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xoswap oswap 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2
xostrobe ostrobe 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xodetrst odetrst 0 0 vdd vdd detrst sky130_fd_sc_hd__buf_2
xo5 o5 0 0 vdd vdd a5 sky130_fd_sc_hd__buf_2
xo4 o4 0 0 vdd vdd a4 sky130_fd_sc_hd__buf_2
xo3 o3 0 0 vdd vdd a3 sky130_fd_sc_hd__buf_2
xo2 o2 0 0 vdd vdd a2 sky130_fd_sc_hd__buf_2
xo1 o1 0 0 vdd vdd a1 sky130_fd_sc_hd__buf_2
xo0 o0 0 0 vdd vdd a0 sky130_fd_sc_hd__buf_2

.control
set noaskquit
save v(vdd) v(xdut.gp) v(xdut.gn) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(done) v(sat)
* Against a 5 ps run, pk - ref at the strobes is off by up to 0.9 mV at a 50 ps step in
* this deck and by up to 0.17 mV at 10 ps, and the SAR reads such errors as codes.
tran 10p 2.95u 0 10p
.endc

.include $ROOT/benches/include/calread.inc
.end
