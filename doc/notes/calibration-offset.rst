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

Status
   Open. Larger detector sinks and a larger preamplifier pair, or a decision taken twice
   with D1 and D2 swapped at the comparator, would cut the spread.
