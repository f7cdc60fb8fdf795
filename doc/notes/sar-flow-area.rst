SAR placement after the second pass
===================================

With the second calibration pass the SAR's stock flow stopped in clock tree synthesis
(DPL-0036, detailed placement failed for a first-pass code flip-flop and a clock buffer).

Cause
   The first-pass code register, the pass adder and the window checks took the synthesized
   logic to 1894 um2, 79 % of the 60 by 60 um die's core, and the clock buffers that CTS
   inserts found no legal site.

Fix
   The die is 80 by 80 um (core 69 by 68 um, about 40 % used). ``make flow`` on the
   two-pass RTL then routes 250 cells with no violation and a worst slack of 1.08 ns at the
   slow corner and 0.20 ns at the fast corner, both hold (OpenROAD flow, 5 % derate).
