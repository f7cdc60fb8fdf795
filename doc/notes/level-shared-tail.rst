Shared switches in the level ladder's tail
==========================================

An odd phase feeds the side segments of two outputs, and one switch for each phase and bit
served both, which saves a third of the switches. In the R-2R tail this spoiled the
division: a leg whose switch also serves the other output looks stronger from its ladder
node than from its phase, so the tail came out a few percent weak against bit 3 and the
DNL was 0.25 LSB at every eighth code with the phases held low (0.55 LSB held high, tt).
In the parallel segments on the output node only the output resistance feels it, about
1.5 % low, and the differential output cancels the coupling between the two outputs.

Fix
   The tail's switches on the odd phases are one for each output (218 MOS instead of 182),
   and its legs and series resistors went to w=0.35 and w=0.5, which also cuts the tail's
   node capacitance. The DNL is now at most 0.10 LSB at tt (the note LO level control in the interpolator).
