Quad flicker at 1 um
====================

With the quad at 30/1 the mixer's .noise at tt gave the quad's flicker density at 5 MHz at
0.71 of its thermal density, above the review's limit of one half.

Cause
   Flicker scales as 1/(W L) at a fixed current density, and the quad's L of 1 um was the
   plan's smallest value.

Fix
   The quad is 45/1.5 (same W/L, same Vov0). The ratio is 0.47 (``make mixnoise``). The gate
   load rises from about 0.43 to 0.84 pF a side, which the LO filter's coupling capacitor
   carries.
