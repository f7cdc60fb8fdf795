chain: Consharm downconverting four tones, calibrated by the SAR in the loop
.include $ROOT/spice/consharm.spice

* DEVICE UNDER TEST
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn a0 a1 a2 a3 a4 a5 detrst strobe swap cmp consharm

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

.include $ROOT/benches/include/phases.inc

.include $ROOT/benches/include/rf4.inc
.include $ROOT/benches/include/ifload.inc

* SAR
* Reset is held through window A (0.1 to 0.3 us) and both passes end at 2.0 us. Window B
* runs from 2.55 to 2.95 us, because the detectors' held nodes recover from their last reset
* (1.85 us) for about 0.5 us and move the gate load with them. The clock runs only from 0.3
* to 2.075 us, because the SAR does nothing in reset or once done, and each clock edge costs
* co-simulation time. The second source cancels the first from 2.1 us on.
vclk clkrun 0 pulse(0 {vdd} 0.3u 100p 100p 24.9n 50n)
vclkstop clkrun clk pulse(0 {vdd} 2.1u 100p 100p 24.9n 50n)
vrst rstn 0 pwl(0 0 0.31u 0 0.3102u {vdd})
abridge_in [cmp rstn clk] [dcmp drstn dclk] logic_in
asar [dcmp drstn dclk] [dsat ddone dswap dstrobe ddetrst d5 d4 d3 d2 d1 d0] sar
abridge_out [dsat ddone dswap dstrobe ddetrst d5 d4 d3 d2 d1 d0] [sat done swap strobe detrst a5 a4 a3 a2 a1 a0] logic_out
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/chm_sar"]

.control
save v(ifp) v(ifn) v(xdut.gp) v(xdut.gn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn) v(vdd) i(vsup)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(done) v(sat)
tran 20p 2.96u 0 20p

* POWER IN WINDOW B
let psupply = -v(vdd) * i(vsup)
let pphase = (v(ph0)*(v(s0)-v(ph0)) + v(ph1)*(v(s1)-v(ph1)) + v(ph2)*(v(s2)-v(ph2)) + v(ph3)*(v(s3)-v(ph3)) + v(ph4)*(v(s4)-v(ph4)) + v(ph5)*(v(s5)-v(ph5)) + v(ph6)*(v(s6)-v(ph6)) + v(ph7)*(v(s7)-v(ph7))) / 50
meas tran psupply_avg avg psupply from=2.55u to=2.95u
meas tran pphase_avg avg pphase from=2.55u to=2.95u
let power_mw = (psupply_avg + pphase_avg) * 1e3
let supply_mw = psupply_avg * 1e3
let phase_mw = pphase_avg * 1e3
echo "power_mw = $&power_mw"
echo "supply_mw = $&supply_mw"
echo "phase_mw = $&phase_mw"

* RESULT OF THE SEARCH
meas tran bit0 find v(a0) at=2.95u
meas tran bit1 find v(a1) at=2.95u
meas tran bit2 find v(a2) at=2.95u
meas tran bit3 find v(a3) at=2.95u
meas tran bit4 find v(a4) at=2.95u
meas tran bit5 find v(a5) at=2.95u
meas tran done_level find v(done) at=2.95u
meas tran sat_level find v(sat) at=2.95u
let code = (bit0 gt 0.9) + 2*(bit1 gt 0.9) + 4*(bit2 gt 0.9) + 8*(bit3 gt 0.9) + 16*(bit4 gt 0.9) + 32*(bit5 gt 0.9)
let done_flag = done_level gt 0.9
let cal_sat = sat_level gt 0.9
echo "code = $&code"
echo "done = $&done_flag"
echo "cal_sat = $&cal_sat"

* WAVEFORMS FOR THE SPECTRA
let ifd = v(ifp) - v(ifn)
let lod = v(xdut.gp) - v(xdut.gn)
let rfd = v(rfp) - v(rfn)
let xd = v(xdut.xp) - v(xdut.xn)
set wr_singlescale
set wr_vecnames
wrdata chain.dat ifd lod rfd xd
.endc
.end
