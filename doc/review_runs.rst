Review runs
===========

These are the runs that cover the findings of the design review, with the command that made
each figure. Every figure comes from the schematic (kit models, estimated wire loads, no
mismatch). A run that is not built yet is named as such.

Reference amplitude over corners (finding 1)
--------------------------------------------

``make detref`` prints the reference amplitude at rp/rn and the gate amplitude at code 16.

========  ==========  ===============  ====================  ===================
corner    vdd (V)     ref (mVpp)       ref against tt        gates, code 16
========  ==========  ===============  ====================  ===================
tt        1.80        93.0             1.000                 102.0
ss_cold   1.71        97.6             1.050                 77.4
ff_hot    1.89        87.3             0.938                 133.8
========  ==========  ===============  ====================  ===================

The reference is a MIM ratio of the phases, and the supply alone would give 0.95 and 1.05.
The rest is the follower gate capacitance in the tap node, which does not follow the MIM
corner. The calibrated gate amplitude of the chain (``signoff sim signoff/consharm.toml
chain --corner C``) is 98.3 mVpp at tt (code 17), 99.2 at ss_cold (code 8) and 92.1 at ff_hot
(code 30). The crossings run is not run yet.

LO harmonics at the gates (finding 2)
-------------------------------------

``make lohd`` (tt) and the same bench at ss_cold and ff_hot
(``signoff sim signoff/consharm.toml lohd --corner C``), whole IP, detector held.

========  ====  ===========  =========  =========  =========
corner    code  gates mVpp   HD3 dBc    HD5 dBc    HD7 dBc
========  ====  ===========  =========  =========  =========
tt        0     191.0        -58.2      -69.2      -50.2
tt        16    102.0        -58.6      -67.8      -48.1
tt        31    70.2         -58.4      -67.2      -47.2
ss_cold   0     139.4        -61.3      -68.1      -51.7
ss_cold   16    77.4         -58.4      -66.5      -49.4
ss_cold   31    54.1         -57.7      -65.9      -48.3
ff_hot    0     260.5        -54.3      -70.6      -48.4
ff_hot    16    133.9        -58.2      -69.2      -46.5
ff_hot    31    90.8         -59.1      -68.7      -45.7
========  ====  ===========  =========  =========  =========

Every harmonic is within the plan's -45 dBc. The worst is HD7 at ff_hot and code 31, with
0.7 dB to spare.

The attenuator sits between the poles, but R2 is not 5 times the attenuator's output
resistance, so HD7 still moves with the code (doc/notes/filter-pole-movement.rst).

Detector and comparator offset (finding 3)
------------------------------------------

``make cal-mismatch`` is not built yet. The comparator alone decides every input of
+-0.25 mV and +-2 mV correctly (``signoff sim signoff/consharm.toml comp --corner tt``:
comp_errors 0, preamp gain 14.1, delay 0.51 ns, 41 uW). From the kit's Vth mismatch
coefficients the detector and comparator together come to about 1.35 mV 3-sigma, against the
plan's 0.5 mV. This is an estimate, not a Monte Carlo run.

Reset kick (finding 4)
----------------------

``make detkick`` (tt, whole IP at code 16 and 17, det_rst toggling with the SAR's timing
against held low).

pk - ref at the strobe is 0.298 mV with det_rst toggling and 0.291 mV with it held, a
difference of 0.008 mV. One code step (16 to 17) moves pk by 0.201 mV, so the kick is 0.04 of
a step, within the plan's tenth. The first detector cut, driven from a stand-in gate network
and a reference tap with a different node, gave 0.27 of a step. Matching the tap node to the
gate node (capacitance and Rb) made the kick common to D1 and D2.

Quad flicker (finding 5)
------------------------

``make mixnoise`` (tt, .noise at the DC operating point, gates at VG, 5 MHz).

The four quad devices give 14.2 nV/sqrt(Hz) of flicker and 30.4 nV/sqrt(Hz) of channel
thermal noise at the output, a ratio of 0.47 in density (0.22 in power), within the plan's
one half. The output density is 34.9 nV/sqrt(Hz), and the poly loads give 9.7 nV/sqrt(Hz),
as expected of two 3 kohm resistors. The NF row needs the model, which is not built yet.

Attenuator at ss_cold (finding 8)
---------------------------------

``make atten-ss`` (.ac at 200 MHz over the 32 codes, then a transient at the code nearest
100 mVpp).

=====================  =========  =========
figure                 ss_cold    tt
=====================  =========  =========
monotonic              yes        yes
range (dB)             8.09       8.53
smallest step (dB)     0.170      0.179
largest step, 8-24     0.306      0.320
code nearest 100 mVpp  8          16
switch HD3 (dBc)       -78.1      -88.4
=====================  =========  =========

The switch HD3 is what the switches add. The line itself carries -49.5 dBc of HD3 from the
gate load at that node. The range is below the plan's 10 dB (listed in signoff/pending),
which leaves ff_hot calibrating at code 30 of 31.

Start-up (second review, case 1)
--------------------------------

``make startup-corners`` starts the whole IP twice in one transient, once on a 1 us ramp from
zero and once with the supply up and the core held at zero current, and judges both against
the operating point of the working bias.

========  ===========  ==============  ===================  =========
corner    final (uA)   ramp (us)       zero state (us)      reached
========  ===========  ==============  ===================  =========
tt        556.6        5.22            4.48                 1
ss_cold   416.3        7.21            6.42                 1
ff_hot    730.0        3.90            3.22                 1
========  ===========  ==============  ===================  =========

With the start-up device's gate tied to vss in a copy of the project, the same bench at tt
gives reached 0 and settle_us 40 (the whole run) for both starts.

Early calibration (second review, case 2)
-----------------------------------------

No run releases rst_n early. The bias settles 3.9 to 7.2 us after the ramp (above), while a
search takes 1 us, and with the LO started from 0 V VG was still 0.15 V high 2 us later
(doc/notes/vg-lo-start.rst). The rule on rst_n is stated in the SAR's port description and in
the README.
