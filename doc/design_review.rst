Design review
=============

The plan was reviewed before any circuit work, by reading and by hand arithmetic with the
kit's model parameters. Each finding below gives the failing case, its severity, the fix
that went into the circuit and the test or run that covers it. The figures of the runs are
in ``doc/review_runs.rst``, each with the command that made it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A DC detector threshold taken from the constant-gm bias scales as n UT or 1/(mu R),
       so the SAR lands near 72 to 78 mVpp at ss_cold and 119 to 130 mVpp at ff_hot.
     - serious
     - The reference detector D2 is identical to D1 and senses rp/rn, a copy of the LO from a
       res_high_po ratio tap of the interpolator's I outputs (chm_reftap), biased at VG like
       the gates. The target is then a ratio of the supply.
     - ``make detref`` (reference amplitude at tt, ss_cold, ff_hot). chain lo_amp_mvpp at
       every corner. The crossings run is not run yet.
   * - 2
     - Shunt legs across the last pole raise it by (1 + R2 G), and LO HD7 at the gates rises
       to about -33 dBc at ff_hot.
     - serious
     - chm_atten sits between the two poles of chm_lpf, and R2 is at least 5 times the
       attenuator's output resistance at every code.
     - ``make lohd`` (LO HD3, HD5, HD7 at the gates at codes 0, 16 and 31, tt). The core
       LO row at every corner comes with the layout.
   * - 3
     - A 1.5 mV comparator offset against a 4.6 mV detector step moves the calibrated
       amplitude by +15 / -18 %.
     - serious
     - Followers of at least 400 um2, a preamplifier ahead of the StrongARM, and their
       gate load counted on gp/gn.
     - ``make cal-mismatch`` (30 samples at tt) is not built yet. It is listed in
       signoff/pending.
   * - 4
     - Pulling the held nodes to ground kicks charge through the followers' Cgs onto the
       AC-coupled gates.
     - serious
     - D1 and D2 have identical coupling networks and time constants. The held nodes are
       reset by an extra sink, so they fall only to the followers' own level. The gate
       high-pass lies between 8 and 15 MHz.
     - ``make detkick`` (pk - ref at the strobe with det_rst toggling and held, tt).
   * - 5
     - A 100/0.5 quad device has 2 to 3 times more flicker than thermal noise at 5 MHz,
       and the DSB NF comes to about 29 dB.
     - serious
     - Quad L of 1 um and PMOS bleeding into the quad's source nodes.
     - ``make mixnoise`` (quad flicker against thermal at 5 MHz, tt). Row nf (model, tt).
       chain prints rf_rolloff_db.
   * - 6
     - Quad Vov0 runs from about 60 mV at ss_cold to 150 mV at ff_hot, and gain falls about
       3 dB at ff_hot.
     - minor
     - Pair gm RL of at least 9.5 with bleeding.
     - ``make datasheet`` (the model at 85 and 115 mVpp among its amplitudes, every corner).
       chain gain_db and the model's gain_model at every corner.
   * - 7
     - Row agree is ill-conditioned at 100 mVpp, where a(3,1) of the quad crosses zero.
     - serious
     - agree runs at a fixed code where the quad's own HRR3 dominates. With this quad
       (Vov0 about 104 mV at tt) that needs 460 to 630 mVpp, which the filter passes at
       70 MHz with code 3 (doc/notes/model-agreement.rst).
     - Rows agree, agree_vov0 (the model with Vov0 moved by 10 mV either way) and
       agree_floor, at every corner.
   * - 8
     - An NMOS switch at a 0.9 V common mode has about 70 mV of overdrive at ss_cold, and
       its Ron modulation gives about -50 dBc HD3.
     - minor
     - nfet_01v8_lvt switches sized at ss_cold, leg resistance much larger than Ron.
     - ``make atten-ss`` (monotonicity, step and HD3 at the selected code, ss_cold).
   * - 9
     - The CI budget left out five transients.
     - minor
     - Budget restated as about 130 CPU-minutes.
     - The elapsed time of the CI run, stated in the README.
   * - 10
     - A truncating SAR with 0.6 dB steps adds up to +7.2 % on one side.
     - minor
     - The reference sits half a step below 100 mVpp, and the step is at most 0.5 dB at
       each code that a corner selects.
     - chain lo_amp_mvpp at every corner. ``make atten-ss`` prints the step.
   * - 11
     - A side resistor drawn with the centre's unit count would not be caught, because LVS
       does not compare resistor bodies.
     - minor
     - The layout fault is the C2 array drawn with half its units.
     - The fault c2_units of consharm_core (lvs fails).

Cases from a second review
--------------------------

A second reading of the plan found two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The start-up bench ramps the supply from all nodes at zero and measures the time to
       within 5 % of the tail current's own final value. A ramp can start the core through
       the PMOS gate line's capacitance alone, and a core that stays dead ends near zero,
       which meets that band at once. A dead start-up path could pass.
     - serious
     - The bench judges against the operating point of the working bias, and also starts
       with the supply up and the core held at zero current. A run that does not reach the
       band reports the whole run (40 us) and reached = 0.
     - ``make startup-corners``, and the project's own row startup_reached. With the start-up
       device's gate tied to vss, both starts fail.
   * - S2
     - A user releasing rst_n soon after the supply ramp gets a search of 1 us while the bias
       and the AC-coupled gate nodes still settle. The code decided then is kept, with done
       high, until the next reset.
     - serious
     - The SAR's port description and the README state that rst_n must stay low until 10 us
       after the supply ramp and until the LO phases are running.
     - The start-up settling (3.9 to 7.2 us) and the VG run in doc/notes/vg-lo-start.rst.
       No run releases rst_n early.

Findings on the first cut
-------------------------

A review of the first working chain, by reading its netlists, benches and waveforms and by
hand arithmetic, found six more cases. The runs that cover them are in
``doc/review_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The mixer's output noise at 5 MHz is 34.9 nV/sqrt(Hz), mostly the quad's, against a
       chain gain of +1.3 dB, so the DSB NF is about 27.5 dB and row nf fails.
     - serious
     - The pair is 2.5 times as wide at the same current density and the bleed takes the
       added current, so the quad keeps its current, Vov0 and noise
       (doc/notes/mixer-gain-noise.rst).
     - Row nf (model, tt). The nominal NF is 23.6 dB on the extracted core, met against
       26 dB but 0.6 dB over the plan's 23 dB budget (listed in signoff/pending).
   * - 13
     - The followers' gate capacitance on the reference tap does not follow the MIM corner,
       and the tap units' MIM edge term does, so a chain at ff, 1.71 V, 85 C calibrates to
       84.2 mVpp.
     - serious
     - Tap units of 2.83 um and a 10 pF load of narrow MIM strips with nearly the units' edge
       share, so the followers are an eighth of the node
       (doc/notes/reference-mim-edge.rst). A dummy MOS load was simulated and moved the
       reference further, so it was not kept.
     - Rows lo_amp_ff_low_supply and lo_amp_ss_high_supply (chain at ff, 1.71 V, 85 C and
       ss, 1.89 V, -40 C). ``make detref``, ``make lodrift``.
   * - 14
     - The attenuator has 8.1 dB of range at ss_cold, ff_hot calibrates at code 30 of 31
       and 50 mVpp is out of reach at tt.
     - serious
     - A sixth leg (12.0 to 13.2 dB, every step at most 0.41 dB), the SAR at six bits and
       three clocks a bit, reset code 32 (doc/notes/attenuator-range.rst).
     - ``make atten-corners``, chain code at every corner and both supply crossings,
       hrr50 at 45 to 55 mVpp.
   * - 15
     - The gate path has two poles near 120 MHz while the reference is flat, so a fixed
       filter calibrates only near 200 MHz.
     - serious for the product
     - The band is measured and stated. A switched filter bank is a later mode.
     - ``make loband`` (band at each corner and crossing), stated in the README.
   * - 16
     - The non-tone IF bins in window B sit at -53 dBc, so HRR figures above about 55 dB are
       bounds.
     - minor
     - fft.py prints the highest non-tone bin below 25 MHz as the floor and flags HRR
       figures within 6 dB of it. The drift was the LO amplitude following the detectors'
       recovery after the last reset, so window B moved to 1.8 to 2.2 us
       (doc/notes/window-b-drift.rst).
     - tests/test_fft.py (a known drift). chain floor_db and the hrrN_bound flags.
   * - 17
     - The quad carries the tail less the bleed, so a mirror error is magnified, and the
       model's samples covered only the interpolator and the quad.
     - minor
     - The model's samples hold the whole IP, bias network included. The bleed's reference
       is now mirrored from the tail's, so a reference error moves the quad only in
       proportion (doc/notes/bleed-reference.rst).
     - Row hrr_mismatch (model, 30 samples at every corner).

Review of the changed design
----------------------------

The changes above (the wider pair with the shared bleed reference, the drawn core, the
six-bit attenuator and three-clock SAR, the strip-loaded reference tap and the later window
B) were read again, with hand arithmetic and short block benches at the worst corners and
crossings, by a reviewer who had no part in them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 9 29 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - VG is charged by a 10 uA replica and carries about 77 pF through the gate, tap and
       Q-path bias resistors once the tap has its 10 pF load. At ss_cold it is 0.9 V of
       1.2 V 10 us after the ramp, and the start-up time reaches 13.8 us. The bench did not
       judge VG.
     - serious
     - The VG replica runs at 40 uA (four times the devices and a quarter of the resistor),
       and the start-up bench also holds VG to within 10 mV of its final value.
     - Row startup at every corner (7.8 us at ss_cold with VG judged).
   * - R2
     - On the extracted core ss_cold calibrates near code 4 of 63, and ff transistors with
       high passives would land near code 2, so the range sits at the wrong end.
     - serious
     - No change. The estimate of code 2 came from the schematic core less 1.2 dB. On the
       extracted core the crossing lands at code 4, so every corner and crossing calibrates
       between codes 4 and 24. Code 0 gives the most LO, so more LO at code 0 (less loss in
       the Cc divider) would be the way to widen the margin.
     - chain code at every corner and supply crossing, ``make crossings`` (loband) at the
       passives crossings.
   * - R3
     - The measured detector step is about 6.3 mV for each unit of ln A, so a 0.5 mV
       offset is about 8 % of amplitude, and tt lands at 103 mVpp. Two of 30 calibration
       samples fall outside 85 to 115 mVpp.
     - serious
     - Not fixed yet. Centre the reference at 100 mVpp and cancel the preamplifier's offset
       (input swap over two searches, or auto-zero).
     - ``make cal-mismatch``. Listed in signoff/pending.
   * - R4
     - wrdata prints time to ten digits, so two time points can share a stamp, and fft.py
       refused the chain's record at tt.
     - serious
     - fft.py keeps the later of two equal stamps and still fails on time that goes back.
     - tests/test_fft.py (a repeated stamp, and a swapped pair).
   * - R5
     - With rp/rn at about 11.7 pF against 5.6 pF on gp/gn the reset kick is no longer
       common to both detectors, and pk - ref moves by 0.44 of a step.
     - minor
     - The reset sinks carry a quarter of the hold current (0.5 uA), so one clock of reset
       lowers the held nodes by some 20 mV and the kick is 0.05 of a step
       (doc/notes/detector-reset-kick.rst).
     - ``make detkick``, chain lo_amp at every corner and supply crossing.
   * - R6
     - The core row, the model's code search and its input check were still written for
       five bits, so codes 32 to 63 would go unchecked.
     - minor
     - corehd runs codes 0, 32 and 63, and the model searches and accepts codes 0 to 63.
     - Row lo_hd of consharm_core, row hrr_mismatch.

Checked and found sound in the same reading: the mixer's headroom at both supply crossings,
the bleed reference's ratios, the SAR's 19-clock sequence with one clock of reset and one of
tracking before each strobe, the attenuator's monotonicity and steps at every corner and
crossing, the reference per volt of supply over the cap corners (about +-3.5 %), and the
model's algebra (eq. 10, 11 and 13 and the DSB noise factor).

Review of the drawn core, the model and the flow
------------------------------------------------

The landing that drew the core, built the model and routed the SAR was read against the
specification and the plan, with chain runs at other LO frequencies, edges and levels.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - The detectors answer a^2/(4 n UT), about 4.6 mV at 100 mVpp, so the 0.46 mV (1 sigma)
       of detector and comparator offset spread the calibrated level by 7.8 mVpp, with 2 of
       30 samples outside 85 to 115 mVpp.
     - serious for yield
     - The comparator exchanges its inputs when swap is high, and the SAR searches the four
       LSBs again in a second pass of opposite sense and keeps the rounded mean. What is
       left is the detectors' own 0.172 mV (1 sigma), about 1.9 % of the level at 100 mVpp
       (doc/notes/calibration-offset.rst).
     - ``signoff sim crossings/consharm_crossings.toml offset --samples 30`` (schematic).
       ``make cal-mismatch`` (commit 3926dfe): 2.9 mVpp at 1 sigma over 30 samples, from
       92.5 to 102.7 mVpp.
   * - 19
     - Every corner calibrates only from 52.5 to 237.5 MHz, while the datasheet sweeps 100 to
       500 MHz. Code 0 reaches 164 mVpp at tt and 119 mVpp at ss_cold, so no 200 mVpp level
       exists.
     - serious for the product
     - Not fixed yet. Band bits that switch the poles need the level control and the gate
       node reworked first (findings 24, 25 and L1 below).
     - ``make lopoles``, ``make lobudget``. Listed in signoff/pending (lo_band).
   * - 20
     - IIP3 is -12.4 dBm and gain times IIP3 is fixed by the IF drop and A / Vov0, so input
       P1dB may lie below the -20 dBm blocker level at which the square-law mixer paper
       measures HRR.
     - serious for the product
     - Stated, not traded. Input P1dB is -20.2 dBm, and a -20 dBm blocker at 3 fLO + 10 MHz
       costs a small tone 0.65 dB (doc/notes/compression.rst). A gain step is a later mode.
     - ``make compression`` (tt, extracted core, commit bae4034).
   * - 21
     - The model's eq. 14 HRR3 (56.6 dB at ss_cold) lay 4.2 dB above the chain's 52.4 dB, so
       it did not bound the chain.
     - serious for the model's rows
     - The pair's drive at the quad's sources moves with the LO at the harmonic's tone, which
       the static sweep did not see. The model now fits each harmonic's a(n,1) to the
       transfer times that drive, and its HRR3 lies under the chain at every corner: 51.8,
       48.1 and 53.1 dB against 60.1, 52.4 and 63.5 dB (doc/notes/model-bound.rst).
     - Reported rows hrr3_model and hrr3_chain at every corner. ``signoff sim
       signoff/consharm.toml hrrheld`` (held code, no SAR).
   * - 22
     - At a fixed 100 mVpp the quad's conversion scales as A / Vov0, so the gain spans 3.2 to
       9.2 dB over corners and crossings and the NF estimate is 26.4 dB at ff_hot.
     - minor
     - No row fails. The datasheet keeps gain and NF at every corner.
     - Rows gain and gain_model at every corner, model nf printed at every corner.
   * - 23
     - The tap, the detectors, the comparator, the attenuator and the bias are still
       schematic, with estimated wire loads.
     - minor for the rows, serious for the product
     - Not fixed yet. They are drawn after the level control and the filter are settled.
     - Listed in signoff/pending (drawn_blocks).

Review of the plan for the modes and the quadrature pair
--------------------------------------------------------

The plan's extension (bands, amplitude modes, offset-cancelled calibration, the I/Q pair,
every block drawn) was read before any circuit work, by hand arithmetic and one .ac of the
LO path on the extracted core. L1 to L4 were found later in this work, by the level budget's
runs, by the SAR's testbench and by the benches of the new LO blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 31 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The gate node (about 1.4 pF through Cc) sits behind about 2.9 kohm of interpolator,
       R1 and attenuator arm, a pole that no band bit moves. Code 0 gives 161 mVpp at
       200 MHz and 29.4 mVpp at 500 MHz at tt.
     - serious
     - Not fixed yet. The level budget (doc/notes/lo-level-budget.rst) shows that a lower
       resistance into the gate node does not close the top band by itself (L1 below).
     - ``make lopoles`` (poles at 52 and 107 MHz at code 0, 96 and 180 MHz at code 63, tt,
       extracted core), ``make lobudget``.
   * - 25
     - A shunt ahead of a capacitive node lowers the Thevenin voltage and resistance
       together, so its range collapses where the poles move (13.5 dB at 200 MHz, 4.0 dB at
       500 MHz), and six binary bits cannot give 15.5 dB in steps of 0.5 dB.
     - serious
     - Not fixed yet. The level budget adds that the level control must also lose nothing at
       its top code, so it belongs in the interpolator rather than behind it.
     - ``make lopoles`` shows the poles moving with the code at every corner.
   * - 26
     - D1 sits on the I gates only and the Q gates carry a MIM copy, so at ff_hot the Q level
       moves about 11 % and its phase 0.6 degrees against I (IRR about 25 dB).
     - serious for IRR
     - Not fixed yet (the Q mixer and its exact D1 copy come with the quadrature pair).
     - Listed in signoff/pending (quadrature).
   * - 27
     - With the LO absent both detectors rest and the comparator sees its offset alone, so the
       two passes run to opposite ends and their mean would look calibrated.
     - serious
     - cal_sat rises when the first pass ends at 0 or 63, when the second ends at an end of
       its window, or when the passes are more than 12 codes apart (3 sigma of offset).
     - Rows lo_absent_sat and lo_absent_done at every corner (static phases, a planted
       offset of either sign). ``make logic``.
   * - 28
     - Two full passes and a calibrated UHF chain do not fit CI.
     - serious
     - The second pass searches 5 bits (15 clocks), so both passes end at 2.0 us and the
       chain runs to 2.96 us. The calibrated UHF chain stays a make target, not built yet.
     - The CI log's elapsed time. The chain carries a 90-minute time-out, since under
       CI's full load it ran about 40 minutes at each corner (ca9a27d). With the crossings read
       by calamp, ``.ci/run`` took 27.2 minutes on commit 1c198ec and 23.9 minutes on
       8d4ba63.
   * - L1
     - With the interpolator's 0.98 kohm kept and today's 2.3 pF gate load, no ladder of two
       or three RC poles gives the 119 mVpp that 100 mVpp with three codes needs at 500 MHz
       at ss_cold while LO HD7 stays at -47 dBc at 323 MHz at ff_hot. The best gives
       91.9 mVpp (three poles, schematic).
     - serious for the product
     - Not fixed yet. Three poles with D1 at half its area give 121.2 mVpp, so the top band
       closes only with a level control that loses nothing at its top code, such as
       interpolator arms in segments driven from the phases by kit gates. A 1.3:1 top band or
       a 650 ohm interpolator each add 2 to 3 dB.
     - ``make lobudget`` (kit, schematic, commit de27d21), ``python3 -m model.ladder``,
       ``make lolevel``.
   * - L2
     - The first two-pass SAR searched the four LSBs again under the first pass's upper
       bits, so a part whose first code lay within its offset of a multiple of 16 ended the
       second pass at a window edge and raised cal_sat with the LO present.
     - serious for yield
     - The second pass searches 32 codes centred on the first code, held inside the range,
       so the 3-sigma difference check acts before a window end
       (doc/notes/second-pass-window.rst).
     - ``make logic`` (both window ends, a window held at a range end, the difference check
       alone, widths 6 and 7).
   * - L3
     - A linear 7-bit ladder gives steps of at most 0.5 dB only from code 17 up. Where the
       path is strongest (band bottoms at ff_hot, about 530 mVpp at the top code) 50 mVpp
       lands near code 12, where a step is 0.6 to 0.76 dB.
     - moderate (the 50 mVpp mode)
     - An eighth bit in the ladder's R-2R tail (chm_level8) gives at most 0.38 dB for
       50 mVpp at every corner and crossing. It is not in the product yet.
     - ``make lopath`` (schematic, commit 7403152) and ``make lopath8`` (commit 43e39ac),
       doc/notes/lo-path-bands.rst and doc/notes/level-control.rst.
   * - L4
     - At the top code the quad gates swing about five times their calibrated level at the
       bottoms of the lower bands at ff_hot, and their own nonlinearity gives LO HD3 of
       -41.8 to -44.4 dBc there, while the filter's node before R3 is near -63 dBc.
     - minor (only reached at codes that calibration does not use)
     - None in the filter, since lower poles would cost band 1 its level at ss_cold. At the
       calibrated level of the 200 mVpp mode (240 mVpp) HD3 is at most -49.7 dBc at every
       corner (doc/notes/gate-hd3-full-scale.rst).
     - ``make lofilt`` (schematic, commit 3cc7349).
   * - L5
     - With no offset, a search with the LO stopped ends mid-range, done high, cal_sat low.
     - minor (documents)
     - The datasheet and port table credit cal_sat only with an absent LO through the offset.
     - ``lo_absent --at plant=0``, tt, ss_cold, ff_hot.
   * - L6
     - Through kit buffers, ss, 1.89 V, -40 C calibrated to 116.5 mVpp (code 3), the balance lying within one code of 115.
     - moderate
     - A 33rd reference load strip lowers the balance 3 %.
     - Row lo_amp_strobe_phase, ``make strobe-phase``.
   * - L7
     - The README put a held code's least margin 10 % under 115 mVpp; since the lower reference it is a few percent over 85 mVpp, ff at 1.71 V.
     - minor (documents)
     - README names the lower limit.
     - Chain ff_hot, ``make lodrift``.
