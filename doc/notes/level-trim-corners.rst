Level trim across corners
=========================

The level ladder's centre to side ratios were first trimmed for the droop at the code where
each bit turns on, which halves the trim with every bit down from bit 6. The top code at
ff_hot then gave -54.6 dBc transient HD3 against the -55 dBc row (schematic, ed8efef). Two
causes add there. Every bit is on at the top code and sees its full droop, so bits 5 to 0
were short of trim. The narrow resistors' width bias also raises their ratio at ff, by about
0.014 in bit 3 and the tail against 0.003 in bit 6, and lowers it as much at ss. A trim
that is right at tt therefore cannot be right at ff_hot and ss_cold at once.

Fix
   The trim is 1.15 % in bit 6 and halves every 1.75 bits, which balances ff_hot's top code
   against ss_cold's code 64. Transient HD3 is now -56.1 dBc at ff_hot and -56.0 dBc at
   ss_cold (the note LO level control in the interpolator, commit c13f79d).
