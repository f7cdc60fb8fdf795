Chain run time
==============

The first whole chain took 12.7 minutes of one thread at tt, against the 8 minutes aimed at.

Cause
   Two costs dominated. The res_high_po subcircuit (head, body and two parasitic capacitors)
   made about half of the matrix load time, and the interpolator alone held 184 units.
   The co-simulated SAR added about half again to every step while its clock ran.

Fix
   The interpolator uses 5:7 units of 475 ohm (77 units) instead of 12:17 units of 198 ohm,
   at the cost of HD3 near -58 dBc at the gates instead of about -70 dBc. The chain's clock
   runs only while the SAR searches, window A is 200 ns and the step is held at 20 ps. A 40 ps
   step was tried and moved HRR7 by 4.5 dB, so it was not kept. The chain now takes 4.5 to
   5 minutes at tt in CI.

   With the core drawn and simulated extracted, window B moved to 1.8 to 2.2 us and the
   attenuator at six bits, one chain run takes 7 to 8 minutes of one thread in CI (``.ci/run``
   on commit b103f38, five chain runs beside the model's 93 runs, three agreement runs of
   about 3 minutes and the SAR's flow of about 1 minute). The whole CI run took 19.9 minutes
   on 8 cores. An earlier CI run with other simulations beside it took the tt chain past
   its former 15-minute limit, so the chain benches now have 20 minutes.
