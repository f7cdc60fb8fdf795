mixnoise: output noise of chm_mixer at 5 MHz with the quad balanced
.include $ROOT/spice/chm_bias.spice
.include $ROOT/spice/chm_mixer.spice
.options sparse

* SUPPLIES
vsup vsupply 0 {vdd}
rsup vsupply vdd 0.5
vsupb vsupplyb 0 {vdd}
rsupb vsupplyb vddb 0.5

* BIAS AND MIXER
xbias vddb 0 itail vg vrf idet chm_bias
xmix rfp rfn gp gn ifp ifn vrf vg itail vdd 0 xp xn chm_mixer
xmdet idet idet 0 0 sky130_fd_pr__nfet_01v8 w=100 l=20 nf=20 ad=29 as=29 pd=211.6 ps=211.6 ; detector's sink diode

* LO PORT AT REST
* The gates sit at VG through Rb, with the coupling MIM to a quiet 300 ohm source.
rlop gpsrc 0 300
rlon gnsrc 0 300
xccp gpsrc gp sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xccn gnsrc gn sky130_fd_pr__cap_mim_m3_1 w=40.6 l=40.6
xcdp gp 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcdn gn 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* RF SOURCE
* 50 ohm differential, driven from one leg because .noise takes a single input source.
vin rfsrc 0 dc 0 ac 1
rrp rfsrc rfp 25
rrn 0 rfn 25

.include $ROOT/benches/include/ifload.inc

.control
set noaskquit
noise v(ifp,ifn) vin lin 1 5meg 5meg 1

* QUAD CONTRIBUTIONS
* ngspice names each device's flicker part .1overf and its channel thermal part .id.
* The ratio is taken on the densities in nV/sqrt(Hz), the stricter of the two readings.
let flicker_sq = v(onoise.m.xmix.xmq1.msky130_fd_pr__nfet_01v8.1overf)^2 + v(onoise.m.xmix.xmq2.msky130_fd_pr__nfet_01v8.1overf)^2
let flicker_sq = flicker_sq + v(onoise.m.xmix.xmq3.msky130_fd_pr__nfet_01v8.1overf)^2 + v(onoise.m.xmix.xmq4.msky130_fd_pr__nfet_01v8.1overf)^2
let thermal_sq = v(onoise.m.xmix.xmq1.msky130_fd_pr__nfet_01v8.id)^2 + v(onoise.m.xmix.xmq2.msky130_fd_pr__nfet_01v8.id)^2
let thermal_sq = thermal_sq + v(onoise.m.xmix.xmq3.msky130_fd_pr__nfet_01v8.id)^2 + v(onoise.m.xmix.xmq4.msky130_fd_pr__nfet_01v8.id)^2
let quad_flicker_nv = sqrt(flicker_sq) * 1e9
let quad_thermal_nv = sqrt(thermal_sq) * 1e9
let quad_flicker_over_thermal = quad_flicker_nv / quad_thermal_nv

* LOAD RESISTORS
* The res_high_po loads must show thermal noise, or the kit's resistor noise is lost.
let load_sq = v(onoise_r.xmix.xrlp.rbody)^2 + v(onoise_r.xmix.xrlp.rhead)^2
let load_sq = load_sq + v(onoise_r.xmix.xrln.rbody)^2 + v(onoise_r.xmix.xrln.rhead)^2
let load_nv = sqrt(load_sq) * 1e9

let output_nv = onoise_spectrum * 1e9
echo "output_nv = $&output_nv"
echo "quad_flicker_nv = $&quad_flicker_nv"
echo "quad_thermal_nv = $&quad_thermal_nv"
echo "quad_flicker_over_thermal = $&quad_flicker_over_thermal"
echo "load_nv = $&load_nv"
.endc
.end
