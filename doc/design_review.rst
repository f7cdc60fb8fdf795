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
     - ``make mixnoise`` (quad flicker against thermal at 5 MHz, tt). The model row nf is
       not built yet. chain prints rf_rolloff_db.
   * - 6
     - Quad Vov0 runs from about 60 mV at ss_cold to 150 mV at ff_hot, and gain falls about
       3 dB at ff_hot.
     - minor
     - Pair gm RL of at least 9.5 with bleeding.
     - The model runs at 85 and 115 mVpp come with the model and are not built yet.
       chain gain_db at every corner.
   * - 7
     - Row agree is ill-conditioned at 100 mVpp, where a(3,1) of the quad crosses zero.
     - serious
     - agree runs at a fixed code where the quad's own HRR3 dominates.
     - agree and its Vov0 sweep come with the model and are not built yet.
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
     - The fault entry comes with the layout and is listed in signoff/pending.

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
