offset: input-referred offset of the two detectors and the comparator's preamplifier, and what the input swap leaves
* Both detectors sit at VG with no LO, so pk - ref is their own offset. The preamplifier's
* output offset is referred to its input through its gain, measured with a 1 mV step, once
* with swap low and once with it high. The calibration's two passes decide at the two
* thresholds, so their mean leaves the detectors' offset and half the difference between
* the two preamplifier offsets.

* DEVICES UNDER TEST
xbias vdd 0 itail vg vrf idet chm_bias
vitail itail 0 0.5
xdet vg vg vg vg 0 pk ref idet vdd 0 chm_peakdet
vin inp 0 0.65
vstep inn inp 0
vswap swap 0 0
xcomp inp inn 0 swap q qb vdd 0 chm_comp

* SUPPLY
vsup vdd 0 {vdd}

.control
set noaskquit

* SWAP LOW
op
let rail = v(vdd)
set rail = "$&rail"
let detector = v(pk) - v(ref)
let preamp_out = v(xcomp.pon) - v(xcomp.pop)
set detector = "$&detector"
set preamp_out = "$&preamp_out"
alter vstep dc = 1m
op
let gain = abs(v(xcomp.pon) - v(xcomp.pop) - $preamp_out) / 1m
let detector_mv = 1e3 * $detector
let preamp_mv = 1e3 * $preamp_out / gain
let offset_mv = detector_mv - preamp_mv
echo "detector_mv = $&detector_mv"
echo "preamp_mv = $&preamp_mv"
echo "offset_mv = $&offset_mv"
echo "preamp_gain = $&gain"
set detector_mv = "$&detector_mv"
set preamp_mv = "$&preamp_mv"

* SWAP HIGH
* The step now reaches the preamplifier with its sign turned, so its output offset is
* referred through the gain with that sign too.
alter vswap dc = $rail
alter vstep dc = 0
op
let swapped_out = v(xcomp.pon) - v(xcomp.pop)
set swapped_out = "$&swapped_out"
alter vstep dc = 1m
op
let swapped_gain = ($swapped_out - (v(xcomp.pon) - v(xcomp.pop))) / 1m
let swapped_mv = 1e3 * $swapped_out / swapped_gain
let comparator_left_mv = (swapped_mv - ($preamp_mv)) / 2
let offset_cancelled_mv = ($detector_mv) + comparator_left_mv
echo "preamp_swapped_mv = $&swapped_mv"
echo "comparator_left_mv = $&comparator_left_mv"
echo "offset_cancelled_mv = $&offset_cancelled_mv"
.endc
.end
