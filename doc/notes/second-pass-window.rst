Second calibration pass ended at its window's edge
==================================================

The first two-pass SAR searched the four LSBs again, with swap high, under the first pass's
upper bits. Its window was then fixed to a multiple of 16 codes and did not follow the first
code.

Cause
   The two passes differ by twice the comparator's offset over the detector's step, about
   4.3 codes at 1 sigma (0.46 mV against 0.2145 mV a code at 100 mVpp at tt). A part whose
   first code lay within that of a window edge ended the second pass at the edge. Its mean
   was only partly corrected and cal_sat rose with the LO present. With a window centred on
   the first code but still 16 codes wide, every part past about 1.75 sigma would have been
   flagged too, and the 3-sigma difference check (13 codes) could never act.

Fix
   The second pass searches five bits over a window that starts 16 codes under the first
   code, held inside the range, and starts from the first code itself. cal_sat rises at a
   window end only when the passes are more than 15 codes apart, after the difference check.
   The pass takes 15 clocks, so both passes end 150 ns later (2.0 us in the chain, whose
   window B moved to 2.55 to 2.95 us).

   ``make logic`` covers both window ends, a window held at either end of the range and the
   difference check alone, at widths 6 and 7, with 0 failures.
