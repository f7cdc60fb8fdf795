Gate HD3 at full scale in the lower bands
=========================================

The first HD run of chm_lofilt at ff_hot gave LO HD3 at the gates of -43.2, -41.8 and
-44.4 dBc at the bottoms of bands 0, 1 and 2, with the interpolator at full scale (about
500 mVpp differential at the gates). HD7 met -45 dBc in every band.

Cause
   The quad, not the filter. At the pole 2 node HD3 is near -63 dBc, and it rises by some
   20 dB across R3 and Cc into the gates. Shrinking the D1 followers to 2 um changed the gate
   figure by 0.1 dB, so the quad's gate charge at a swing five times its calibrated level
   makes it. At the band bottoms of the lower bands the gate node is driven through R3 alone,
   because the large C2 bank holds the node behind it, and the harmonic current of the quad
   shows up across R3.

Fix
   None in the filter. Moving the poles down far enough to take 3 dB off the full-scale
   level at the bottom also takes it off the level at the top, where band 1 would fall
   under 119 mVpp at ss_cold. In use the level control holds the gates at the calibrated
   level, at most 240 mVpp in the 200 mVpp mode. The HD bench therefore repeats every case
   with the phase swing scaled to put 240 mVpp on the gates, and there HD3 is at most
   -51.5 dBc at every corner. The full-scale figures are reported beside it.
