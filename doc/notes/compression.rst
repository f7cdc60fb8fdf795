Compression and blocker desensitization
=======================================

The pair turns the RF input into a current at the quad's sources, and the quad steers that
current into the 3 kOhm loads with a weight set by A / Vov0. The quad's side current is only
about 110 uA, so the RF current reaches a sizeable fraction of it well before the pair itself
compresses. We measure input P1dB and the desensitization of a small tone by a blocker at
3 fLO + 10 MHz with ``make compression``.

Bench
   benches/compression.sp holds the attenuator at code 12, where the SAR lands at tt, with the
   LO at 200 MHz. One ngspice run sweeps a tone at fLO + 5 MHz over five levels of available
   power from the 50 ohm source, then repeats the lowest level with a -20 dBm blocker at
   610 MHz. Each transient runs to 0.31 us and benches/compression.py takes one 200 ns window
   from 0.1 us (one period of the 5 MHz IF). The gain is the IF at 5 MHz over the pins at
   205 MHz, as in the chain. The script fails if a pin level is more than 1 dB off the
   source's setting or if the gain never falls by 1 dB.

Results
   ``make compression`` on commit bae4034, tt, core extracted and the other blocks from their
   schematics.

   ===========================================  ==========
   figure                                       tt
   ===========================================  ==========
   gain at -40 dBm (small signal)               5.99 dB
   gain at -30 dBm                              5.98 dB
   gain at -26 dBm                              5.94 dB
   gain at -22 dBm                              5.65 dB
   gain at -18 dBm                              4.22 dB
   input P1dB, interpolated                     -20.2 dBm
   gain of a -40 dBm tone with the blocker      5.33 dB
   desensitization by a -20 dBm blocker         0.65 dB
   HRR3 of the -20 dBm blocker                  60.1 dB
   ===========================================  ==========

   The gain stays within 0.05 dB up to -26 dBm and then drops quickly. A cubic term alone
   would place P1dB 9.6 dB under the IIP3 of -12.4 dBm (iip3 row, ``.ci/run`` on b103f38),
   that is at -22.0 dBm. The measured point lies 1.8 dB higher but the gain falls 1.4 dB
   between -22 and -18 dBm, so the compression is the quad's side running out of current
   rather than a smooth third-order term. The blocker loses about 4 dB to the source-node
   capacitance at 610 MHz before it reaches the quad, which is why a blocker at P1dB costs
   the wanted tone only 0.65 dB.

Why gain times IIP3 is fixed
   The quad's steering of each side follows the square root of that side's current, so its
   distortion is a function of x = i_rf / I_quad for a given A / Vov0. IIP3 and P1dB are
   therefore reached at a fixed RF current, that is at an input voltage proportional to
   I_quad / gm with gm the pair's transconductance. The gain is proportional to
   gm RL A / Vov0 (eq. 4 of the square-law mixer paper). Their product, the output level at
   the intercept, is proportional to RL I_quad A / Vov0. gm drops out, so in dB

      gain + IIP3 = 20 log(RL I_quad) + 20 log(A / Vov0) + constant

   RL I_quad is the IF drop at rest (if_drop_mv, 340 mV at tt) and is held by the headroom,
   and A / Vov0 is held by the HRR. Lowering gm raises IIP3 and lowers the gain by the same
   amount, and more quad current at the same drop needs a smaller RL. At tt the sum is
   5.8 - 12.4 = -6.6 dB (chain gain and iip3 row, ``.ci/run`` on b103f38).

   The recorded degeneration attempts (doc/notes/iip3.rst, schematic core) check this.
   Their sums are -6.5, -7.3, -8.1 and -10.3 dB for none, 50, 100 and 200 ohm a side. The
   first step trades 2.8 dB of gain for 2.0 dB of IIP3, close to the rule. Beyond 100 ohm
   IIP3 levels off at -9.6 dBm while the gain keeps falling, so a second limit that does not
   scale with gm takes over there. Every 12 dB of IIP3 would cost at least 12 dB of gain,
   and the NF estimate would pass the specification's 26 dB.

Status
   Stated for the datasheet. Only tt has been run. Blockers above about -20 dBm need a gain
   step (pair segments switched with the bleed in proportion), which is a later mode.
