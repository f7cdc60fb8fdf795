lo_absent: the SAR's calibration with the LO stopped, under a planted comparator offset of either sign
.include $ROOT/spice/consharm.spice

* DEVICE UNDER TEST
xdut vdd 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rfp rfn ifp ifn a0 a1 a2 a3 a4 a5 detrst strobe swap cmp consharm
rrfp rfp 0 25
rrfn rfn 0 25
.include $ROOT/benches/include/ifload.inc

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1

* STOPPED PHASES
* A divider stopped with its first four phases high, each through 50 ohm.
vph0 s0 0 {vdd}
vph1 s1 0 {vdd}
vph2 s2 0 {vdd}
vph3 s3 0 {vdd}
vph4 s4 0 0
vph5 s5 0 0
vph6 s6 0 0
vph7 s7 0 0
rph0 s0 ph0 50
rph1 s1 ph1 50
rph2 s2 ph2 50
rph3 s3 ph3 50
rph4 s4 ph4 50
rph5 s5 ph5 50
rph6 s6 ph6 50
rph7 s7 ph7 50

* PLANTED OFFSET
* The current enters the preamplifier's output on the pon side, after the input swap, so it
* keeps its sign through both passes as the pair's own offset does, and the held detector
* nodes are left alone. 0.2 uA into the 77 k load is about 1 mV at the input at tt. The
* first calibration runs with it positive, the second with it negative.
.param plant=0.2u
iplant 0 xdut.xcomp.pon pwl(0 {plant} 2.25u {plant} 2.26u {-plant})

* SAR
* Two calibrations of 34 clocks each, read at 2.23 and 4.48 us. Reset is released 0.5 us
* after each move to the reset code, because the code step kicks the gates and the held
* nodes take that long to come back to rest.
vclk clk 0 pulse(0 {vdd} 0.5u 100p 100p 24.9n 50n)
vrst rstn 0 pwl(0 0 0.51u 0 0.5102u {vdd} 2.25u {vdd} 2.2502u 0 2.76u 0 2.7602u {vdd})
abridge_in [cmp rstn clk] [dcmp drstn dclk] logic_in
asar [dcmp drstn dclk] [dsat ddone dswap dstrobe ddetrst d5 d4 d3 d2 d1 d0] sar
abridge_out [dsat ddone dswap dstrobe ddetrst d5 d4 d3 d2 d1 d0] [sat done swap strobe detrst a5 a4 a3 a2 a1 a0] logic_out
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/chm_sar"]

.control
set noaskquit
save v(vdd) v(xdut.xcomp.pon) v(xdut.xcomp.pop) v(xdut.pk) v(xdut.ref)
+ v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(done) v(sat)
tran 100p 4.5u 0 1n
meas tran rail find v(vdd) at=4.49u
let half = rail / 2

* PLANT CONNECTED
* With the LO stopped and the held nodes at rest, the preamplifier's output difference is
* the planted current alone, about 15 mV at tt. It is read at the operating point and at
* the end, and must take the plant's sign each time.
meas tran pon_first find v(xdut.xcomp.pon) at=0
meas tran pop_first find v(xdut.xcomp.pop) at=0
meas tran pon_second find v(xdut.xcomp.pon) at=4.49u
meas tran pop_second find v(xdut.xcomp.pop) at=4.49u
let plant_first_mv = 1e3 * (pon_first - pop_first)
let plant_second_mv = 1e3 * (pon_second - pop_second)
let connected = (plant_first_mv gt 5) * (plant_second_mv lt -5)
echo "plant_positive_mv = $&plant_first_mv"
echo "plant_negative_mv = $&plant_second_mv"

* RESULTS OF BOTH CALIBRATIONS
foreach run 1 2
  if $run = 1
    let tread = 2.23e-6
    set sign = positive
  else
    let tread = 4.48e-6
    set sign = negative
  end
  meas tran bit0_$sign find v(a0) at=$&tread
  meas tran bit1_$sign find v(a1) at=$&tread
  meas tran bit2_$sign find v(a2) at=$&tread
  meas tran bit3_$sign find v(a3) at=$&tread
  meas tran bit4_$sign find v(a4) at=$&tread
  meas tran bit5_$sign find v(a5) at=$&tread
  meas tran done_level_$sign find v(done) at=$&tread
  meas tran sat_level_$sign find v(sat) at=$&tread
  let low = (bit0_$sign gt half) + 2*(bit1_$sign gt half) + 4*(bit2_$sign gt half)
  let code_$sign = low + 8*(bit3_$sign gt half) + 16*(bit4_$sign gt half) + 32*(bit5_$sign gt half)
  let done_$sign = done_level_$sign gt half
  let sat_$sign = sat_level_$sign gt half
end
echo "code_positive = $&code_positive"
echo "code_negative = $&code_negative"
echo "done_positive = $&done_positive"
echo "done_negative = $&done_negative"
echo "cal_sat_positive = $&sat_positive"
echo "cal_sat_negative = $&sat_negative"

* Each figure is 1 only when both calibrations raised it and the plant was seen.
let cal_sat = connected * sat_positive * sat_negative
let done_flag = connected * done_positive * done_negative
echo "cal_sat = $&cal_sat"
echo "done = $&done_flag"
.endc
.end
