startup: the bias from a dead supply and from its zero-current state
.include $ROOT/spice/consharm.spice

* FIXTURE
* The whole IP with the LO and logic inputs low, so every bias output sees its real load.
.subckt fixture vdd
xdut vdd 0 0 0 0 0 0 0 0 0 rfp rfn ifp ifn 0 0 0 0 0 0 0 0 0 cmp consharm
rrp rfp 0 25
rrn rfn 0 25
xclp ifp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcln ifn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xmlp 0 ifp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmln 0 ifn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

* SUPPLY RAMP
* 1 us from zero, every node starting at zero.
vramp ramp 0 pwl(0 0 1u {vdd})
rramp ramp vddramp 0.5
xramp vddramp fixture

* ZERO-CURRENT STATE
* Supply up from the start, with the core's PMOS gate line at vdd and its NMOS gate line
* at ground.
vheld held 0 {vdd}
rheld held vddheld 0.5
xheld vddheld fixture
.ic v(vddheld)={vdd} v(xheld.xdut.xbias.pb)={vdd} v(xheld.xdut.xbias.nb)=0

.control
set noaskquit

* FINAL CURRENTS
* The held copy's operating point. The ramped copy sits at 0 V here and is ignored. The
* mixer's own devices are renumbered once the core is extracted, so the mixer is read at
* its ports: the load drop gives the quad current, which is the tail current less the
* bleed. A tail error shows in it magnified about 6 times, so its 5 % band is the tighter
* test. The bias output that feeds the tail diode is judged beside it, and so is VG, which
* sets the quad's Vov0 and the pair's headroom and must be within 10 mV.
op
let load_final_v = v(vddheld) - (v(xheld.ifp) + v(xheld.ifn)) / 2
let vg_final_v = v(xheld.xdut.vg)
set vg_final = $&vg_final_v
echo "vg_final_v = $&vg_final_v"
let itail_final_ua = @m.xheld.xdut.xbias.xmpt.msky130_fd_pr__pfet_01v8[id] * 1e6
let core_ua = @m.xheld.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] * 1e6
let working = (core_ua gt 1) * (load_final_v gt 0.05)
set final_ua = $&itail_final_ua
set final_v = $&load_final_v
set working = $&working
echo "itail_final_ua = $&itail_final_ua"
echo "load_final_v = $&load_final_v"
echo "core_ua = $&core_ua"
echo "working = $&working"

* TRANSIENT
save @m.xramp.xdut.xbias.xmpt.msky130_fd_pr__pfet_01v8[id] @m.xheld.xdut.xbias.xmpt.msky130_fd_pr__pfet_01v8[id]
+ v(vddramp) v(xramp.ifp) v(xramp.ifn) v(vddheld) v(xheld.ifp) v(xheld.ifn) v(xramp.xdut.vg) v(xheld.xdut.vg)
tran 5n 40u 0 5n uic

* SETTLING
* A run that is still out of a band at its last point reports the full 40 us.
let ramp_load = v(vddramp) - (v(xramp.ifp) + v(xramp.ifn)) / 2
let held_load = v(vddheld) - (v(xheld.ifp) + v(xheld.ifn)) / 2
let ramp_out = (abs(@m.xramp.xdut.xbias.xmpt.msky130_fd_pr__pfet_01v8[id] * 1e6 / $final_ua - 1) gt 0.05) + (abs(ramp_load / $final_v - 1) gt 0.05)
let held_out = (abs(@m.xheld.xdut.xbias.xmpt.msky130_fd_pr__pfet_01v8[id] * 1e6 / $final_ua - 1) gt 0.05) + (abs(held_load / $final_v - 1) gt 0.05)
let ramp_out = ramp_out + (abs(v(xramp.xdut.vg) - $vg_final) gt 0.01)
let held_out = held_out + (abs(v(xheld.xdut.vg) - $vg_final) gt 0.01)
let ramp_out = ramp_out gt 0
let held_out = held_out gt 0
let settle_ramp_us = vecmax(time * ramp_out) * 1e6
let settle_zero_state_us = vecmax(time * held_out) * 1e6
let last = length(time) - 1
let reached = $working * (1 - ramp_out[last]) * (1 - held_out[last])
let settle_us = settle_ramp_us
if settle_zero_state_us gt settle_ramp_us
  let settle_us = settle_zero_state_us
end
if reached eq 0
  let settle_us = time[last] * 1e6
end
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_zero_state_us = $&settle_zero_state_us"
echo "reached = $&reached"
echo "settle_us = $&settle_us"
.endc
.end
