* CALIBRATION READOUT
* The code, done and cal_sat at 2.94 us and the fundamental at the gates over window B
* (2.55 to 2.95 us), for decks that run the chain's calibration timing to 2.95 us.
.control
set noaskquit

meas tran bit0 find v(a0) at=2.94u
meas tran bit1 find v(a1) at=2.94u
meas tran bit2 find v(a2) at=2.94u
meas tran bit3 find v(a3) at=2.94u
meas tran bit4 find v(a4) at=2.94u
meas tran bit5 find v(a5) at=2.94u
meas tran done_level find v(done) at=2.94u
meas tran sat_level find v(sat) at=2.94u
meas tran rail find v(vdd) at=2.94u
let half = rail / 2
let code = (bit0 gt half) + 2*(bit1 gt half) + 4*(bit2 gt half) + 8*(bit3 gt half) + 16*(bit4 gt half) + 32*(bit5 gt half)
let done_flag = done_level gt half
let cal_sat = sat_level gt half
echo "code = $&code"
echo "done = $&done_flag"
echo "cal_sat = $&cal_sat"

* GATE AMPLITUDE OVER WINDOW B
* linearize puts the gates on the grid of the run's output step.
linearize v(xdut.gp) v(xdut.gn)
let last = length(time) - 1
let points = floor(400e-9 / (time[1] - time[0]) + 0.5)
let t = time[last - points + 1, last]
let lod = v(xdut.gp)[last - points + 1, last] - v(xdut.gn)[last - points + 1, last]
let w = 2 * pi * 200e6
let g1 = 2 * sqrt(mean(lod * cos(w * t))^2 + mean(lod * sin(w * t))^2)
let lo_amp_mvpp = 2e3 * g1
echo "lo_amp_mvpp = $&lo_amp_mvpp"
.endc
