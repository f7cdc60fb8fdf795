mixer: conversion gain and harmonic rejection of chm_mixer with a clean 100 mVpp LO
.include $ROOT/spice/chm_bias.spice
.include $ROOT/spice/chm_mixer.spice

* SUPPLIES
* The bias has its own supply source, so that vsup carries the mixer's current alone.
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vsupb vsupplyb 0 {vdd}
rsupb vsupplyb vddb 0.5

* BIAS AND MIXER
xbias vddb 0 itail vg vrf idet chm_bias
xmix rfp rfn gp gn ifp ifn vrf vg itail vdd 0 xp xn chm_mixer
xmdet idet idet 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=20 ad=29 as=29 pd=211.6 ps=211.6 ; detector's sink diode

* LO
* A 300 ohm source stands in for the LO filter's last pole, ahead of the filter's 3.3 pF
* coupling MIM. The amplitude is set in the control block from an .ac of the gate divider.
vlop lop 0 dc 0 ac 0.5 sin(0 25m 200meg)
vlon lon 0 dc 0 ac 0.5 180 sin(0 -25m 200meg)
rlop lop lopr 300
rlon lon lonr 300
xccp lopr gp sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xccn lonr gn sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6

* DETECTOR INPUT ESTIMATE
xcdp gp 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcdn gn 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

.include $ROOT/benches/include/rf4.inc
.include $ROOT/benches/include/ifload.inc

.control
set noaskquit

* OPERATING POINT
op
let itail_ua = @m.xmix.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
let vg_v = v(vg)
let vrf_v = v(vrf)
let quad_vov0_mv = (@m.xmix.xmq1.msky130_fd_pr__nfet_01v8[vgs] - @m.xmix.xmq1.msky130_fd_pr__nfet_01v8[vth]) * 1e3
let if_dc_v = v(ifp)
let tail_margin_mv = (@m.xmix.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmt.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let pair_margin_mv = (@m.xmix.xmrp.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmrp.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let quad_margin_mv = (@m.xmix.xmq1.msky130_fd_pr__nfet_01v8[vds] - @m.xmix.xmq1.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let bleed_margin_mv = (abs(@m.xmix.xmbp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xmix.xmbp.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let pair_gm_id = @m.xmix.xmrp.msky130_fd_pr__nfet_01v8[gm] / @m.xmix.xmrp.msky130_fd_pr__nfet_01v8[id]
let quad_ua = @m.xmix.xmq1.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm_rl = @m.xmix.xmrp.msky130_fd_pr__nfet_01v8[gm] * (v(vdd) - v(ifp)) / (2 * quad_ua * 1e-6)
echo "itail_ua = $&itail_ua"
echo "quad_ua = $&quad_ua"
echo "vg_v = $&vg_v"
echo "vrf_v = $&vrf_v"
echo "quad_vov0_mv = $&quad_vov0_mv"
echo "if_dc_v = $&if_dc_v"
echo "pair_gm_id = $&pair_gm_id"
echo "gm_rl = $&gm_rl"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "quad_margin_mv = $&quad_margin_mv"
echo "bleed_margin_mv = $&bleed_margin_mv"

* LO LEVEL
* The sources give 1 V differential in the .ac, so the per-side amplitude for 50 mV
* differential at the gates is 25 mV over the gate gain.
ac lin 1 200meg 200meg
let gate_gain = mag(v(gp) - v(gn))
let lo_side = 0.025 / gate_gain
let lo_side_mv = lo_side * 1e3
set lo_side = $&lo_side
echo "lo_side_mv = $&lo_side_mv"

* LO HIGH-PASS
* Taken after the source resistors, so that only Cc, Rb and the gate load shape it.
ac dec 50 1meg 200meg
let coupling = mag((v(gp) - v(gn)) / (v(lopr) - v(lonr)))
let coupling_norm = coupling / vecmax(coupling)
meas ac highpass_hz when coupling_norm = 0.7071 rise=1
let lo_highpass_mhz = highpass_hz / 1e6
echo "lo_highpass_mhz = $&lo_highpass_mhz"
reset
alter @vlop[sin] = [ 0 $lo_side 200e6 ]
alter @vlon[sin] = [ 0 -$lo_side 200e6 ]

* TRANSIENT
* One 5 MHz period (200 ns) after 200 ns of settling. The .ac above leaves the
* transient unable to start unless the circuit is reset first.
save v(ifp) v(ifn) v(gp) v(gn) v(rfp) v(rfn) v(vdd) i(vsup)
tran 10p 400n 200n 10p
linearize v(ifp) v(ifn) v(gp) v(gn) v(rfp) v(rfn) v(vdd) i(vsup)

* SPECTRAL LINES
* The linearized record holds 20001 points; the last one closes the period and is dropped.
let t = time[0,19999]
let ifd = v(ifp)[0,19999] - v(ifn)[0,19999]
let lod = v(gp)[0,19999] - v(gn)[0,19999]
let rfd = v(rfp)[0,19999] - v(rfn)[0,19999]
let supply = v(vdd)[0,19999] * i(vsup)[0,19999]
let w = 2 * pi * 5e6
let if5 = 2 * sqrt(mean(ifd * cos(w * t))^2 + mean(ifd * sin(w * t))^2)
let if10 = 2 * sqrt(mean(ifd * cos(2 * w * t))^2 + mean(ifd * sin(2 * w * t))^2)
let if15 = 2 * sqrt(mean(ifd * cos(3 * w * t))^2 + mean(ifd * sin(3 * w * t))^2)
let if20 = 2 * sqrt(mean(ifd * cos(4 * w * t))^2 + mean(ifd * sin(4 * w * t))^2)
let lo1 = 2 * sqrt(mean(lod * cos(40 * w * t))^2 + mean(lod * sin(40 * w * t))^2)
let rf1 = 2 * sqrt(mean(rfd * cos(41 * w * t))^2 + mean(rfd * sin(41 * w * t))^2)

* FIGURES
let gain_db = 20 * log10(if5 / rf1)
let hrr3_db = 20 * log10(if5 / if10)
let hrr5_db = 20 * log10(if5 / if15)
let hrr7_db = 20 * log10(if5 / if20)
let mixer_power_mw = -mean(supply) * 1e3
let lo_amp_mvpp = 2 * lo1 * 1e3
echo "gain_db = $&gain_db"
echo "hrr3_db = $&hrr3_db"
echo "hrr5_db = $&hrr5_db"
echo "hrr7_db = $&hrr7_db"
echo "mixer_power_mw = $&mixer_power_mw"
echo "lo_amp_mvpp = $&lo_amp_mvpp"
.endc
.end
