startup: the bias from a dead supply and from its zero-current state
.include $ROOT/spice/consharm.spice

* FIXTURE
* The whole IP with the LO and logic inputs low, so every bias output sees its real load.
.subckt fixture vdd
xdut vdd 0 0 0 0 0 0 0 0 0 rfp rfn ifp ifn 0 0 0 0 0 0 0 cmp consharm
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

* FINAL TAIL CURRENT
* The held copy's operating point. The ramped copy sits at 0 V here and is ignored.
op
let itail_final_ua = @m.xheld.xdut.xmixer.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6
let core_ua = @m.xheld.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] * 1e6
let working = core_ua gt 1
set final_ua = $&itail_final_ua
set working = $&working
echo "itail_final_ua = $&itail_final_ua"
echo "core_ua = $&core_ua"
echo "working = $&working"

* TRANSIENT
save @m.xramp.xdut.xmixer.xmt.msky130_fd_pr__nfet_01v8[id] @m.xheld.xdut.xmixer.xmt.msky130_fd_pr__nfet_01v8[id]
tran 5n 40u 0 5n uic

* SETTLING
* A run that is still out of the 5 % band at its last point reports the full 40 us.
let ramp_out = abs(@m.xramp.xdut.xmixer.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6 / $final_ua - 1) gt 0.05
let held_out = abs(@m.xheld.xdut.xmixer.xmt.msky130_fd_pr__nfet_01v8[id] * 1e6 / $final_ua - 1) gt 0.05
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
