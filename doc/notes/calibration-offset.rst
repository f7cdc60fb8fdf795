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

Input swap
   The comparator now exchanges its inputs ahead of the preamplifier when swap is high,
   through four equal nfet_01v8_lvt switches of 0.5/0.15 um, and the SAR runs a second pass
   with swap high over a 32-code window centred on the first pass's code. The final code is
   the rounded mean of the two passes, so the comparator's offset cancels and the
   detectors' own remains. The second pass adds 15 clocks (34 in all at 20 MHz).

   We flag the result (cal_sat) when the first pass ends at code 0 or 63, when the second
   ends at either end of its window, or when the passes are 13 or more codes apart.
   The last bound is 3 x 0.46 mV, doubled, over the 0.2145 mV that the detector moves a
   code at 100 mVpp at tt. With the LO stopped the passes run to opposite ends and the mean
   alone would look calibrated, so benches/lo_absent.sp plants a comparator offset of
   either sign and requires both flags.

   ``signoff sim crossings/consharm_crossings.toml offset --corner tt --samples 30 -j 1``
   (schematic, circuits of commit fbf6d25) gives these offsets at 1 sigma:

   ===========================  ============
   part                         1 sigma
   ===========================  ============
   detectors                    0.172 mV
   preamplifier                 0.420 mV
   total, swap low              0.465 mV
   left after the two passes    0.172 mV
   ===========================  ============

   The swap switches leave no DC offset (under 0.1 uV), so what remains is the detectors'.
   Against twice the detector's 4.6 mV answer, 0.172 mV is about 1.9 % of the amplitude at
   100 mVpp, before the half-code rounding.

Second-pass window
   The first version searched the four LSBs again under the first pass's upper bits. A
   part whose first code landed within its offset of a multiple of 16 then ended the second
   pass at a window end and raised cal_sat with the LO present
   (doc/notes/second-pass-window.rst). The window now starts 16 codes under the first code,
   held inside the range, and spans 32 codes, so the pass difference check acts before a
   window end for offsets up to 3 sigma.

Status
   ``signoff sim crossings/consharm_crossings.toml calmis --corner tt --samples 30 -j 1``
   (extracted core, commit fbf6d25) was stopped after three samples, because each takes
   about 20 minutes of one thread. They calibrated at codes 14, 13 and 14 to 96.6, 99.9 and
   96.9 mVpp, with cal_sat low. Three samples bound no sigma, so the 30-sample spread is
   still to be recorded.
