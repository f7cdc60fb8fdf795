LO level budget for the 100 to 500 MHz band
============================================

The LO band is to run from 100 to 500 MHz in four bands of about 1.55:1, so the top band is
323 to 500 MHz. At 500 MHz at ss_cold (1.71 V, -40 C, high passives) the path must give
100 mVpp at the gates with three codes to spare. With steps of 0.5 dB that is about
119 mVpp at the level control's top code. At the band's bottom (323 MHz) at ff_hot, where
the poles sit highest, LO HD7 at the gates must stay at or under -45 dBc. The 5:7:5
interpolator passes its 7th at 1/7 (-16.9 dBc), so the filter has to take about 30 dB more
off the 7th than off the fundamental there. We hold -47 dBc in the budget.

Today's path
------------

The interpolator (0.98 kohm a side, 3.8 Vpp differential open circuit at 1.8 V) drives R1
and C1, the attenuator's series arm and shunt legs, then R2, C2 and Cc into the gate node.
The gate node carries about 2.3 pF a side (quad 0.84 pF, D1 1.45 pF). ``make lopoles``
fits two poles to an .ac of the whole IP (extracted core, commit ce4365b):

.. list-table::
   :header-rows: 1

   * - Corner
     - Poles at code 0 (MHz)
     - Poles at code 63 (MHz)
     - Fit error (dB rms, code 0 / 63)
   * - tt
     - 52 and 107
     - 96 and 180
     - 0.64 / 0.09
   * - ss_cold
     - 57 and 68
     - 96 and 125
     - 0.85 / 0.11
   * - ff_hot
     - 57 and 155
     - 110 and 236
     - 0.45 / 0.10

The poles move with the code, because the shunt legs change the resistance that drives
pole 2. At code 0 at tt the gates get 161 mVpp at 200 MHz and 29.4 mVpp at 500 MHz.

The ladder
----------

``model/ladder.py`` computes the gate voltage of a ladder of RC sections behind the
interpolator's resistance, ending in Cc and the gate node with Rb. Corners scale R by 1.15
and 0.87, C by 1.08 and 0.93, the gate's MOS capacitance by 1.05 and 0.92, and the supply
by 0.95 and 1.05. For each case it searches the section values that give the most level at
500 MHz at the slow end while LO HD7 at the band's bottom at the fast end stays at
-47 dBc. ``python3 -m model.ladder`` on commit 63771ba (model):

.. list-table::
   :header-rows: 1

   * - Source R (ohm)
     - Gate load (pF)
     - Two poles, 1.55:1 / 1.3:1 top band (mVpp)
     - Three poles, 1.55:1 / 1.3:1 top band (mVpp)
   * - 980
     - 2.30 (today)
     - 66 / 82
     - 92 / 110
   * - 980
     - 1.57 (D1 at half area)
     - 84 / 106
     - 121 / 146
   * - 650
     - 2.30
     - 82 / 103
     - 119 / 142
   * - 650
     - 1.57
     - 102 / 131
     - 153 / 186
   * - 490
     - 2.30
     - 94 / 119
     - 139 / 168

In every best ladder the first section's resistor is near zero and the last section needs
no capacitor of its own, so pole 1 is the interpolator's resistance with C1 and the last
pole is the gate node behind its series resistor and Cc. The three decks of ``make
lobudget`` take the model's best 1.55:1 ladders at 980 ohm into the IP's own gate load,
from the kit's devices (schematic, commit de27d21):

.. list-table::
   :header-rows: 1

   * - Ladder
     - At 500 MHz, ss_cold / tt / ff_hot (mVpp)
     - HD7 at 323 MHz, ff_hot (dBc)
   * - two poles, today's gate load (lobudget)
     - 68.6 / 97.7 / 140.2
     - -47.1
   * - three poles, today's gate load (lobudget3)
     - 91.9 / 129.1 / 179.2
     - -47.5
   * - three poles, D1 at half area (lobudget3h)
     - 121.2 / 171.2 / 239.5
     - -47.4

The model and the kit agree within 3 mVpp at ss_cold. None of these has a level control in
its path.

What follows
------------

- With the interpolator's resistance kept and today's gate load, no ladder of two or three
  RC poles reaches 119 mVpp at 500 MHz at ss_cold. The best, with three poles, gives
  91.9 mVpp. A resistance of about 0.4 kohm driving the gate node does not close it
  either, because the interpolator's 0.98 kohm then has to be shunted and the Thevenin
  voltage falls with it.
- Three poles with D1 at half its area (200 um2 a follower) give 121.2 mVpp, which meets
  119 mVpp only if the level control loses nothing at its top code. A shunt, or a ladder
  behind the interpolator, has loss at every code, so the level control has to sit in the
  interpolator itself. One way is to split each interpolator arm into segments whose phase
  ends are driven by kit gates, each giving either its phase or vss. The output resistance
  is then the same at every code, and the level is a count of unit conductances, with no
  loss at the top code.
- Half the follower area raises the D1 to D2 offset from 0.17 to about 0.24 mV (1 sigma),
  about 2.6 % of the level at 100 mVpp. That has to fit the calibration's spread once the
  comparator's offset is cancelled.
- A top band of 1.3:1 (five or six bands over 100 to 500 MHz) or an interpolator of
  650 ohm (about 1.2 mW more phase power, against the power row with the Q mixer on) each
  add 2 to 3 dB.
- In the top band the level at 323 MHz is about twice that at 500 MHz in every deck and
  corner, so at ss_cold 200 mVpp can be reached only near the band's bottom.

A level control with no loss at its top code
--------------------------------------------

``make lolevel`` splits each arm of the I outputs into four equal segments. Each segment's
phase end is driven by a kit AND gate (sky130_fd_sc_hd__and2_4) of its phase and its enable,
so a disabled segment sits at vss and the output's resistance is the same at every code. The
segments feed the three-pole ladder into the gate load with D1 at half area (as lobudget3h).
Transient at tt, gate amplitude as the fundamental over 20 periods (schematic, commit
65b5027):

.. list-table::
   :header-rows: 1

   * - Segments on
     - 323 MHz (mVpp)
     - 500 MHz (mVpp)
     - Against four
     - HD7 at 323 / 500 MHz (dBc)
   * - 4
     - 321.8
     - 171.0
     - 1
     - -50.8 / -56.0
   * - 3
     - 233.6
     - 124.1
     - 0.726
     - -50.9 / -55.9
   * - 2
     - 151.8
     - 80.8
     - 0.472
     - -50.9 / -55.9
   * - 1
     - 74.5
     - 39.8
     - 0.232
     - -51.0 / -55.8

With all segments on, the level equals that of today's interpolator through the same ladder
(318.6 and 171.2 mVpp from the .ac of lobudget3h at tt), so the gates cost no level. The
ratio is the same at both frequencies, and HD7 does not move with the code, so the poles
stay where the band puts them. The ratio runs 3 to 7 % under the count of segments, which a
SAR does not mind as long as the steps stay monotonic. This was run at tt only. The gates'
output resistance, their delay spread over mismatch and the step sizes of a seven-bit
version have not been simulated.
