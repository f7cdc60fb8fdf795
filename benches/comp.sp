comparator decisions, delay, preamplifier gain and power at the detector output level

.include $ROOT/spice/chm_comp.spice

* SUPPLIES
* The comparator has its own supply so that its power is read alone.
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vsupc vsupplyc 0 {vdd}
rsupc vsupplyc vddc 0.5

* CLOCK
* The SAR strobe, high for one 50 ns clock in every four.
vstb stbs 0 pulse(0 {vdd} 150n 100p 100p 50n 200n)
xbs stbs 0 0 vdd vdd stb sky130_fd_sc_hd__buf_2

* INPUTS
* Common mode at the detector output. The differential input steps 100 ns before each
* strobe through -2, +0.25, -0.25, +2, -0.25, +0.25, +2 and -2 mV, then repeats with swap
* high from 1600 ns, where every decision must invert.
vcm cm 0 0.65
vdp inps cm pwl(0n -1m 250n -1m 250.1n 0.125m 450n 0.125m 450.1n -0.125m 650n -0.125m 650.1n 1m
+ 850n 1m 850.1n -0.125m 1050n -0.125m 1050.1n 0.125m 1250n 0.125m 1250.1n 1m 1450n 1m 1450.1n -1m
+ 1600n -1m) r=0
vdn inns cm pwl(0n 1m 250n 1m 250.1n -0.125m 450n -0.125m 450.1n 0.125m 650n 0.125m 650.1n -1m
+ 850n -1m 850.1n 0.125m 1050n 0.125m 1050.1n -0.125m 1250n -0.125m 1250.1n -1m 1450n -1m 1450.1n 1m
+ 1600n 1m) r=0
rip inps inp 10k
rin inns inn 10k
xchp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xchn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SWAP
* Changed as a strobe ends, as the SAR does.
vswp swps 0 pwl(0 0 1600n 0 1600.1n {vdd})
xbw swps 0 0 vdd vdd swp sky130_fd_sc_hd__buf_2

* COMPARATOR AND LOAD
xcomp inp inn stb swp q qb vddc 0 chm_comp
xinv qb 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1

.control
set noaskquit

save v(inp) v(inn) v(stb) v(swp) v(q) v(qb) v(xcomp.pon) v(xcomp.pop) v(vsupplyc) i(vsupc)
tran 20p 3200n 0 20p
meas tran rail find v(vsupplyc) at=1n

* DECISIONS
* q is read as each strobe falls (200, 400, ... 3200 ns less 1 ns).
let comp_errors = 0
let k = 0
foreach expect 0 1 0 1 0 1 1 0 1 0 1 0 1 0 0 1
  let tread = 199e-9 + 200e-9 * k
  meas tran qread find v(q) at=$&tread
  let bit = qread gt (rail / 2)
  let comp_errors = comp_errors + abs(bit - $expect)
  let k = k + 1
end

* DELAY
* The +0.25 mV decision after a -2 mV one: strobe at 50 % to q at 50 %. q is searched from
* 300 ns on, because the SR latch may settle high at start-up.
meas tran tclk when v(stb) = rail/2 rise=2
meas tran tq when v(q) = rail/2 rise=1 td=300n
let comp_delay_ns = (tq - tclk) * 1e9

* PREAMPLIFIER GAIN
* Differential output just before the strobes of the +2 and -2 mV decisions.
meas tran pa find v(xcomp.pon) at=749n
meas tran pb find v(xcomp.pop) at=749n
meas tran pc find v(xcomp.pon) at=149n
meas tran pd find v(xcomp.pop) at=149n
meas tran ia find v(inp) at=749n
meas tran ib find v(inn) at=749n
meas tran ic find v(inp) at=149n
meas tran id find v(inn) at=149n
let preamp_gain = abs(((pa - pb) - (pc - pd)) / ((ia - ib) - (ic - id)))

* POWER
meas tran isup avg i(vsupc) from=0 to=1600n
let comp_power_uw = -isup * rail * 1e6

echo "comp_errors = $&comp_errors"
echo "comp_delay_ns = $&comp_delay_ns"
echo "preamp_gain = $&preamp_gain"
echo "comp_power_uw = $&comp_power_uw"
.endc
.end
