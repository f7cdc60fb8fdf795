LO amplitude and HD3 of the extracted core
===========================================

With the core first drawn, the LO at the quad gates at code 0 and tt fell from 194.5 mVpp on the
schematic to 165.8 mVpp on the extracted core (1.4 dB), and HD3 rose from -65.4 to
-59.8 dBc (``signoff sim signoff/consharm_core.toml corehd --corner tt`` with and without
``--schematic``). HD7 still sets the worst harmonic, and the row holds at every corner.

Cause
   Two groups of extracted capacitance do this, as seen by deleting them by hand from the
   extracted netlist and rerunning the bench at code 0:

   - gp and gn carried about 90 fF each to ground and 26 fF between them (the split Cc bottom
     plates, the met2 tracks along the coupling row and a 250 um route down to the quad), and
     p3p and p3n about 30 fF each. Without these the amplitude is 185 mVpp.
   - The 64 inner nodes of the interpolator strings and the phase buses carry 2 to 7 fF each.
     The seven-unit strings then lag more than the five-unit ones, which upsets the
     1 : 1.4 : 1 weighting. Without these HD3 is -66.7 dBc.

Fix
   The floorplan was compacted around the gate nodes. The Cc row now lies directly over the
   quad, with R2 and C2 under its west end and the interpolator and R1/C1 beside the filter as
   before. The two middle Cc units both belong to gp, so their bottom plates are joined across
   the gap and dropped straight onto the quad's gp strip. gn comes round the quad's east end,
   where the gate bias pair sits between the two gate routes. The gate tracks are 1 um wide,
   and each p3 track runs in metal 4 over its gate track, which screens it from the substrate
   and puts the coupling across Cc. Every unit array, dummy and common-centroid pattern is as
   it was.

   The capacitances come from build/extracted/chm_core.spice, written by
   ``signoff extract signoff/consharm_core.toml chm_core``. The area and lo_hd come from
   ``signoff run signoff/consharm_core.toml``, and the amplitudes from
   ``signoff sim signoff/consharm_core.toml corehd --corner CORNER``. All figures are for the
   extracted core.

   =================================  ===============  =================
   Figure                             First floorplan  Compact floorplan
   =================================  ===============  =================
   chm_core.area_um2                  127,930          63,374
   gp to ground (fF)                  90.5             61.3
   gn to ground (fF)                  90.5             58.2
   gp to gn (fF)                      25.8             6.8
   p3p to ground (fF)                 29.7             22.0
   p3n to ground (fF)                 28.7             20.0
   LO at code 0, tt (mVpp)            165.8            172.0
   LO at code 0, ss_cold (mVpp)       115.7            119.8
   LO at code 0, ff_hot (mVpp)        239.5            249.0
   lo_hd at tt (dBc)                  -47.9            -47.8
   lo_hd at ss_cold (dBc)             -49.0            -49.0
   lo_hd at ff_hot (dBc)              -46.3            -46.3
   =================================  ===============  =================

   About 35 fF of what is left on each gate is the Cc bottom plates' own area and edge to the
   substrate, and most of the rest is the gp and gn tracks, which must span the row. gp
   carries 3 fF more than gn and p3p 2 fF more than p3n, mainly because the A units sit at both
   ends of the row, so their tracks span 156 um against 111 um for the B units.

   Note that Magic also counts metal 4 over metal 3 inside every MIM footprint as wiring
   capacitance (84 aF/um2). This matches about 150 fF from each p3 to its gate, which only adds
   to Cc, and about 50 fF of the 62 fF on p1p and p1n, which no floorplan changes.

   On the first floorplan the SAR landed at code 4 at ss_cold, 13 at tt and 25 at ff_hot
   (100.5, 97.6 and 92.2 mVpp), and LO HD7 was -46.3 dBc at worst (ff_hot, code 31). Those
   codes were not rerun on the compact core. The attenuator steps about 0.33 dB a code on
   average between codes 0 and 16 (from the corehd amplitudes), so the 0.3 dB won back should
   move each code up by about one.
