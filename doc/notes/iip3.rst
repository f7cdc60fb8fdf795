IIP3 against the noise figure
=============================

The stretch row iip3 asks for 0 dBm at tt. The chain's two-tone bench gives -12.4 dBm on the
extracted core (``.ci/run`` on commit b103f38). Before the pair was widened for the noise
figure (doc/notes/mixer-gain-noise.rst) it was higher, because the RF current that the pair
feeds into the quad's sources is now large against the quad's own bias of about 57 uA a
device.

Attempts
   Each was run on a copy of commit b2af5b3 with chm_core simulated from its schematic, and
   with a resistor between each pair source and the tail (ideal resistors, so the figures
   are estimates of the trend). ``signoff sim signoff/consharm.toml iip3 --corner tt`` gives
   IIP3, and ``signoff sim signoff/consharm.toml model --corner tt --samples 0`` the model's
   gain and NF.

   ===================  ===========  ==========  ============
   degeneration         IIP3 (dBm)   gain (dB)   NF (dB)
   ===================  ===========  ==========  ============
   none (as built)      -12.8        6.3         23.1
   50 ohm a side        -10.8        3.5         25.6
   100 ohm a side       -9.7         1.6         27.1
   200 ohm a side       -9.6         -0.7        27.6
   ===================  ===========  ==========  ============

Cause
   Degeneration lowers the RF current into the quad, and IIP3 rises by 2 to 3 dB before it
   levels off near -9.6 dBm, so the pair is not the only limit. Each step costs gain, and
   the quad's and loads' noise, which set the NF, do not fall with it. Past about 60 ohm
   the NF estimate passes the 26 dB of row nf.

Status
   Open, after three recorded attempts. 0 dBm is out of reach for this quad and its bleed
   while the row nf holds. The row is a stretch row and gates nothing.
