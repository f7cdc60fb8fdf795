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
