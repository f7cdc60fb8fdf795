Reference amplitude modes, first cut not landed
===============================================

amp[1:0] is to set the reference that the SAR matches at the gates to 50, 100 or 200 mVpp.
The first cut split each side of chm_reftap into four 5:7:5 slices of 1.96 um unit MIMs and
drove every slice's phase plates through sky130_fd_sc_hd__and2_2 cells from the phase and
the slice's enable. A disabled slice held its plates at vss and joined the load, so the
node's capacitance, its MOS-to-MIM fraction and its high-pass time constant stayed the same
in every mode. Four more cells on each even phase kept the eight phase loads equal.

The ratios held. ``signoff sim signoff/consharm.toml detref`` on that cut (commit 8904c61,
kept off main, schematic tap, extracted core) gave these references:

=======  ============  =============  =============
Corner   50 mVpp mode  100 mVpp mode  200 mVpp mode
=======  ============  =============  =============
tt       48.07 mVpp    96.24 mVpp     193.14 mVpp
ss_cold  45.59 mVpp    91.35 mVpp     183.65 mVpp
ff_hot   49.12 mVpp    98.32 mVpp     197.23 mVpp
=======  ============  =============  =============

Why it did not land
   - The 40 gates switching on every phase edge and about 440 more MIM instances made every
     transient of the whole IP several times slower. One detref mode took about 12 minutes
     of one thread against 5.3 before, and hrr50 with the SAR in the loop did not finish in
     60 minutes, so the chain would not fit CI.
   - The staircase's HD3 rose from -60.7 dBc to -30 to -34 dBc. The b cell drives seven
     units and the a and c cells five, so their edges differ.
   - In the 100 mVpp mode the reference fell to 0.949 of tt at ss_cold, against 0.969 with
     the former tap. The cells' slower edges at ss_cold are the likely cause, not yet shown.
   - At 200 MHz ff_hot reaches 50 mVpp only at code 62 of 63 (``signoff sim
     signoff/consharm.toml atten`` on commit 8b6e6af), short of three codes of margin, and
     code 0 gives 161.3 mVpp at tt and 116.9 mVpp at ss_cold, so 200 mVpp waits for the LO
     path's rework.

Next
   Fewer, larger MIM units, equal loads on the a, b and c drivers, and a level control with
   more range (doc/notes/lo-level-budget.rst) come first. An .ac linearizes such gates at
   the phases' mid-rail operating point, so the benches that read the reference by .ac
   (loband, lodrift) must then read it from transients.
