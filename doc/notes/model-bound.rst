Where the model's HRR3 bound missed the chain at 200 MHz
========================================================

The model's eq. 14 figure adds the quad's own third-harmonic term and the LO's at their worst
phase, so it should lie at or under the chain's HRR3 at the calibrated 100 mVpp. Before this
change it gave 51.9, 56.6 and 51.0 dB at tt, ss_cold and ff_hot (model bench, commit
7de47b0), while the chain gave 60.1, 52.4 and 63.5 dB (row hrr, ``.ci/run`` on 9e1a150, both
on the extracted core). At ss_cold the chain was 4.2 dB under the bound.

Candidates ruled out
   - The calibration. benches/hrrheld.sp holds the SAR's code with the chain's four tones and
     no SAR in the loop. At ss_cold and code 5 it gives HRR3 = 52.23 dB
     (``signoff sim signoff/consharm.toml hrrheld --corner ss_cold --at code=5``, commit
     1825ad7), within 0.2 dB of the chain. At tt (code 12) and ff_hot (code 22) it gives
     59.62 and 63.09 dB against the chain's 60.1 and 63.5 dB.
   - The operating point. The model searches the code on an .ac and lands on 4 at ss_cold,
     one code from the SAR's 5. Held at code 5 (``bench.Settings(fixed_code=5)``) it gave
     97.8 mVpp against the transient's 97.8 mVpp, and eq. 14 moved by 0.15 dB.
   - The LO's harmonic phases. The transient's LO HD3 at the gates is -58.2 dBc and the
     model's -58.1 dBc. Eq. 14 already takes the worst phase, so no phase of the LO can bring
     the chain under it.

Cause
   The quad's source drive moves with the LO at the harmonic's tone. The pair's current
   divides between the quad's source conductance and the capacitance of the source nodes
   (pair and bleed drains, quad sources, wiring). The conductance is even in the gate
   voltage and moves at 2 fLO, by most where Vov0 is lowest (ss_cold). At the IF it carries
   all of the current, and the static sweep sees its move. At 3 fLO + 5 MHz the drive has
   already fallen about 4 dB, so the capacitance takes a comparable share and the share
   that reaches the quad follows the LO. That product of the drive's 2 fLO move and the
   quad's fundamental converts the blocker at 3 fLO to the IF like a third-harmonic term.
   The model took the drive at rest, scaled by the RF path's gain, and so left the term out.

   A kit MIM of w = l = 20 um from each source node to ground, added in a copy of the held
   bench at ss_cold, moved HRR3 from 52.2 to 55.3 dB and the drive at 610 MHz against
   205 MHz from -4.5 to -7.1 dB, so the term lives at the source nodes.

Fix
   benches/model.sp prints v(xp,xn) at fIF and at n fLO + fIF at every gate offset of the
   quad sweep. model/figures.py scales the IF transfer at each offset by the drive at the
   tone over the drive at the IF, and fits a(n,1) for each harmonic's tone to that product.
   Eq. 10 to 15 are unchanged and use those coefficients. path_hrr3_db prints the part that
   the drive's move alone gives.

Results
   ``signoff sim signoff/consharm.toml model --corner C`` with the code searched, and the
   chain's row figures as above. All are extracted core, 200 MHz.

   ========  =======  =========  ==========  =========  ==========  =========  ===========
   corner    code     eq. 14     vector      quad       drive move  LO HD3     chain HRR3
                      (bound)    figure      alone      alone       (dBc)
   ========  =======  =========  ==========  =========  ==========  =========  ===========
   tt        13       51.75      61.07       52.40      51.56       -56.6      60.1
   ss_cold   4        48.05      49.69       58.52      48.52       -58.5      52.4
   ff_hot    23       53.08      62.79       51.83      54.27       -56.3      63.5
   ========  =======  =========  ==========  =========  ==========  =========  ===========

   The tt run is on commit 342bfb1, ss_cold and ff_hot on 1825ad7 (ff_hot with
   ``--samples 0``). Over the 30 mismatch samples, hrr_mismatch at ss_cold is now 45.7 dB
   (50.6 dB before, sample 10 now). At tt the lowest of 29 samples is 50.1 dB (sample 10,
   figures read again from the saved logs with ``python3 -m model``), since sample 26 failed
   on a split record before the fix in doc/notes/model-log-records.rst. The bound now lies
   8.4, 4.4 and 10.4 dB under the chain. The vector figure, which takes the
   LO's harmonics at their own phases, moved from 55.1 and 65.5 dB at tt and ss_cold to within
   1.0, 2.7 and 0.7 dB of the chain, so the drive's move was the missing term at
   every corner and the largest single term of HRR3 at tt and ss_cold.

What is still left out
   The drive is taken quasi-statically, at the tone's own frequency for every offset. The
   node in fact passes the 2 fLO sidebands (fLO + 10 MHz and 5 fLO + 10 MHz) at their own
   frequencies, where the capacitance shunts less. The dynamic commutation through the gate
   capacitance is not modelled either. Together these leave the vector figure 0.7 to 2.7 dB
   from the chain, which is the size of what the quasi-static form leaves out. The worst-phase
   sum covers it at every corner.

   HRR5 and HRR7 are not bounded. Against the held bench, eq. 14 lies 0.8, 1.6 and 0.3 dB
   above HRR5 (71.3, 71.1 and 71.5 dB) and 0.0, 0.3 and 0.1 dB above HRR7 (59.5, 63.0 and
   55.9 dB) at tt, ss_cold and ff_hot. Both are set by the LO's own harmonic, which eq. 15
   takes through the quad's slope at rest. The cause of this gap was not simulated. At
   100 mVpp HRR3 stays the lowest figure of the model at every corner, so hrr_mismatch is not
   affected.

   At 70 MHz the drive at 3 fLO hardly moves. Row agree at ss_cold, its closest corner, went
   from 2.40 to 2.56 dB (``signoff sim signoff/consharm.toml agree --corner ss_cold``, commit
   1825ad7), and agree_vov0 from 1.8 to 1.53 dB. tt and ff_hot were not rerun.
