Detector reset kick
===================

Each code change resets both detectors for one clock. Pulling a held node down couples a
charge through the followers' gate capacitance onto the node that they sense, gp/gn for D1
and rp/rn for D2. The plan asks that pk - ref at the strobe move by less than a tenth of a
code step between a run with det_rst toggling and one with it held low (``make detkick``,
tt, code 16 and 17).

Attempts
   1. Reference load of 6.2 pF: 0.44 of a step on the schematic core.
   2. Reference load of 10 pF (for the reference's MIM edge term,
      doc/notes/reference-mim-edge.rst): 0.29 of a step (0.041 mV of a 0.142 mV step,
      commit 523097f). rp/rn now carry about twice the capacitance of gp/gn, so the same
      follower charge kicks the two nodes differently.
   3. The reset sinks lowered from the hold current (2 uA) to a quarter of it. On a copy of
      commit b2af5b3, 1 uA gave 0.11 of a step and 0.5 uA gave 0.05.

Cause
   The kick scales with how far the held node falls in the reset clock. At 2 uA it fell by
   some 80 mV (2 uA for 50 ns into about 1.3 pF, by hand), where a code step moves it by well
   under 1 mV, so most of that drop served no purpose.

Fix
   The reset sinks run at 0.5 uA (w = 5, l = 20, a quarter of the hold sinks). The chain still
   calibrates at every corner: 103.2 mVpp at tt, 97.7 at ss_cold and 102.6 at ff_hot, and
   92.9 and 108.0 mVpp at the two supply crossings (chain runs on the same copy), so the
   calibrated amplitude moved by 0 to -5 %. The README gives the CI figures.
