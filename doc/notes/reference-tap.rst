Reference tap followed the RC corner
====================================

The first reference tap took rp/rn from the interpolator's I outputs through a resistor
ratio and two RC poles at 120 MHz, to give D2 a near-sine copy of the gate waveform. Its
amplitude came to 98.9 mVpp at tt, 75.1 at ss_cold and 128.8 at ff_hot
(``make detref``), so the SAR would have calibrated the gates to the same spread.

Cause
   The SAR sets the gate amplitude equal to the reference, so the reference must be a ratio
   of the supply. Any pole near the LO frequency makes it depend on absolute R times C, which
   moves by about 20 % over the corners. The interpolator's own output is not a good source
   either, because the filter's first pole loads it, and the 8 kohm tap loaded it further.

Fix
   chm_reftap is a capacitive 1:sqrt2:1 interpolator of its own. Unit MIMs (5:7:5) sum three
   adjacent phases straight from the phase inputs onto a MIM load biased at VG, so the
   transfer is a capacitance ratio. Three dummy units on each even phase keep the eight phase
   loads equal. The reference is now 93.0 mVpp at tt, 97.6 at ss_cold and 87.3 at ff_hot
   (``make detref``). The spread beyond the supply's is the follower gate capacitance in the
   tap node, which does not follow the MIM corner.

D2 now sees the stepped waveform, with HD7 near -17 dBc, while D1 sees a near-sine. The
detector's response to that shape is fixed, and is absorbed in the tap ratio.
