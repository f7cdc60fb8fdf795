uhf: the level ladder, the banded filter and the mixer at 450 MHz in the top band, four tones
.include $ROOT/spice/chm_level.spice
.include $ROOT/spice/chm_lofilt.spice
.include $ROOT/spice/chm_mixer.spice
.include $ROOT/benches/include/phases.inc
.include $ROOT/benches/include/gateload.inc

* Band 3 and the code at which lopath's .ac of the top code gives 100 mVpp at 450 MHz at tt
* (code 61, commit 7403152).
.param code=61 band=3

* SUPPLY
vsup vdd 0 {vdd}

* LEVEL CODE AND BAND
vb0 b0 0 {vdd*(code-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vb6 b6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * floor(band / 2)}

* LO PATH
xlevel ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 b0 b1 b2 b3 b4 b5 b6 lip lin lqp lqn vdd 0 chm_level
xfilti lip lin gp gn band0 band1 vdd 0 chm_lofilt
xfiltq lqp lqn gqp gqn band0 band1 vdd 0 chm_lofilt

* I MIXER
* The quad with its bias and D1 at half area, as in the gate load, with the RF tones on it.
xbias vdd 0 itail vg vrf idet chm_bias
xmixer rfp rfn gp gn ifp ifn vrf vg itail vdd 0 xp xn chm_mixer
xmdh idet idet 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=20 ad=29 as=29 pd=211.6 ps=211.6
xmfp vdd gp pk 0 sky130_fd_pr__nfet_01v8 w=100 l=2 nf=5 ad=29 as=29 pd=203 ps=203
xmfn vdd gn pk 0 sky130_fd_pr__nfet_01v8 w=100 l=2 nf=5 ad=29 as=29 pd=203 ps=203
xmsk pk idet 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xchk pk 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.include $ROOT/benches/include/ifload.inc

* Q GATES
xgateq gqp gqn vdd 0 lofilt_gate

* RF SOURCE
* -30 dBm a tone from 50 ohm differential, at fLO + 5, 3 fLO + 10, 5 fLO + 15 and
* 7 fLO + 20 MHz.
vrfp1 rp1 0 sin(0 10m {lo_hz + 5e6})
vrfp3 rp3 rp1 sin(0 10m {3 * lo_hz + 10e6})
vrfp5 rp5 rp3 sin(0 10m {5 * lo_hz + 15e6})
vrfp7 rp7 rp5 sin(0 10m {7 * lo_hz + 20e6})
vrfn1 rn1 0 sin(0 -10m {lo_hz + 5e6})
vrfn3 rn3 rn1 sin(0 -10m {3 * lo_hz + 10e6})
vrfn5 rn5 rn3 sin(0 -10m {5 * lo_hz + 15e6})
vrfn7 rn7 rn5 sin(0 -10m {7 * lo_hz + 20e6})
rrfp rp7 rfp 25
rrfn rn7 rfn 25

.control
set noaskquit
alterparam lo_hz = 450e6
reset
save v(ifp) v(ifn) v(gp) v(gn) v(rfp) v(rfn) v(xp) v(xn)

* A 9 ps step for the 3.17 GHz tone. The window is 0.3 to 0.5 us, a whole number of
* periods of every tone.
tran 9p 0.5u 0 9p
let ifd = v(ifp) - v(ifn)
let lod = v(gp) - v(gn)
let rfd = v(rfp) - v(rfn)
let xd = v(xp) - v(xn)
set wr_singlescale
set wr_vecnames
wrdata uhf.dat ifd lod rfd xd
.endc
.end
