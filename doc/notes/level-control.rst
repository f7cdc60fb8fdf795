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
