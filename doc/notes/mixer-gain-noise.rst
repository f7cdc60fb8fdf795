Mixer gain against its noise
============================

The first cut's chain gain at tt was +1.3 dB. With the mixer's output noise at 5 MHz of
34.9 nV/sqrt(Hz) (``make mixnoise``), most of it the quad's channel noise, the DSB noise
figure from a 50 ohm source comes to about 27.5 dB, above the 26 dB row.

Cause
   The quad and the loads set the output noise, while the pair's gm alone sets how much
   signal current reaches the quad. A pair of 275 uA a side at gm/ID 15 gave too little
   signal for that noise.

Fix
   The pair is 2.5 times as wide at the same current density (690 uA a side), and the PMOS
   bleed takes the added current, so the quad keeps about 100 uA a side, its Vov0 of
   100 mV and its noise. The mixer bench at tt gives +6.2 dB of gain, the chain +6.0 dB,
   and the output noise is 35.7 nV/sqrt(Hz). The low-frequency gain rose by about 8 dB,
   but the larger pair and bleed drains add to the quad's source capacitance, so 205 MHz
   sees about 4.7 dB of it and the roll-off to 1420 MHz grows from -8.6 to -9.2 dB. The
   mixer draws 2.5 mW at tt, within the 3 mW budget.

   The tail now carries about 5.5 times the quad's current, so a tail or bleed mirror error
   reaches the quad magnified that much. The model's mismatch samples include both
   mirrors.

Budget of 23 dB
   On the extracted core the NF estimate is 23.6 dB at tt, 0.6 dB over the plan's budget,
   of which the extraction adds about 0.5 dB (23.1 dB on the schematic core). Three more
   sizings were run on copies of commit b2af5b3 with chm_core simulated from its schematic
   (``signoff sim signoff/consharm.toml model --corner tt --samples 0``):

   ==================================================  =========  ==========
   change                                              gain (dB)  NF (dB)
   ==================================================  =========  ==========
   none (as built)                                     6.3        23.1
   pair and bleed 1.2 times wider, tail 18:1           6.8        22.7
   quad at L = 2 um, same W/L                          5.9        23.2
   both                                                6.5        22.7
   ==================================================  =========  ==========

   The quad's channel noise sets the NF, so a longer quad gains nothing, and each 20 % of
   pair width buys about 0.4 dB. Meeting the budget on the extracted core would take a pair
   about 1.4 times wider again, with about 0.5 mW more, less tail headroom at ss_cold and a
   lower IIP3, which already misses its stretch row (doc/notes/iip3.rst). None was taken,
   and the core is not redrawn for it.
