Where the model is compared with the transistors
===============================================

The row agree compares the model's HRR3 with the chain's at the same corner and LO
amplitude. At the calibrated 100 mVpp the two were 6.5 dB apart at tt on the schematic core
(model 52.5 dB, chain 59.0 dB), and on the extracted core the model gives 51.9 dB with the
LO term of eq. 14 at its worst phase and 55.1 dB with the measured phases, against the
chain's 60.7 dB. There the quad's a(3,1) crosses zero (Vov0 about 104 mV at tt, an inversion
coefficient near 4 by hand), so a static model predicts only that HRR3 is large. The comparison has
to be made where the quad's own term dominates and moves little with the bias.

Attempts
   Each run is ``signoff sim signoff/consharm.toml agree --corner C`` with the extracted core.

   1. 100 MHz, code 4 (355 mVpp at tt). The model came within 0.6 dB of the chain's 33.7 dB,
      but 10 mV of Vov0 moved the model's HRR3 by +8.3 and -4.2 dB. The comparison was
      still ill-conditioned.
   2. 70 MHz, code 5 (408 to 545 mVpp over the corners). With eq. 14 the model was 2.4, 3.5
      and 1.8 dB below the chain at tt, ss_cold and ff_hot, and Vov0 moved it by 2.8, 2.1
      and 3.5 dB. The chain's tones meet the LO at the phases of its own harmonics, and the
      LO's third harmonic (about -41 dBc at 70 MHz) turned out to be nearly opposite to the
      quad's term. Taking the transfer along the measured gate waveform brought the errors
      to 0.65, 2.0 and 0.36 dB, but Vov0 then moved HRR3 by 3.6, 2.6 and 4.8 dB.
   3. 70 MHz, code 3 (462 to 631 mVpp), the waveform form. The errors are 1.29, 2.40 and
      0.58 dB, Vov0 moves HRR3 by at most 2.2, 1.8 and 2.6 dB, and the chain's HRR3 sits 29
      to 34 dB above its floor. The LO transient keeps whole periods and drops four LO
      periods more, which brought the model's own LO amplitude to within 0.8 % of the
      chain's at 70 MHz (1.5 % before).

   An RF path response taken at every gate offset, which follows the quad's source
   conductance through the cycle, was also tried on attempt 2 at tt. It moved the model
   0.75 dB further from the chain and was not kept.

Cause
   A square-law pair cuts off at a differential gate swing of 2 sqrt(2) Vov0 peak to peak,
   that is about 290 mVpp at tt, 180 mVpp at ss_cold and 415 mVpp at ff_hot with the Vov0
   of the mixer bench. Near that edge the fraction of the cycle in which one side is off
   depends steeply on Vov0, and HRR3 with it. The plan's 300 to 400 mVpp assumed a quad
   with a lower Vov0. HRR3 moved by less than 3 dB for 10 mV only at about 1.5 times the
   edge at ff_hot and 1.8 times at tt, which the filter passes only well below 200 MHz.

Fix
   The bench runs at 70 MHz with code 3 and compares the model's waveform figure
   (hrr3_vector_db). The eq. 14 figure, which adds the two terms at their worst phase,
   stays the model's design figure for hrr_mismatch and the datasheet, and is printed
   beside it. Rows agree_vov0 and agree_floor hold the conditioning and the floor at every
   corner.
