Drift in the calibrated window
==============================

With window B at 1.4 to 1.8 us, the chain at tt showed the highest non-tone IF bin at
-52.3 dBc (2.5 MHz), so every calibrated HRR figure was a bound. The IF bins beside the
desired tone were sidebands of a slow rise of the LO amplitude at the gates (-54.7 dBc at
200 +- 2.5 MHz), not a DC drift of the IF.

Cause
   Each SAR step resets the detectors' held nodes, which sit about 13 mV below their settled
   level during the search. After the last decision pk and ref recover towards the LO peak
   over about a microsecond, because the followers charge them only near the peaks and in
   weak inversion. The 400 um2 followers' gate capacitance on gp/gn follows pk, so the gate
   node's load and the LO amplitude drift with it (98.3 mVpp at 1.4 us, 99.0 at 2.2 us).
   Holding the detector in reset once the search is done stops the drift only after a
   further step, and moves the gate amplitude 2.7 % away from the one the comparator
   judged, so it was not taken.

Fix
   Window B starts 0.5 us after the search ends (1.8 to 2.2 us). In a run held to 2.6 us
   at tt, the floor is -59.7 dBc from 1.6 us, -65.4 dBc from 1.8 us and -73.0 dBc from
   2.2 us, while HRR3, HRR5 and HRR7 move by less than 2 dB. fft.py prints the floor and
   flags each HRR figure within 6 dB of it as a bound. The README states that the gate
   amplitude settles within 0.7 % of its final value 0.5 us after done.
