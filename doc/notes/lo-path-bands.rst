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

Band corners
------------

``make band-corners`` (deck and post script of commit 0564347, schematic, the 7-bit ladder)
finds at both ends of every band the code that the SAR's
search would keep on the .ac for 50, 100 and 200 mVpp, and then runs a transient at that
code to read the level and LO HD3, HD5 and HD7 at the gates over 20 LO periods. A code
outside 3 to 124 is not usable. Every 50 and 100 mVpp case is usable at every corner, and
the worst harmonic at the codes in use is -46.6 dBc (HD7 at a band's bottom at ff_hot).

=========  ====  =======  ======  ====  ========  ===========================
Corner     Band  LO MHz   Target  Code  mVpp      HD3 / HD5 / HD7 (dBc)
=========  ====  =======  ======  ====  ========  ===========================
tt         0     100      50      16    49.5      -65.8 / -66.5 / -51.2
tt         0     100      100     33    98.8      -64.2 / -66.4 / -51.2
tt         0     100      200     68    200.9     -57.3 / -66.6 / -51.0
tt         0     156      50      31    50.1      -74.5 / -73.7 / -55.4
tt         0     156      100     63    99.8      -81.4 / -73.9 / -55.2
tt         0     156      200     127   198.7     not usable (code outside 3 to 124)
tt         1     148      50      15    49.9      -64.2 / -66.2 / -49.6
tt         1     148      100     31    99.9      -61.5 / -65.9 / -49.3
tt         1     148      200     64    204.1     -56.2 / -66.3 / -49.0
tt         1     236      50      30    50.3      -91.5 / -88.1 / -56.1
tt         1     236      100     61    100.4     -73.1 / -89.7 / -55.7
tt         1     236      200     124   203.3     -59.6 / -90.4 / -55.4
tt         2     224      50      17    50.1      -73.6 / -75.9 / -52.0
tt         2     224      100     35    100.2     -74.1 / -76.2 / -51.9
tt         2     224      200     71    201.8     -60.4 / -76.1 / -51.7
tt         2     345      50      32    49.9      -68.0 / -69.0 / -58.2
tt         2     345      100     66    101.1     -71.8 / -68.6 / -58.4
tt         2     345      200     127   194.7     not usable (code outside 3 to 124)
tt         3     328      50      19    49.8      -67.8 / -66.9 / -52.3
tt         3     328      100     39    99.9      -65.3 / -67.4 / -51.8
tt         3     328      200     80    204.9     -57.4 / -67.5 / -50.7
tt         3     500      50      35    50.0      -70.4 / -71.7 / -57.9
tt         3     500      100     71    100.1     -76.5 / -71.5 / -57.7
tt         3     500      200     127   180.5     not usable (code outside 3 to 124)
ss_cold    0     100      50      22    49.0      -67.2 / -67.3 / -54.3
ss_cold    0     100      100     46    99.9      -67.4 / -67.1 / -54.0
ss_cold    0     100      200     94    202.5     -55.9 / -68.1 / -53.7
ss_cold    0     156      50      46    50.2      -69.7 / -71.4 / -57.0
ss_cold    0     156      100     93    100.0     -75.1 / -71.3 / -56.9
ss_cold    0     156      200     127   135.5     not usable (code outside 3 to 124)
ss_cold    1     148      50      20    49.0      -66.6 / -66.7 / -51.5
ss_cold    1     148      100     42    100.3     -63.2 / -66.7 / -51.3
ss_cold    1     148      200     85    202.1     -54.5 / -66.5 / -51.2
ss_cold    1     236      50      43    49.6      -94.3 / -84.3 / -58.9
ss_cold    1     236      100     88    100.4     -70.9 / -86.2 / -58.2
ss_cold    1     236      200     127   143.9     not usable (code outside 3 to 124)
ss_cold    2     224      50      23    50.6      -71.0 / -71.9 / -55.9
ss_cold    2     224      100     46    99.4      -81.1 / -72.6 / -55.0
ss_cold    2     224      200     95    205.4     -57.8 / -73.0 / -54.7
ss_cold    2     345      50      45    49.4      -66.7 / -67.1 / -61.9
ss_cold    2     345      100     92    100.0     -66.5 / -67.1 / -61.4
ss_cold    2     345      200     127   137.0     not usable (code outside 3 to 124)
ss_cold    3     328      50      24    48.8      -68.2 / -66.2 / -54.1
ss_cold    3     328      100     50    99.2      -63.8 / -66.6 / -54.2
ss_cold    3     328      200     103   205.5     -53.7 / -67.2 / -54.2
ss_cold    3     500      50      48    50.3      -73.6 / -75.0 / -59.1
ss_cold    3     500      100     97    100.6     -76.4 / -75.1 / -59.1
ss_cold    3     500      200     127   130.9     not usable (code outside 3 to 124)
ff_hot     0     100      50      12    50.7      -63.1 / -66.4 / -48.1
ff_hot     0     100      100     25    102.1     -61.7 / -66.1 / -48.0
ff_hot     0     100      200     50    201.5     -56.8 / -65.8 / -47.9
ff_hot     0     156      50      21    49.9      -75.0 / -80.1 / -53.0
ff_hot     0     156      100     43    99.8      -71.5 / -81.9 / -52.8
ff_hot     0     156      200     88    202.0     -61.1 / -82.0 / -52.6
ff_hot     1     148      50      11    49.3      -60.8 / -64.5 / -47.0
ff_hot     1     148      100     23    99.3      -60.5 / -65.3 / -46.8
ff_hot     1     148      200     48    204.5     -56.6 / -65.6 / -46.6
ff_hot     1     236      50      21    50.9      -83.4 / -75.9 / -53.1
ff_hot     1     236      100     43    101.7     -77.2 / -76.1 / -52.8
ff_hot     1     236      200     87    204.1     -62.3 / -76.9 / -52.7
ff_hot     2     224      50      13    50.6      -69.5 / -75.5 / -48.9
ff_hot     2     224      100     27    101.9     -67.1 / -77.7 / -48.6
ff_hot     2     224      200     54    202.0     -59.7 / -79.1 / -48.3
ff_hot     2     345      50      23    50.5      -74.2 / -69.9 / -55.8
ff_hot     2     345      100     47    101.2     -79.5 / -70.1 / -55.2
ff_hot     2     345      200     95    204.0     -62.8 / -69.9 / -54.8
ff_hot     3     328      50      15    50.7      -66.8 / -70.2 / -49.4
ff_hot     3     328      100     31    102.2     -65.5 / -70.0 / -48.5
ff_hot     3     328      200     62    203.2     -58.5 / -70.1 / -47.9
ff_hot     3     500      50      26    50.8      -64.9 / -71.2 / -55.0
ff_hot     3     500      100     53    102.1     -66.2 / -70.0 / -54.8
ff_hot     3     500      200     107   208.0     -59.5 / -68.7 / -54.2
=========  ====  =======  ======  ====  ========  ===========================

What was not run
----------------

The calibration with the SAR and the reference's own modes are not simulated here, and
band-corners runs no supply crossing. The interpolator's 50 ohm phase drivers are the benches' ideal ones.
