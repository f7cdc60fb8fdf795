LO filter with band banks
=========================

chm_lofilt (spice/chm_lofilt.spice, written by spice/lofilt.py) takes the interpolator's
outputs and ends in the quad gates through Cc. It is the three-pole ladder of the level
budget. Pole 1 is the interpolator's own 0.98 kohm with C1 on inp/inn. Pole 2 is R2 with
C2. Pole 3 is R3 into Cc and the gate load, with no capacitor of its own. band[1:0] switches
groups of unit MIMs into C1 and C2, so poles 1 and 2 follow the band while R2, R3 and Cc stay
fixed and are sized for the top band.

.. list-table::
   :header-rows: 1

   * - Port
     - Meaning
   * - inp, inn
     - interpolator outputs (0.98 kohm Thevenin a side)
   * - gp, gn
     - quad gates, behind Cc; the gate bias Rb is in chm_mixer
   * - band0, band1
     - static band select; band 3 is the top band
   * - vdd, vss
     - supply for the decode and the keepers; vss takes the bank switches

Bands
-----

.. list-table::
   :header-rows: 1

   * - band[1:0]
     - LO (MHz)
     - Ratio
     - Overlap with the next
     - C1 a side (units, pF at tt)
     - C2 a side (units, pF at tt)
   * - 0
     - 100 to 156
     - 1.56
     - 5.4 %
     - 65, 3.50
     - 45, 2.42
   * - 1
     - 148 to 236
     - 1.59
     - 5.4 %
     - 33, 1.78
     - 24, 1.29
   * - 2
     - 224 to 345
     - 1.54
     - 5.2 %
     - 15, 0.81
     - 16, 0.86
   * - 3
     - 328 to 500
     - 1.52
     -
     - 7, 0.38
     - 8, 0.43

The top band is a little narrower than 1.55:1 and band 1 a little wider, because band 3 has
the least level at its top and band 1 the most.

Sizes
-----

- The unit is a 5 um square MIM (53.8 fF), small enough that the top band's C1 and C2 can be
  set to a unit.
- R2 is 588 ohm (res_high_po 2.85/4) and R3 567 ohm (2.85/3.81). Cc is four 20.22 um units
  a side (3.32 pF), as in the IP, so the gate high-pass stays near 10 MHz.
- The ladder model's best ladder (D1 at half area, 323 to 500 MHz) was the start. The kit
  adds the interpolator's poly capacitance, the switches' drains and the wires, so band 3
  wants about three C1 units and two C2 units fewer than the model. The counts and R2 were
  then chosen on .ac grids of the bench at ss_cold (level at the band's top) and ff_hot
  (HD7 at its bottom from the .ac at 7 fLO), for the most level with the HD7 estimate near
  -47 dBc.
- Each band adds a group to each bank: group 2 is in for bands 0 to 2, group 1 for bands 0
  and 1, group 0 for band 0 alone. The decode is a nand2, an inv and a nor2 of the kit.
- Each group's bottom plate goes to vss through an nfet_01v8 (L 0.15 um) of 1.65 um per unit.
  At ss_cold it has 610 ohm um, so Ron C is 20 ps and the zero sits near 8 GHz. Its drain
  adds about 2 % of the group's capacitance when it is off.
- An idle group's bottom plate would float, and the LO would swing the switch's drain below
  vss. A weak pfet (0.42/1) from each bottom plate to the group's own node holds it at the
  node's DC when the switch is off, and carries no DC current.

Results
-------

Schematic throughout, I and Q paths alike, each into the quad through chm_mixer with its own
chm_bias and D1 at half area, with today's interpolator at full scale. Levels are the
differential fundamental from .ac. The HD figures come from 20 LO periods after 100 ns
with a 20 ps step. Runs on commit 3cc7349 (the .ac at ss_cold and ff_hot on db4c33e, whose
block and .ac deck are the same) with ``make lofilt``, that is
``signoff sim signoff/consharm.toml lofilt --corner C`` and ``lofilthd`` at tt, ss_cold and
ff_hot, and ``lofilt`` at ``--corner ff_hot --at vdd=1.71`` and ``--corner ss_cold --at
vdd=1.89``.

.. list-table:: Level at the gates (mVpp)
   :header-rows: 1

   * - Band
     - Top, ss_cold
     - Top, ss at 1.89 V
     - Top, tt
     - Top, ff at 1.71 V
     - Bottom, ff_hot
   * - 0
     - 133.7
     - 148.2
     - 197.6
     - 261.4
     - 501.9
   * - 1
     - 141.6
     - 157.1
     - 206.1
     - 267.8
     - 530.7
   * - 2
     - 135.1
     - 150.0
     - 193.3
     - 246.1
     - 470.2
   * - 3
     - 129.7
     - 143.9
     - 180.0
     - 222.3
     - 415.4

Every band meets 119 mVpp at its top at ss_cold, with 0.75 dB to spare in band 3.

.. list-table:: 200 mVpp at ss_cold: highest LO in the band that reaches it (MHz)
   :header-rows: 1

   * - Band
     - 238 mVpp (200 with three codes)
     - 200 mVpp
   * - 0
     - 108.2
     - 121.4
   * - 1
     - 170.6
     - 191.3
   * - 2
     - 241.6
     - 271.4
   * - 3
     - 334.9
     - 378.1

At tt 238 mVpp is reached up to 138, 215, 301 and 412 MHz. At ff_hot every band reaches
it over its whole range.

.. list-table:: Poles from a fit of a high-pass and three real poles to the .ac (MHz)
   :header-rows: 1

   * - Band
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 28.6, 156, 472
     - 23.2, 126, 390
     - 35.9, 201, 581
   * - 1
     - 43.0, 236, 670
     - 35.4, 192, 542
     - 53.3, 301, 842
   * - 2
     - 56.5, 363, 939
     - 47.2, 296, 751
     - 68.9, 461, 1196
   * - 3
     - 71.5, 572, 1542
     - 60.6, 468, 1219
     - 85.4, 721, 2005

The fit error is at most 0.07 dB rms. At low frequency the interpolator's resistance charges
every capacitor of the ladder, so the lowest pole sits well under 0.6 of the band's
lowest LO, and the two above it do the filtering at the harmonics.

.. list-table:: Worst LO harmonic at the gates over each band's two edges (dBc)
   :header-rows: 1

   * - Band
     - HD3 full scale, tt / ss_cold / ff_hot
     - HD3 at 240 mVpp, tt / ss_cold / ff_hot
     - HD5 full scale, worst corner
     - HD7 full scale, tt / ss_cold / ff_hot
   * - 0
     - -46.5 / -49.9 / -43.2
     - -53.8 / -52.2 / -54.9
     - -64.1
     - -50.1 / -52.8 / -47.0
   * - 1
     - -44.8 / -47.8 / -41.8
     - -52.7 / -51.5 / -53.9
     - -61.3
     - -49.0 / -51.3 / -46.2
   * - 2
     - -47.5 / -50.5 / -44.4
     - -53.6 / -52.7 / -54.2
     - -59.2
     - -50.8 / -53.8 / -47.5
   * - 3
     - -47.9 / -49.0 / -46.3
     - -52.2 / -49.7 / -52.4
     - -59.3
     - -50.7 / -54.4 / -47.1

Every HD7 is at its band's bottom and meets -45 dBc, worst -46.2 dBc in band 1 at ff_hot.
HD7 does not move with the level (the 240 mVpp pass gives the same figures within 0.5 dB).
HD3 at full scale misses -45 dBc at the bottoms of bands 0 to 2 at ff_hot and of band 1 at
tt, because the quad makes it at five times its calibrated swing
(doc/notes/gate-hd3-full-scale.rst). With the phase swing scaled to put 240 mVpp on the
gates, the highest level that the 200 mVpp mode calibrates to, every harmonic is at or under
-49.7 dBc at every corner except HD7 as above.

Not simulated
-------------

- The 240 mVpp pass scales the phase sources about vdd/2, which stands in for a level control
  that keeps the interpolator's Thevenin resistance. No real level control is in the path.
- Mismatch, the switches' leakage over a long run (the transients are 20 periods), HD at
  the two supply crossings, and frequencies inside a band other than its edges.
- Layout. The wire loads are estimates (20 fF on inp/inn, 15 fF on the pole 2 node, 10 fF
  ahead of Cc and 3 fF on each bottom plate).
- The block is not wired into chm_core or consharm, and no signoff row holds it.
