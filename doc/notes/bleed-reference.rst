Bleed reference shared with the tail
====================================

The quad carries the tail current less the two PMOS bleed currents, about 1.39 mA less
2 x 580 uA at tt. The tail is mirrored from itail and the bleed from its own diode, so the
quad's 110 uA or so a side is a small difference of two large currents. A relative error in
either current reaches the quad about 7 times larger.

Cause
   The tail's reference (25 uA from chm_bias's xmpt into one 5/0.5 finger, xmtd) and the
   bleed's (20 uA from chm_bias's NMOS mirror xmnb into one 5/1 PMOS finger, xmbd) came from
   different small mirrors. Their errors were independent and did not cancel in the
   difference. Over 30 fixed-seed mismatch samples at tt the IF loads' DC drop ran from 8 to
   442 mV about its nominal 323 mV, so one sample had its quad nearly starved, and the DSB NF
   ran from 21.0 to 28.2 dB against the 26 dB limit.

Fix
   The bleed's reference is now taken from the tail's. A copy of the tail diode (xmbs, gate on
   itail) sinks the current of the PMOS bleed diode, so tail and bleed are both ratios of the
   one reference. An error in itail moves the quad current only in proportion. xmnb and the
   ibleed port are gone from chm_bias, chm_mixer, chm_core and the top level.

The mirror devices were enlarged for matching.

======  ==================  =========  ==========================================
Device  Size                Current    Placement
======  ==================  =========  ==========================================
xmpt    40 x 2/1 (PMOS)     100 uA     chm_bias, schematic only
xmtd    4 x 5/0.5           100 uA     tail row, pairs D S ... S D about the middle
xmbs    4 x 5/0.5           100 uA     tail row, common centroid with xmtd
xmt     60 x 5/0.5          1.39 mA    tail row, dummy poly at both ends
xmbd    5 x 5/1 (PMOS)      100 uA     2 fingers mid north bleed row, 3 mid south
xmbp    30 x 5/1 (PMOS)     580 uA     bleed rows, ABBA with xmbn
======  ==================  =========  ==========================================

The tail row grew by one track (vbleed), so the passives east of the risers start 1.6 um
higher to keep their riser taps clear of the MOS rows' taps.

The two dummy units of the Cc row are now tied to vss, the west one onto R2's ring and the
east one onto the IF load ring. They had both plates on a floating net of their own in the
extracted core.

Results
-------

The mismatch figures come from the model on the extracted core with 30 fixed-seed samples at
tt (``signoff sim signoff/consharm.toml model --corner tt -j 2``). The nominal figures come
from the same bench without mismatch (``--samples 0``). The before column is the previous
design run the same way. The kit's mismatch draws follow the netlist order, so the samples of
the two designs do not correspond one to one.

==================  ===============  ===============
Figure              Before           After
==================  ===============  ===============
IF drop, nominal    323 mV           340 mV
IF drop, samples    8 to 442 mV      233 to 449 mV
IF drop, sigma      85.8 mV          50.7 mV
DSB NF, nominal     23.1 dB          23.5 dB
DSB NF, samples     21.0 to 28.2 dB  22.4 to 24.6 dB
Gain, nominal       6.2 dB           6.0 dB
Gain, samples       -7.6 to 7.1 dB   5.5 to 6.5 dB
HRR min, samples    41.5 to 58.2 dB  48.9 to 59.3 dB
==================  ===============  ===============

The schematic mixer bench (``signoff sim signoff/consharm.toml mixer --corner C``) gives the
operating point at the three corners. The power is the mixer's own supply, without the bias.

=======  =========  =========  ===========  ===========  ============  ==========
Corner   Quad (uA)  Vov0 (mV)  Tail margin  Pair margin  Bleed margin  Power (mW)
=======  =========  =========  ===========  ===========  ============  ==========
tt       56.8       104        136 mV       133 mV       994 mV        2.68
ss_cold  45.1       63         126 mV       109 mV       1080 mV       1.88
ff_hot   71.2       147        142 mV       157 mV       908 mV        3.72
=======  =========  =========  ===========  ===========  ============  ==========

The quad runs about 5 % above its former 54 uA at tt, because the bleed came out 1 % lower
(582 against 588 uA a side). Vov0 stays near 100 mV, and the quad's flicker density at 5 MHz
is 0.49 of its thermal density, against 0.48 before (``signoff sim signoff/consharm.toml
mixnoise --corner tt``). The mixer's own supply carries the sink's 100 uA in addition, and
chm_bias carries 55 uA more (xmpt up by 75 uA, xmnb's 20 uA gone), so the IP draws about
0.25 mW more at tt. The bias still starts, settling in 6.9 us against 6.7 us before
(``signoff sim signoff/consharm.toml startup --corner tt``).

Remaining spread
----------------

What is left is the local mismatch of the 4-finger and 5-finger diodes against the large
tail and bleed devices, still magnified about 7 times. Halving it again needs about four
times the diode area at the same current density, or a larger quad share of the tail.
