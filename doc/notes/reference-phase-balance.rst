Switched reference tap unbalanced the phases
============================================

With chm_reftapm's b plates switched like its a and c plates, and consharm's three fixed
balance units on each even phase, the reference's HD3 and HD5 rose with the mode. At tt
(``signoff sim signoff/consharm.toml detrefm --corner tt`` on commit bfaceb3, schematic)
they were -54.1 and -57.1 dBc in the 100 mVpp mode and -47.6 and -48.3 dBc in the 200 mVpp
mode, against -55.2 and -59.7 dBc for chm_reftap.

Cause
   The phases come through 50 ohm, so a phase's edge delay follows its load. An odd phase
   drives an a plate of one tap and a c plate of the other (10 units) and an even phase one
   b plate (7 units). The fixed units make up the difference in the 100 mVpp mode only, and
   they do not make up the switches, whose junction and overlap capacitance on the phase
   side follows the 5:7:5 widths whether a slice is on or off. The even phases' edges then
   no longer line up with the odd phases', and the 5:7:5 sum no longer cancels the third and
   fifth harmonics.

Fix
   Each b plate carries a balance MIM to vss of 3 units (6 on slice 3), behind the b plate's
   own switch, and the b switch is sized for 10 units (20 on slice 3). Every phase then sees
   the same MIM and the same switch widths in every mode, and the fixed units on the even
   phases are left out. On commit e79b364 (``make detrefm``) HD3 and HD5 are -55.2 and
   -59.9 dBc in the 100 mVpp mode and -54.3 and -59.3 dBc in the 200 mVpp mode at tt, and
   the worst case over the three corners is the 200 mVpp mode at ss_cold, 2.0 and 2.3 dB
   above chm_reftap.
