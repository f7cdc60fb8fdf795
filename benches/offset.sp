offset: input-referred offset of the two detectors and the comparator's preamplifier
* Both detectors sit at VG with no LO, so pk - ref is their own offset. The preamplifier's
* output offset is referred to its input through its gain, measured with a 1 mV step.

* DEVICES UNDER TEST
xbias vdd 0 itail vg vrf idet chm_bias
vitail itail 0 0.5
xdet vg vg vg vg 0 pk ref idet vdd 0 chm_peakdet
vin inp 0 0.65
vstep inn inp 0
xcomp inp inn 0 q qb vdd 0 chm_comp

* SUPPLY
vsup vdd 0 {vdd}

.control
set noaskquit
op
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
.endc
.end
