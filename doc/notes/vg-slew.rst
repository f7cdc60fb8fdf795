VG slew at start-up
===================

Once the reference tap carried its 10 pF strip load, the start-up bench at ss_cold on the
extracted core settled in 13.8 us from the ramp, against the 10 us row, and VG was 0.90 V of
its 1.20 V ten microseconds after the ramp. The bench judged the bias currents and the quad's
load drop, not VG.

Cause
   VG is the bias of every AC-coupled node: the gates, the reference taps and the Q path's
   dummy gates, each through its Rb. Together they hold about 77 pF, and the replica that
   drives VG sourced 10 uA, so VG slewed at about 0.15 V/us.

Fix
   The VG replica runs at 40 uA (xmpg 32/1, xmqr 36/1.5 and a quarter of the resistor, at the
   same current density, so VG stays within 6 mV of its former level). The start-up bench also
   holds VG to within 10 mV of its final value. Start-up now takes 6.5 us at tt, 8.2 us at
   ss_cold and 5.0 us at ff_hot (``.ci/run`` on commit b103f38, row startup). The replica
   costs about 55 uW more.
