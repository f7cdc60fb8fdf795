Gate load larger than estimated
===============================

The LO filter was first sized for 0.5 pF of detector load on each gate. The D1 followers
(400 um2 each, for offset) load each gate with about 1.45 pF, because their sources are held
and nothing bootstraps the gate. With the quad (0.84 pF) the gate node carries about 2.3 pF,
and the gate amplitude at code 0 fell from 215 to 128 mVpp at tt. At ss_cold the attenuator
would then have had no code above the reference.

Fix
   Cc went from 1.88 to 3.3 pF (w=l=40.6) and Rb from 4.9 to about 2.9 kohm (l=11), which
   keeps the gate high-pass near 10 MHz (8.5 to 12.9 MHz over the corners in the mixer
   bench). A larger Cc alone adds series capacitance to the
   pole 2 node and gained nothing, so R2 went from 2.58 to about 1.1 kohm (l=4). With the
   later changes to the interpolator and the reference tap, code 0 gives 191 mVpp at tt and 139 mVpp at
   ss_cold, and the worst LO harmonic over codes 0, 16 and 31 is HD7 at -47.2 dBc at tt,
   -48.3 at ss_cold and -45.7 at ff_hot (``make lohd`` and the same bench at ss_cold and
   ff_hot).

   ``make crossings`` later put the gate high-pass at 7.9 MHz with ff transistors and high
   passives, below the plan's 8 MHz. Rb and its copies on the Q path's gates and on the
   reference tap are now 4.5 % shorter (l=10.5 and l=4.48), which gives 8.3 MHz there and
   14.4 MHz with ss transistors and low passives (``signoff sim
   crossings/consharm_crossings.toml mixer --corner C`` on commit beb9c16).
