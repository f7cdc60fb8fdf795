Level ladder loading the phases
===============================

The first ``chm_level`` was an R-2R ladder for all seven bits in each output, every leg a
5:7:5 trio of 2 Rout from switched phase ends. Its output resistance and top-code level
were today's, but each of its eight legs is half the output's conductance, so the phases
see about four times today's load. Behind the 50 ohm phase drivers the odd phases, which
feed two outputs, then droop far more than the even ones, and with the switches' junction
on the phases the top code gave -43.5 dBc HD3 at tt (-57.6 dBc with ideal drivers). Binary
parallel segments down to bit 0 avoid the load but need a 420 kohm bit-0 resistor, whose
own RC of several ns would not pass 200 MHz.

Fix
   Bits 6 to 3 are parallel segments on the output node and only bits 2 to 0 sit in an R-2R
   tail of one sixteenth of the output's conductance, so the phases carry about 19 % more
   than today's at the top code and no resistor exceeds 53 kohm. The switches went from 3 %
   to 5 % of their segments, which takes 40 % of the junction off the phases. The top code's HD3 is
   -57.3 dBc at tt (the note LO level control in the interpolator).
