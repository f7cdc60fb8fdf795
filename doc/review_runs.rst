Review runs
===========

These are the runs that cover the findings of the design review, with the command that made
each figure. Unless a section says otherwise, the figures come from the make targets run on
commit 523097f (``make detref lohd atten-corners loband lodrift detkick mixnoise
startup-corners chain-crossings``), which simulate the drawn core extracted (chm_core,
capacitance only) and every other block from its schematic with estimated wire loads,
without mismatch. Commit beb9c16 then shortened the gate bias resistors by 4.5 %, which moves
the gate high-pass and nothing at 200 MHz that these tables show. The row figures of the
chain, the model and the core come from ``.ci/run`` on a clean clone, as the README states.

Reference amplitude over corners (findings 1 and 13)
----------------------------------------------------

``make detref`` prints the reference amplitude at rp/rn and the gate amplitude at code 32.

========  ==========  ===============  ====================  ===================
corner    vdd (V)     ref (mVpp)       ref against tt        gates, code 32
========  ==========  ===============  ====================  ===================
tt        1.80        95.6             1.000                 62.1
ss_cold   1.71        92.6             0.969                 47.4
ff_hot    1.89        97.9             1.024                 81.4
========  ==========  ===============  ====================  ===================

The supply alone would give 0.95 and 1.05. The tap units are 2.83 um squares into a 10 pF
load of narrow MIM strips, so the MIM edge term cancels and the followers' gate
capacitance is an eighth of the node (doc/notes/reference-mim-edge.rst). On the
attenuator's branch before the core was drawn, the same bench gave 0.926 of tt at ff,
1.71 V, 85 C and 1.071 at ss, 1.89 V, -40 C. The two supply crossings are rows of their
own on the chain (lo_amp_ff_low_supply and lo_amp_ss_high_supply).

At a held code, ``make lodrift`` gives a gate amplitude exactly proportional to the supply
(0.55 % for 10 mV) that moves over -40 to 85 C by 2.1 % at tt, 3.1 % at ss and 1.5 % at ff.

LO harmonics at the gates (finding 2)
-------------------------------------

``make lohd``, whole IP, detector held, extracted core.

========  ====  ===========  =========  =========  =========
corner    code  gates mVpp   HD3 dBc    HD5 dBc    HD7 dBc
========  ====  ===========  =========  =========  =========
tt        0     164.1        -60.0      -68.1      -52.7
tt        32    62.2         -56.0      -65.1      -48.6
tt        63    38.2         -55.6      -64.4      -47.6
ss_cold   0     118.5        -61.0      -67.7      -54.5
ss_cold   32    47.4         -55.4      -64.4      -50.0
ss_cold   63    29.5         -54.8      -63.6      -48.8
ff_hot    0     226.5        -56.6      -68.4      -50.6
ff_hot    32    81.5         -56.5      -65.8      -46.9
ff_hot    63    49.4         -56.4      -65.2      -46.1
========  ====  ===========  =========  =========  =========

Every harmonic is within the plan's -45 dBc. The worst is HD7 at ff_hot and code 63. The
core's own row (lo_hd of consharm_core, the core with the attenuator's schematic) gives
-45.9 dBc there. R2 is not 5 times the attenuator's output resistance, so HD7 still moves
with the code (doc/notes/filter-pole-movement.rst, listed in signoff/pending). With ss
transistors and low passives the schematic core gave -44.99 dBc at code 63, a code that
crossing does not use (``make crossings`` on the attenuator's branch, listed).

Detector and comparator offset (finding 3)
------------------------------------------

``make cal-mismatch`` (30 fixed-seed samples at tt, whole IP with the SAR, schematic core,
run before the core was drawn and not repeated since, because 30 chains on the extracted core
take about 300 CPU-minutes) gives a calibrated amplitude of 104.1 mVpp mean and 7.8 mVpp sigma, from
84.3 to 128.6 mVpp over codes 8 to 22. Two samples fall outside 85 to 115 mVpp. The spread
is about 0.45 mV of detector and comparator offset at 1 sigma, against the plan's 0.5 mV at
3 sigma (doc/notes/calibration-offset.rst). Open, and listed in signoff/pending.

Reset kick (finding 4)
----------------------

``make detkick`` (tt, whole IP at code 16 and 17, det_rst toggling with the SAR's timing
against held low) gives pk - ref at the strobe 0.0073 mV apart, 0.05 of the
0.142 mV code step, within the plan's tenth (commit 9e1a150). With the reset sinks at
the hold current it was 0.29 of a step on commit 523097f, because the 10 pF reference load
makes rp/rn about twice the capacitance of gp/gn and the same follower charge kicks the two
nodes differently (doc/notes/detector-reset-kick.rst).

Quad flicker and noise (findings 5 and 12)
------------------------------------------

``make mixnoise`` (tt, .noise at the DC operating point, gates at VG, 5 MHz): the output
density is 36.4 nV/sqrt(Hz), of which the quad gives 15.3 nV/sqrt(Hz) of flicker and
31.6 nV/sqrt(Hz) of channel noise (a ratio of 0.48, within the plan's one half) and the
loads 9.7 nV/sqrt(Hz).

The DSB NF is the model's estimate (row nf, ``.ci/run``). Before the pair was widened the
model gave 27.0 dB on the schematic mixer at tt, close to the review's 27.5 dB
(doc/notes/mixer-gain-noise.rst).

Quad Vov0 and headroom over corners (finding 6)
-----------------------------------------------

``signoff sim signoff/consharm.toml mixer --corner C`` (schematic mixer, clean 100 mVpp
LO), on commit b103f38:

========  =========  =========  ===========  ===========  =========  ============
corner    quad (uA)  Vov0 (mV)  tail margin  pair margin  gain (dB)  LO high-pass
========  =========  =========  ===========  ===========  =========  ============
tt        56.8       103.6      136 mV       134 mV       6.0        10.8 MHz
ss_cold   45.2       63.5       126 mV       121 mV       8.5        8.8 MHz
ff_hot    71.0       146.8      142 mV       142 mV       3.6        13.5 MHz
========  =========  =========  ===========  ===========  =========  ============

The model at 85 and 115 mVpp (``make datasheet``, commit beb9c16) keeps the lowest HRR at
52.6 and 49.6 dB and the gain at 1.7 and 4.4 dB at ff_hot, the worst corner for both.

Attenuator (findings 8, 10 and 14)
----------------------------------

``signoff sim signoff/consharm.toml atten --corner C`` (.ac at 200 MHz over the 64 codes,
then a transient at the code nearest 100 mVpp).

=====================  =========  =========  =========
figure                 tt         ss_cold    ff_hot
=====================  =========  =========  =========
monotonic              yes        yes        yes
range (dB)             12.5       12.0       13.0
smallest step (dB)     0.107      0.104      0.110
largest step (dB)      0.386      0.364      0.408
largest step in use    0.343      0.330      0.360
code nearest 100 mVpp  13         4          23
switch HD3 (dBc)       -88.2      -80.3      -94.6
=====================  =========  =========  =========

At ss_cold the chain on the extracted core calibrates at code 5 (``.ci/run`` on commit
9e1a150), two codes more than the plan's three from the end. With ff transistors and high
passives ``make crossings`` on the extracted core puts it at code 4 (from the detector
balance, not a chain run, before the reference moved 3 % lower on commit a0200b5, which
raises the codes by up to two), so every corner and crossing calibrates between codes 4 and
24.

LO band (finding 15)
--------------------

``make loband`` (.ac of the LO path over every code from 50 to 600 MHz, with the detectors'
balance ratio taken from a transient at 200 MHz):

=========  =============  ==============  ================
corner     band low       band high       code at 200 MHz
=========  =============  ==============  ================
tt         below 50 MHz   290 MHz         12
ss_cold    below 50 MHz   237.5 MHz       5
ff_hot     52.5 MHz       360 MHz         21
=========  =============  ==============  ================

The band common to the corners is about 52.5 to 237.5 MHz on the extracted core.

The model's sweep (``make datasheet``, commit beb9c16) shows the same edges in 50 MHz steps:
code 0 still reaches the window at 250 MHz at tt, 200 MHz at ss_cold and 350 MHz at ff_hot.

Model against the chain (finding 7)
-----------------------------------

``signoff sim signoff/consharm.toml agree --corner C`` runs the chain at 70 MHz with the
attenuator held at code 3 and then the model at the amplitude that the chain measured, once
with Vov0 as it is and once moved by 10 mV either way (doc/notes/model-agreement.rst). The
row figures are in the README's table.

========  ==========  ===========  ===========  =======  ==================  ============
corner    LO (mVpp)   chain HRR3   model HRR3   error    Vov0 -10 / +10 mV   above floor
========  ==========  ===========  ===========  =======  ==================  ============
tt        542.9       22.25        20.96        1.29     19.39 / 23.18       31.9
ss_cold   462.2       21.86        19.46        2.40     18.24 / 21.26       28.7
ff_hot    631.1       22.86        22.27        0.58     20.46 / 24.83       34.2
========  ==========  ===========  ===========  =======  ==================  ============

These runs were made on commit efbce18, before the gate high-pass change.

Analysis floor (finding 16)
---------------------------

The chain run held to 2.6 us at tt (first-cut attenuator, schematic core) gave the highest
non-tone IF bin at -52.3 dBc with window B at 1.4 us, -59.7 dBc from 1.6 us, -65.4 dBc
from 1.8 us and -73.0 dBc from 2.2 us (doc/notes/window-b-drift.rst). Window B now runs
from 1.8 to 2.2 us, and the chain prints floor_db and a bound flag for each HRR figure.

Mismatch (finding 17)
---------------------

Row hrr_mismatch runs the model over 30 fixed-seed samples at every corner, with the whole
IP in each sample. The shared bleed reference cut the spread of the quad's load drop over
30 tt samples from 8 to 442 mV to 233 to 449 mV and the NF's from 21.0 to 28.2 dB to
22.4 to 24.6 dB (doc/notes/bleed-reference.rst).

Start-up (second review, case 1, and R1)
----------------------------------------

``signoff sim signoff/consharm.toml startup --corner C`` starts the whole IP twice in one
transient, once on a 1 us ramp from zero and once with the supply up and the core held at
zero current, and judges the bias output, the quad's load drop (within 5 %) and VG
(within 10 mV) against the operating point of the working bias. The figures are in the
README's table. With the start-up device's gate tied to vss (the planted fault
fault_startup_gate) the row startup fails in the faults check of ``.ci/run``; at tt both
starts end at 40 us with reached 0.

Early calibration (second review, case 2)
-----------------------------------------

No run releases rst_n early. The bias settles within the start-up time above, while a
search takes 0.95 us, and with the LO started from 0 V VG was still 0.15 V high 2 us later
(doc/notes/vg-lo-start.rst). The rule on rst_n is stated in the SAR's port description and in
the README.

Crossings
---------

``make crossings`` ran each block's shortest bench at ss, 1.71 V, -40 C; ff, 1.71 V, 85 C; ss
transistors with low passives and ff transistors with high passives, on commit b103f38 with
the core extracted.

=====================  ================  ================  ================  ================
block (bench)          ss_cold           ff, 1.71 V        ss, rc low        ff, rc high
=====================  ================  ================  ================  ================
attenuator (atten)     12.0 dB, 0.36     13.0 dB, 0.40     12.7 dB, 0.38     12.3 dB, 0.38
reference (detref)     0.969 of tt       0.926             0.914             1.081
LO path (lohd, worst)  -48.8 dBc         -46.0 dBc         -45.7 dBc         -49.1 dBc
comparator (comp)      0 errors          0 errors          0 errors          0 errors
bias (startup)         8.2 us            5.0 us            4.9 us            8.4 us
mixer LO high-pass     8.8 MHz           13.4 MHz          14.4 MHz          8.3 MHz
calibration (loband)   96.7 mVpp, 5      95.1 mVpp, 21     94.3 mVpp, 23     107.0 mVpp, 4
LO band (loband)       below 50 to 237.5 below 50 to 340   below 50 to 345   below 50 to 247.5
=====================  ================  ================  ================  ================

The attenuator figures are range and largest step, and the calibration figures the gate
amplitude and code at 200 MHz from the detector balance. Every block works at every
crossing, and every figure meets the plan. Before the core was drawn the schematic core
gave -44.99 dBc at code 63 with ss transistors and low passives, and the gate high-pass was
7.9 MHz with ff transistors and high passives before Rb was shortened (commit beb9c16).
The code at ff transistors with high passives, 4 of 63, is the closest to either end.

Offset left after the input swap (findings 18 and 27)
-----------------------------------------------------

``signoff sim crossings/consharm_crossings.toml offset --corner tt --samples 30 -j 1``
(schematic, circuits of commit fbf6d25), 1 sigma:

===========================  ============
part                         1 sigma
===========================  ============
detectors                    0.172 mV
preamplifier                 0.420 mV
total, swap low              0.465 mV
left after the two passes    0.172 mV
===========================  ============

``signoff sim signoff/consharm.toml lo_absent --corner C`` raised cal_sat and done with a
planted offset of either sign at tt, ss_cold and ff_hot (commit 777d519) and at tt again
after the second pass was widened to 32 codes (commit ca9a27d, codes 16 and 48).

``make cal-mismatch`` on commit 3926dfe (30 fixed-seed samples at tt, extracted core, the
other blocks schematic, the calibration bench at a 50 ps step) gave a calibrated level of
98.8 mVpp mean and 2.9 mVpp sigma, from 92.5 to 102.7 mVpp, at codes 12 to 15, with done
high and cal_sat low in every sample. Before the swap the same run gave 104.1 and 7.8 mVpp.

Compression (finding 20)
------------------------

``make compression`` on commit bae4034, tt, extracted core: input P1dB -20.2 dBm, small-signal
gain 5.99 dB, 0.65 dB of desensitization by a -20 dBm blocker at 610 MHz
(doc/notes/compression.rst).

Model bound (finding 21)
------------------------

``signoff sim signoff/consharm.toml model --corner C`` (tt on commit 342bfb1, ss_cold and
ff_hot on 1825ad7) gives the model's eq. 14 HRR3 at 51.75, 48.05 and 53.08 dB, under the
chain's 60.1, 52.4 and 63.5 dB. ``signoff sim signoff/consharm.toml hrrheld --corner C`` at
the SAR's code reproduces the chain without the SAR (59.62, 52.23 and 63.09 dB, commit
1825ad7). The cause and the change are in doc/notes/model-bound.rst.

LO level budget (findings 19, 24, 25 and L1)
--------------------------------------------

``make lopoles`` (commit ce4365b, extracted core), ``make lobudget`` (commit de27d21,
schematic) and ``make lolevel`` (commit 65b5027, schematic, tt) are recorded in
doc/notes/lo-level-budget.rst.

Supply crossings (finding 1)
----------------------------

The two crossing rows read the calibrated level from ``calamp``, the chain's deck and timing
with the RF port terminated and no tones, at a 50 ps step, read over window B. At tt it
landed on the chain's code and level, so the crossing rows no longer need two whole chains
in CI. ``signoff sim signoff/consharm.toml calamp --corner C --at vdd=V`` on commit 4b54ceb
(extracted core, schematic for the other blocks):

=================  ====  ==========  ==================  =============================
Corner             Code  lo_amp      Chain at the same   Run time, one thread, loaded
=================  ====  ==========  ==================  =============================
tt, 1.80 V         13    99.98 mVpp  13, 100.13 mVpp     636 s (chain 918 s)
ff_hot, 1.71 V     21    95.36 mVpp  not run             610 s
ss_cold, 1.89 V    5     107.67 mVpp not run             673 s
=================  ====  ==========  ==================  =============================

The calibration-only bench ``calmis`` was moved from a 20 ps to a 50 ps step on commit
3926dfe. At tt both gave code 13 and 99.55 mVpp, in 683 and 502 s.

Strobe phase and kit drivers (finding L6)
-----------------------------------------

The SAR clock is locked to the LO, so every strobe lands at one LO phase. With the circuits of
commit 9273f0e, calamp at ss, 1.89 V, -40 C with the clock moved by 0 to 315 degrees in
45 degree steps, and by 295 degrees (strobe about 20 degrees after ph0's edge), gave code 5
and 107.67 mVpp at every phase. calbuf (every SAR output through a kit buffer) gave code 3
and 116.5 mVpp at a 50 ps step with the clock at 0, 180 and 280 degrees, and again code 3
and 116.51 mVpp at 10 ps (``signoff sim crossings/consharm_crossings.toml calbuf --corner ss_cold --at
vdd=1.89 --at clk_phase=280`` on commit f11efdc). detripple gives 1.31 mVpp of LO ripple on
pk - ref, 0.087 mVpp at the preamplifier's gates and 0.026 mVpp at its output referred to
its input (ss, 1.89 V, -40 C, code 4 held). The cause and the step comparison are in
doc/notes/calibration-kit-drivers.rst. detripple ran on the same circuits.

With the 33rd reference load strip (commit a0200b5, extracted core, other blocks schematic),
``signoff sim signoff/consharm.toml calamp`` and the calbuf runs of ``make strobe-phase``
give:

==========================================  ====  ===========
Run                                         Code  lo_amp
==========================================  ====  ===========
calamp, ff, 1.71 V, 85 C                    22    92.87 mVpp
calamp, ss, 1.89 V, -40 C                   6     103.50 mVpp
calamp, the same, clk_phase 295             6     103.50 mVpp
calamp, the same, clk_phase 0 to 315        6     103.50 mVpp at each of the eight
calbuf, ss, 1.89 V, -40 C, 10 ps            4     111.47 mVpp
calbuf, tt, 10 ps                           12    103.03 mVpp
==========================================  ====  ===========

LO band blocks (findings 19, 24, 25 and L1 to L4)
-------------------------------------------------

The level ladder and the banded filter are simulated from their schematics, outside the
product, by ``make level`` (chm_level, commit c13f79d), ``make lofilt`` (chm_lofilt, commits
db4c33e and 3cc7349) and ``make lopath`` (both together into the gate loads, commit
7403152). The figures are in doc/notes/level-control.rst, doc/notes/lo-filter-bands.rst and
doc/notes/lo-path-bands.rst. CI runs lofilt's .ac at every corner for the rows lofilt_level
and lofilt_hd7, and the planted fault fault_band_bit (one group of the pole 2 bank switched
by the wrong band enable) takes the level at band 2's top at ss_cold to 108.9 mVpp, under
the row's 119 mVpp (``signoff sim signoff/consharm.toml lofilt --corner ss_cold`` on a copy
with the patch applied, commit d9c039a).

``signoff sim signoff/consharm.toml uhf --corner tt`` on commit 6198d7a runs chm_level at
code 61, chm_lofilt in band 3 and the I mixer at 450 MHz with four -30 dBm tones (schematic,
9 ps step, window 0.3 to 0.5 us): HRR3 58.6 dB, HRR5 68.7 dB and HRR7 69.3 dB, the last two
within 6 dB of the -72.8 dBc floor and so bounds, 101.0 mVpp at the gates, gain 4.36 dB and
an RF roll-off of -12.3 dB from 455 to 3170 MHz at the quad's sources.
