LO path over the band, level ladder and banded filter together
==============================================================

``lopath`` puts the two new LO blocks in series, as the product will have them: chm_level
(the interpolator with its 7-bit level ladder, doc/notes/level-control.rst) drives two
chm_lofilt filters (doc/notes/lo-filter-bands.rst), I and Q, each into a quad with its bias
and D1 at half area (benches/include/gateload.inc). An .ac at 200 MHz in band 1 gives the
level of every code against the top code, and an .ac of the top code over 60 to 600 MHz
gives each band's level. A target is calibrated at a frequency when the code that lands on
it lies at least three codes from either end. The figures come from the schematic blocks,
without mismatch (``make lopath`` on commit 7403152).

The level at code 0 is 1.0 to 2.3 mVpp at every band's top, so no band's bottom is limited
by the code range. The bands' lower edges are set by the filter's HD7, as the filter note
gives them.

Where 100 and 50 mVpp calibrate
-------------------------------

Both calibrate over the whole of every band at every corner and at both supply crossings,
so 100 to 500 MHz is covered in both modes. Highest LO at which 100 mVpp still calibrates,
in MHz (the sweep ends at 600 MHz):

=================  ======  ======  ======  ======  ===============================
Corner             Band 0  Band 1  Band 2  Band 3  Largest step in use, 100 / 50
=================  ======  ======  ======  ======  ===============================
tt                 226.5   348     492     600     0.28 / 0.55 dB
ss_cold            181.5   280.5   402     573     0.21 / 0.45 dB
ff_hot             289.5   442.5   600     600     0.37 / 0.76 dB
ff, 1.71 V, 85 C   276     415.5   582     600     0.35 / 0.64 dB
ss, 1.89 V, -40 C  190.5   298.5   424.5   600     0.25 / 0.47 dB
=================  ======  ======  ======  ======  ===============================

The band tops are 156, 236, 345 and 500 MHz, so the smallest margin is band 3 at ss_cold
(573 against 500 MHz, the top code 130.3 mVpp at 500 MHz).

The 50 mVpp mode misses the step rule. Where the path is strongest (the band bottoms at
ff_hot, up to 530 mVpp at the top code) 50 mVpp lands near code 12 of 127, where one code is
0.6 to 0.76 dB. 100 mVpp stays under 0.5 dB everywhere. The 8-bit ladder ``chm_level8``
brings the 50 mVpp steps to at most 0.38 dB at every corner and crossing (``make lopath8``,
the note LO level control in the interpolator).

Where 200 mVpp calibrates
-------------------------

Highest LO in each band at which 200 mVpp calibrates with three codes to spare, in MHz:

=================  ======  ======  ======  ======
Corner             Band 0  Band 1  Band 2  Band 3
=================  ======  ======  ======  ======
tt                 150     235.5   325.5   451.5
ss_cold            118.5   186     267     370.5
ff_hot             195     294     411     550.5
ff, 1.71 V, 85 C   181.5   276     379.5   510
ss, 1.89 V, -40 C  127.5   199.5   285     402
=================  ======  ======  ======  ======

At ff_hot 200 mVpp covers every band. At ss_cold it covers the lower 25 to 43 % of each band.

What was not run
----------------

No transient of the two blocks together, so the switches' HD at the gates with the filter
in place, the calibration with the SAR, and the reference's own modes are not simulated
here. The interpolator's 50 ohm phase drivers are the benches' ideal ones.
