calamp: the SAR's calibration in the chain's timing, read at the chain's window B, no RF tones
.include $ROOT/spice/consharm.spice

* DEVICE UNDER TEST
* The chain's deck and timing with the RF port terminated and no tones, so only the
* fundamental at the gates is read and a 50 ps step is enough for it.
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn a0 a1 a2 a3 a4 a5 detrst strobe swap cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/ifload.inc

* SAR
* As in the chain: reset through 0.31 us, both passes end at 2.0 us, and the gates are
* read over window B (2.55 to 2.95 us), after the detectors' held nodes have recovered.
* The clock is locked to the LO, so every strobe lands at one LO phase. clk_phase moves the
* clock later by that many LO degrees, as a user's clock tree would.
.param clk_phase=0
.param clk_delay={clk_phase / 360 / lo_hz}
vclk clkrun 0 pulse(0 {vdd} {0.3u + clk_delay} 100p 100p 24.9n 50n)
vclkstop clkrun clk pulse(0 {vdd} {2.1u + clk_delay} 100p 100p 24.9n 50n)
vrst rstn 0 pwl(0 0 0.31u 0 0.3102u {vdd})
abridge_in [cmp rstn clk] [dcmp drstn dclk] logic_in
asar [dcmp drstn dclk] [dsat ddone dswap dstrobe ddetrst d5 d4 d3 d2 d1 d0] sar
abridge_out [dsat ddone dswap dstrobe ddetrst d5 d4 d3 d2 d1 d0] [sat done swap strobe detrst a5 a4 a3 a2 a1 a0] logic_out
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/chm_sar"]

.control
set noaskquit
save v(vdd) v(xdut.gp) v(xdut.gn) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(done) v(sat)
tran 20p 2.95u 0 50p
.endc

.include $ROOT/benches/include/calread.inc
.end
