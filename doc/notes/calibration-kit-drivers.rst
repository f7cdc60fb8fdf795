Calibration through kit drivers at ss, 1.89 V, -40 C
===================================================

With every SAR output reaching its consharm pin through a sky130_fd_sc_hd__buf_2 (the
calbuf bench), the calibration at ss, 1.89 V, -40 C ended at code 3 with 116.5 mVpp at the
gates, over the 115 mVpp limit. calamp, whose bridges drive the pins directly, ended at
code 5 with 107.7 mVpp. At tt the two gave code 9 and 13 at a 50 ps step.

The strobe's phase is not the cause
   The SAR clock is locked to the LO, so every strobe of a search lands at one LO phase,
   about 88 degrees after ph0's rising edge in calamp. With the clock moved by 0 to 315
   degrees in 45 degree steps, and by 295 degrees (strobe about 20 degrees after the edge),
   calamp gave code 5 and 107.67 mVpp every time. calbuf gave code 3 with the clock at 0,
   180 and 280 degrees. pk - ref carries 1.31 mVpp of LO ripple, but the input swap's
   switches and the preamplifier's 400 um2 input devices filter it to 0.087 mVpp at the
   preamplifier's gates, and its output ripple referred to its input is 0.026 mVpp
   (detripple, code 4 held, strobe about 20 degrees after the edge).

Cause
   The balance point at this crossing lies at code 4, about 112 mVpp, less than one code
   step (about 4.4 mVpp at these codes) under the limit. Either neighbour of code 4 is then
   a fair result, and small errors decide which. At a 5 ps step the two decks read the same
   pk - ref at every strobe of the first pass, and both read +0.05 mV at code 4. At coarser
   steps the held detector nodes carry errors that depend on what else is in the deck, and
   calbuf lands on code 3 at 10 ps too. pk - ref at the strobes of codes 32, 16, 8 and 4
   (copies of the two decks that save the detector nodes, circuits of commit 9273f0e):

   ======  ==================================  ==================================
   step    calamp (mV)                         calbuf (mV)
   ======  ==================================  ==================================
   50 ps   -3.78, -2.51, -1.06, +0.20          -3.80, -3.03, -2.05, -0.34
   10 ps   -3.45, -2.51, -1.13, +0.20          -3.45, -2.51, -1.26, -0.12
   5 ps    -3.41, -2.44, -1.14, +0.05          -3.41, -2.43, -1.13, +0.05
   ======  ==================================  ==================================

   At tt, calamp and calbuf both end at code 12 (103.1 and 103.0 mVpp) at a 10 ps step,
   where calamp gives code 13 at 50 ps. The calibration benches of CI (calamp at 50 ps, the
   chain at 20 ps) therefore carry about one code of uncertainty from the step.

Fix
   The reference tap's MIM load has one more 1.4 x 100.5 um strip on each side (33 in all),
   which lowers the reference by about 3 % and moves the balance point between the supply
   crossings, so that one code either way stays inside 85 to 115 mVpp.

   On commit a0200b5 the chain calibrates to code 14 and 97.0 mVpp at tt, 6 and 94.0 at
   ss_cold and 24 and 97.5 at ff_hot, and calamp to 92.9 mVpp at ff, 1.71 V, 85 C and to
   103.5 mVpp (code 6) at ss, 1.89 V, -40 C, with the strobe at every one of eight phases
   too. calbuf at a 10 ps step gives code 4 and 111.5 mVpp there. In the same ``.ci/run``
   the worst gain fell from 3.2 to 2.7 dB (ff_hot), start-up at ss_cold went from 8.2 to
   8.4 us, and hrr_mismatch reads 44.5 dB in place of 45.8 dB. The model takes its own code
   nearest 100 mVpp, so its nominal figures did not move, while its samples' draws follow
   the netlist order, which the two added MIMs change. No other block changed.
