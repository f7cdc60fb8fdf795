Calibration spread from detector and comparator offset
======================================================

``make cal-mismatch`` runs the whole IP with the SAR in the loop at tt for 30 fixed-seed
mismatch samples and reads the gate amplitude at the final code (schematic).

==========================  ==========  ===========  ===============  ============
reference load              mean mVpp   sigma mVpp   range mVpp       codes
==========================  ==========  ===========  ===============  ============
6.2 pF strips, 2 um units   99.7        6.6          87.4 to 112.5    12 to 21
10 pF strips, 2.83 um units 104.1       7.8          84.3 to 128.6    8 to 22
==========================  ==========  ===========  ===============  ============

With the present reference load two samples leave 85 to 115 mVpp (sample 1 at code 8 and
128.6 mVpp, sample 12 at code 22 and 84.3 mVpp). The reference amplitude itself varies by
0.05 mVpp over the samples, so the spread comes from D1 against D2 and the comparator.

Cause
   A sigma of 7 % is about 2.4 codes, or 0.45 mV at the detector output against the
   0.17 mV (1 sigma) that the 400 um2 followers alone would give. The comparator's
   preamplifier pair and the detector sinks add the rest. This matches the estimate of
   1.35 mV 3-sigma from the kit's mismatch coefficients, against the plan's 0.5 mV.

Larger input pair
   ``signoff sim crossings/consharm_crossings.toml offset --corner tt --samples 30``
   (benches/offset.sp, both detectors at VG and the preamplifier's output offset referred
   through its gain, added with this note) splits the offset into 0.172 mV
   (1 sigma) from the detectors and 0.425 mV from the preamplifier, 0.462 mV in all. The
   preamplifier's load resistors at four times the area changed nothing, so its input pair
   sets it. The pair was tried larger, each with the same offset run and
   ``signoff sim signoff/consharm.toml comp --corner C`` at each corner:

   ======================  ================  ==================================
   input pair              offset, 1 sigma   comparator bench
   ======================  ================  ==================================
   200/2 (as built)        0.462 mV          no errors at any corner
   400/4                   0.287 mV          2 errors at every corner
   800/4                   0.244 mV          3 errors at ss_cold
   200/8                   0.291 mV          2 errors at every corner
   ======================  ================  ==================================

   The larger pair slows the preamplifier, and the bench's 0.125 mV steps, 200 ns apart,
   are then decided late. None of these was kept. The offset row cal_offset of the
   crossings configuration (3 sigma at most 0.5 mV) stays missed at 1.37 mV.

Status
   Open, after three recorded attempts: two reference loads and the larger input pair. A
   decision taken twice with D1 and D2 swapped at the comparator (offset cancelled over
   two searches), or a preamplifier with the bandwidth to carry a larger pair, would cut the
   spread.
