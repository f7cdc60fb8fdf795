LO level control in the interpolator
====================================

``chm_level`` is the interpolator with its level control built in. Every segment of every
arm is switched at its phase end, either to its phase or to vss, by the static code b6..b0,
so the output resistance stays the same at every code and nothing is lost at the top code.
The level at each output is (code + 1)/128 of today's, because one sixteenth of a segment's
worth of conductance (the tail's termination) is never switched. I and Q take the same code.
The netlist is written by ``spice/level.py``, which also writes the bench ``benches/level.sp``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ph0..ph7
     - in
     - LO phases, 45 degrees apart, 0 to vdd
   * - b0..b6
     - in
     - static level code, b6 the MSB, 1.8 V logic
   * - lip, lin, lqp, lqn
     - out
     - I and Q outputs, sums of three adjacent phases as in ``chm_interp``
   * - vdd, vss
     - supply
     - the code complements and the switch wells

Design
------

Bits 6 to 3 are segments on the output node whose conductances are 1/2, 1/4, 1/8 and 1/16
of the output's. Bits 2 to 0 are the legs of an R-2R tail behind a series resistor of
8 Rout, each leg 16 Rout, with a permanent leg of 16 Rout from the phases as its
termination. Every segment and leg is a trio of res_high_po from three adjacent phases, like
today's arms. Rout is today's 978 ohm at tt.

We did not make the small bits as parallel segments. A bit-0 segment would be about
420 kohm, which in res_high_po has its own RC of several ns and would hardly pass 200 MHz
(the kit's lumped model would not show it). A ladder for all seven bits would draw about four
times today's phase current, and it gave -43.5 dBc HD3 at the top code behind the 50 ohm phase
drivers (the note Level ladder loading the phases). The tail keeps the largest resistor at 53 kohm
and the phase current at the top code about 19 % over today's.

The side and centre resistors of a trio have one length and their widths set the ratio, so
their own RC is the same and it cannot skew the two phases. The odd phases carry two side
segments and droop more than the even ones behind their 50 ohm drivers, about 1 % more at
the top code. Each bit's centre to side ratio is sqrt2 less a share of that droop. The
share is all of ``DROOP`` (1.15 %) in bit 6 and halves every ``DROOP_HALVING_BITS`` (1.75)
bits below it, so the ratios run from 1.398 in bit 6 to 1.413 at the tail's end.

.. list-table::
   :header-rows: 1

   * - Bit
     - 6
     - 5
     - 4
     - 3
     - 2
     - 1
     - 0 and termination
   * - Centre to side ratio at tt
     - 1.3981
     - 1.4034
     - 1.4069
     - 1.4093
     - 1.4109
     - 1.4120
     - 1.4127

The trim sits between two limits. A small bit is on at high codes too, where the droop is
large, so a ratio set for the code where the bit first turns on leaves the top code
short of trim. The narrow resistors' width bias moves their ratio with the process
(the kit's poly width moves by 11 nm at ff and ss), by about 0.014 in bit 3 and the tail
and 0.003 in bit 6, up at ff_hot and down at ss_cold. With 7:5 in every bit, HD3 at ss_cold
reached -54 dBc at codes 17 to 32. With the share halving every bit, HD3 at ff_hot reached
-54.6 dBc at the top code (the note Level trim across corners).

.. list-table::
   :header-rows: 1

   * - Bit
     - Side segment (kohm)
     - Side res_high_po (um)
     - Centre res_high_po (um)
     - Odd-phase switch, nfet / pfet (um)
   * - 6
     - 6.65
     - w=1.41 l=26.2
     - w=1.97 l=26.2
     - 5.1 / 20.7 (shared by two outputs)
   * - 5
     - 13.3
     - w=1.0 l=37.8
     - w=1.40 l=37.8
     - 2.6 / 10.4 (shared)
   * - 4
     - 26.6
     - w=0.69 l=52.6
     - w=0.97 l=52.6
     - 1.2 / 5.2 (shared)
   * - 3
     - 53.2
     - w=0.35 l=50
     - w=0.48 l=50
     - 0.68 / 2.6 (shared)
   * - 2 to 0 (tail legs)
     - 53.2
     - w=0.35 l=50
     - w=0.48 l=50
     - 0.42 / 1.35 (one for each output)

Each switch is a transmission gate from the phase and an nfet to vss of the gate's own nfet
size, so an off segment sees the same resistance as an on one while its phase is low. The
pfet is sized for the same resistance while the phase is high. Every switch is 5 % of the
segments it drives at tt and is taken off their resistors, from a table of the kit's triode
resistance against finger width in the generator. Larger switches hang more junction on
the phases, and at 4 % HD3 reached -54 dBc. An odd phase's switch serves the side segments
of both outputs it feeds, which is symmetric and cancels in lip - lin. In the tail the
switches are not shared (the note Shared switches in the level ladder's tail). Seven inverters make the code
complements. The block holds 218 MOS and 108 res_high_po, against today's 76 res_high_po.
The wire estimates are 20 fF on each phase, 10 fF on each output and 4 fF on each tail node.

Bench
-----

``make level`` runs ``benches/level.sp`` at tt, ss_cold and ff_hot. The phases come from
benches/include/phases.inc (50 ohm drivers). ``chm_level`` and today's ``chm_interp``, fed
from copies of the ideal phase sources behind their own 50 ohm, each drive a fixed 2 kohm
load between lip and lin and between lqp and lqn, with no capacitor, so the harmonics are
those before the filter. The deck sweeps all 128 codes with an .ac at 200, 600, 1000 and
1400 MHz from the phases' own phasors, with the phases held low. The output resistance
comes from 1 MHz with the loads and the phase resistors removed, with the phases held low
and again held high. Transients at codes 127, 64, 63, 32 and 17 check the sweep and give the
top-code level against today's and the phase drive power. Steps and DNL are judged over
codes 17 to 127, where a linear 128-level code keeps every step under 0.5 dB.

The held-high sweep is not used for levels: on-segments then carry a bias current, and its
levels were 5.7 % off the transients. The held-low sweep agrees with them within 0.7 %.

The run time is that of the same 20-period transient at 200 MHz (``tran 20p 105n 0 20p``)
of each block alone, at the top code into the same loads, behind the same run's models.
``benches/runtime.py`` writes the two circuits, which the deck sources in turn twice, and
reads ngspice's transient time before and after each run.

Results
-------

Schematic, commit c13f79d, ``signoff sim signoff/consharm.toml level --corner C --out
build/sim/level_C`` for each corner (``make level``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Rout, phases low / high (ohm)
     - 963.6 / 963.3
     - 1050.2 / 1056.3
     - 861.4 / 857.5
   * - Rout of today's interpolator (ohm)
     - 977.8
     - 1081.6
     - 862.3
   * - rout_spread_pct, over all codes, worse state
     - 0.22
     - 0.61
     - 0.51
   * - full_scale_ratio, top code against today's (transient)
     - 0.990
     - 0.997
     - 0.984
   * - step_max_db, codes 17 to 127
     - 0.467
     - 0.472
     - 0.462
   * - lowest code with every step above it within 0.5 dB, range (dB)
     - 16, 17.42
     - 15, 17.88
     - 16, 17.43
   * - monotonic
     - 1
     - 1
     - 1
   * - dnl_max_lsb
     - 0.10
     - 0.35
     - 0.49
   * - DNL at codes 8, 16, 32, 64 (LSB)
     - 0.04, 0.05, 0.05, 0.06
     - 0.11, -0.07, -0.20, -0.35
     - -0.03, 0.20, 0.33, 0.49
   * - hd3_dbc, worst over codes 17 to 127 (.ac)
     - -58.6 (code 64)
     - -56.0 (code 64)
     - -57.9 (code 127)
   * - HD3 at all codes 0 to 127 (.ac)
     - -57.4
     - -54.1
     - -47.3
   * - hd5_dbc, hd7_dbc, worst over codes 17 to 127
     - -60.9, -17.1
     - -59.7, -17.2
     - -60.0, -17.0
   * - tran_hd3_dbc, worst of the five transient codes
     - -58.3 (code 127)
     - -56.0 (code 64)
     - -56.1 (code 127)
   * - HD3 of today's interpolator, same load (transient)
     - -43.0
     - -40.7
     - -45.8
   * - ac_tran_agree_pct
     - 0.07
     - 0.61
     - 0.29
   * - Phase drive power at the top code, against today's (mW)
     - 2.72 / 2.28
     - 2.32 / 1.92
     - 3.23 / 2.76
   * - Run time of the 20-period transient, against today's (s)
     - 10.12 / 0.176
     - 9.02 / 0.168
     - 8.78 / 0.172

HD7 is the 5:7:5 interpolator's own 1/7 and is the filter's to remove. The codes under 17
are out of use, and at ff_hot HD3 there reaches -47 dBc. Today's
interpolator gives -43 dBc HD3 here, not the -55 dBc of its ideal ratio: its side arms are
seven units in series and its centre five, so at 600 MHz the side arms lag the centre.

Trim across corners
-------------------

The trim was set in three runs of the bench at the three corners (schematic, ``signoff sim
signoff/consharm.toml level --corner C --out build/sim/level_C``, as ``make level`` runs it),
each at the commit that holds it. The first trim set each bit for the code where it first turns on, and
it missed the -55 dBc row at ff_hot. The trims hardly move the other rows. Across the
three runs the steps changed by under 0.001 dB, the Rout spread by under 0.001 points and
the full scale by under 0.0003, at every corner.

.. list-table::
   :header-rows: 1

   * - Commit
     - DROOP, halving (bits)
     - hd3_dbc, tt / ss_cold / ff_hot
     - tran_hd3_dbc, tt / ss_cold / ff_hot
   * - ed8efef
     - 1 %, 1
     - -59.4 / -57.3 / -56.2
     - -57.3 / -57.2 / -54.6 (code 127)
   * - 9b2434d
     - 1 %, 2
     - -60.1 / -56.3 (code 24) / -57.1
     - -57.8 / -57.2 / -55.3 (code 127)
   * - c13f79d
     - 1.15 %, 1.75
     - -58.6 / -56.0 (code 64) / -57.9
     - -58.3 / -56.0 (code 64) / -56.1 (code 127)

Halving the share every two bits lowered the ratios of bits 5 to 0 by 0.0015 to 0.0035 and
brought ff_hot's top code to -55.3 dBc. ss_cold's worst code moved from 64 (-57.3 dBc) to 24
(-56.3 dBc), where bits 4 and 3 are on and their ratios are lowest. The third
trim came from ``python3 spice/level_trim.py DROOP HALVING_BITS``, which takes the runs in
build/sim at the three corners, made with that trim, and predicts the worst HD3 for others. It takes each code's HD3 as the conductance-weighted
mean of the bits' ratios, moved by the kit's corner width bias, against sqrt2 less the
droop at that code, plus what the ratios do not reach. That residue is about -63 dBc at
ff_hot's top code in the .ac sweep, and the transient adds about -60 dBc to it there, the
same in every trim. On the runs of 9b2434d the script gives 1.15 % and 1.75 bits as the best
of its grid, with ff_hot's top code and ss_cold's code 64 (bit 6 alone) within 0.2 dB of
each other at about -56 dBc, and the runs of c13f79d agreed within 0.3 dB. On the runs of
c13f79d the grid finds no better trim, so about 1 dB is the margin a trim of this form can
give.

Run time and device count
-------------------------

The block's transient takes 51 to 58 times today's, which has no transistor. In absolute
terms it is about 9 to 10 s of one thread for 105 ns at 20 ps steps, or roughly 4 to 5 minutes
over the chain's 2.96 us at the same step, against its 34 minutes. The IP's own blocks and
kit buffers hold roughly 150 MOS today, and the block adds 218. Sharing the odd phases' switches in
bits 6 to 3 saves 48 MOS. Fewer are not possible with a transmission gate and a pull-down
for every phase and bit.

Open and not simulated
----------------------

- HD3 holds the -55 dBc row by about 1 dB, at ss_cold code 64 and at ff_hot code 127. The
  narrow resistors' width bias sets that margin, and only a geometry whose ratio does not
  rest on the width of a 0.35 um resistor would widen it. The transient checks five codes,
  and the .ac sweep, which the trim follows within 0.3 dB, stands for the rest.
- Rout is 1.4 % under today's at tt, because the shared switches look half their size from
  one output alone, and the top-code level is 1 to 1.5 % under today's.
- Mismatch was not simulated. The bit-6 trio's resistors (about 37 um2 each) give roughly
  0.2 % a segment, or about 0.13 LSB at code 64.
- The segments' own distributed RC is lumped in the kit's model. The same length in each
  trio keeps it out of HD3, but the tail and bit 3 (about 0.1 ns each) lag bit 6 by about
  0.05 rad at 500 MHz, which was not simulated.
- The level was simulated at 200 MHz only. The tail's node capacitance already takes about
  0.05 LSB at 200 MHz at every eighth code, and more at 500 MHz.
- The wire estimates, the code's settling after a change and the switches' leakage were
  not checked, nor any layout.

The eighth bit
--------------

``chm_level8`` is the same ladder with one more leg in its R-2R tail, so the 50 mVpp mode
keeps its steps under 0.5 dB where the LO path is strongest. With seven bits, 50 mVpp lands
near code 12 at the band bottoms at ff_hot, where one code is 0.6 to 0.76 dB (the note LO
path over the band). The level at each output is (code + 1)/256 of today's, so the full scale
and the output resistance are those of ``chm_level`` and every level of the 7-bit code is
still there at twice its code. ``python3 spice/level.py --bits 8`` writes
spice/chm_level8.spice and benches/level8.sp, and the script without ``--bits`` still writes
the 7-bit block and bench unchanged.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ph0..ph7
     - in
     - LO phases, as in ``chm_level``
   * - b0..b7
     - in
     - static level code, b7 the MSB, 1.8 V logic
   * - lip, lin, lqp, lqn
     - out
     - I and Q outputs, as in ``chm_level``
   * - vdd, vss
     - supply
     - the code complements and the switch wells

Bits 7 to 4 are the segments of bits 6 to 3 of the 7-bit block, with the same resistors and
switches. Bits 3 to 0 are four tail legs of 16 Rout behind four series resistors of 8 Rout,
with the permanent leg of 16 Rout as the termination. The trim is set by a bit's rank under
the MSB, so bits 7 to 1 keep the ratios of bits 6 to 0, and bit 0 and the termination
take 1.4132. The new leg adds a pair of inverters, 36
switch devices and 16 res_high_po, so the block holds 256 MOS and 124 res_high_po against
218 and 108.

``make level8`` runs benches/level8.sp at the three corners. It is the level bench with
256 codes. Steps and HD3 are judged over codes 34 to 255 (the levels of codes 17 to 127
before), the transients run at codes 255, 128, 127, 64 and 34, and the DNL is given at the
carries into bits 4 to 7. The run-time turns time the 7-bit ladder beside the 8-bit one.

Schematic, commit b5951d3, ``signoff sim signoff/consharm.toml level8 --corner C --out
build/sim/level8_C`` for each corner (``make level8``). The 7-bit figures compared here
are those of commit c13f79d above.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Rout, phases low / high (ohm)
     - 963.6 / 963.3
     - 1050.2 / 1056.3
     - 861.4 / 857.5
   * - rout_spread_pct, over all codes, worse state
     - 0.22
     - 0.61
     - 0.51
   * - full_scale_ratio, top code against today's (transient)
     - 0.990
     - 0.996
     - 0.984
   * - step_max_db, codes 34 to 255
     - 0.245
     - 0.252
     - 0.240
   * - lowest code with every step above it within 0.5 dB, range (dB)
     - 16, 23.42
     - 16, 23.31
     - 15, 24.04
   * - monotonic
     - 1
     - 1
     - 1
   * - dnl_max_lsb
     - 0.34
     - 0.61
     - 1.07
   * - DNL at codes 16, 32, 64, 128 (LSB)
     - 0.09, 0.13, 0.16, 0.21
     - 0.25, -0.11, -0.33, -0.61
     - -0.06, 0.42, 0.71, 1.07
   * - hd3_dbc, worst over codes 34 to 255 (.ac)
     - -58.4 (code 128)
     - -55.9 (code 128)
     - -57.2 (code 255)
   * - HD3 at all codes 0 to 255 (.ac)
     - -52.5 (code 0)
     - -54.0 (code 16)
     - -41.7 (code 0)
   * - hd5_dbc, hd7_dbc, worst over codes 34 to 255
     - -60.2, -17.1
     - -59.5, -17.2
     - -59.3, -17.0
   * - tran_hd3_dbc, worst of the five transient codes
     - -57.6 (code 255)
     - -56.0 (code 128)
     - -55.2 (code 255)
   * - ac_tran_agree_pct
     - 0.08
     - 0.67
     - 0.30
   * - Phase drive power at the top code, against today's (mW)
     - 2.83 / 2.28
     - 2.41 / 1.92
     - 3.35 / 2.76
   * - Run time of the 20-period transient, 8-bit / 7-bit / today's (s)
     - 9.69 / 8.10 / 0.168
     - 10.13 / 8.70 / 0.174
     - 10.02 / 8.57 / 0.170

Every row of the level table holds at the three corners. The steps are about half the
7-bit block's, and HD3 over codes 34 to 255 is within 0.7 dB of its HD3 over codes 17 to
127. The DNL is 1.7 to 3.4 times the 7-bit figure at the same carries. The same errors of
the tail and of the narrow resistors now count in half an LSB, which doubles them. At tt
the carries into bit 4 also grow from 0.09 LSB at code 16 to 0.34 LSB at code 240, against
about 0.2 LSB that the 7-bit carries would give in these LSBs, so the deeper tail falls a
little short of its own. Its cause was not run down. The largest negative DNL is -0.61 LSB
at ss_cold's carry into bit 7, so a step there is still 0.39 LSB. The extra
leg draws 4 % more phase power at the top code, and the deeper droop costs 0.9 dB of
transient HD3 at ff_hot's top code (-55.2 against -56.1 dBc), which leaves 0.2 dB to the
row. The trim was not set again for eight bits. The transient takes 1.17 to 1.20 times the
7-bit ladder's in the same turns.

``make lopath8`` runs benches/lopath8.sp, which is lopath with ``chm_level8`` and 256 codes,
at the three corners and both supply crossings. The same post script serves both benches
and takes the code count from its records. A target still calibrates with three codes to
spare at either end. Schematic, commit 43e39ac, ``signoff sim signoff/consharm.toml lopath8
--corner C [--at vdd=V] --out build/sim/lopath8_...`` (``make lopath8``). The 7-bit steps
are from ``make lopath`` on commit 7403152.

=================  ===============  ===============  ===================  ===============
Corner             Largest step,    Largest step,    Lowest code in use,  7-bit steps,
                   50 mVpp (dB)     100 mVpp (dB)    50 mVpp              100 / 50 (dB)
=================  ===============  ===============  ===================  ===============
tt                 0.30             0.15             31                   0.28 / 0.55
ss_cold            0.24             0.12             42                   0.21 / 0.45
ff_hot             0.38             0.23             23                   0.37 / 0.76
ff, 1.71 V, 85 C   0.36             0.22             26                   0.35 / 0.64
ss, 1.89 V, -40 C  0.25             0.15             37                   0.25 / 0.47
=================  ===============  ===============  ===================  ===============

Both modes calibrate over the whole of every band at every corner and crossing. The steps
are the largest of the four bands, and each band's own figures are in the runs' post logs
(``step_bB_50_db``, ``step_bB_100_db``, ``lowest_code_bB_50``). The 50 mVpp mode lands below
code 34 at tt, at ff_hot and at ff at 1.71 V, where the steps are still at most 0.38 dB. The
.ac HD3 of level8 over the codes in use is -58.4 dBc at tt (codes 30 up), -55.9 dBc at
ss_cold (codes 41 up) and -57.2 dBc at ff_hot (codes 22 up). The 200 mVpp and 100 mVpp band
tops move up by at most 4.5 MHz against the 7-bit run, because three codes of 256 are a
smaller share of the top.

Open and not simulated, eight bits
----------------------------------

- The level8 bench was run at the three corners only, so HD3 at the supply crossings'
  codes in use is not simulated. At ss_cold, codes 16 to 28 reach -54 dBc, which no mode
  uses at 1.8 V.
- Transient HD3 at ff_hot's top code holds the row by 0.2 dB. A trim for eight bits, with
  more droop share in the tail, was not tried.
- Mismatch, the tail's extra node at 500 MHz, layout and the code's settling were not
  simulated, as for seven bits. The bit-7 trio's mismatch, about 0.26 LSB at code 128, is
  close to the 0.39 LSB that ss_cold's step into code 128 keeps.
