Reference amplitude modes with static switches
==============================================

chm_reftapm (spice/chm_reftapm.spice) sets the reference at rp/rn to 50, 100 or 200 mVpp by
amp[1:0]. Each side of the tap is split into three 5:7:5 slices of one 1.96 um MIM unit.
Slice 1 is half of chm_reftap's tap, slice 2 the other half and slice 3 a whole one. A slice
that is on has its phase plates on the phases, and a slice that is off has them at vss, where
it joins the load. Every MIM at the node stays there in every mode, so the node's total
capacitance, the D2 followers' share of it and the high-pass time constant through Rb to VG
are the same in all modes. The ratio between two modes is then a count of units.

The switches are static. Each switched plate has a transmission gate from its phase and an
NMOS from vss, driven from amp0 and amp1 by one sky130_fd_sc_hd__nor2_1 and three
sky130_fd_sc_hd__inv_1, so no kit cell is in the LO path. Slice 1 is on in every mode and
has no switch. The block is not wired into consharm.

========  =========  ==============================================
Port      Direction  Meaning
========  =========  ==============================================
pa pb pc  in         phases summed onto rp (ph7, ph0, ph1 for I)
na nb nc  in         opposite phases summed onto rn
vg        in         bias of rp/rn through Rb
rp rn     out        reference to D2
amp0 amp1 in         mode, static, full-swing logic levels
vdd vss   supply     switch gates and decode cells
========  =========  ==============================================

====  ====  ==============  =========
amp1  amp0  Slices on       Reference
====  ====  ==============  =========
0     0     1               50 mVpp
0     1     1, 2            100 mVpp
1     0     1, 2, 3         200 mVpp
1     1     1, 2, 3         200 mVpp
====  ====  ==============  =========

Sizes
-----

- The unit is a 1.96 um square (8.96 fF at tt). The 50 mVpp slice must be a 5:7:5 set of
  its own, so it holds 17 units that together make half of chm_reftap's tap, and with one
  shape for every slice the 200 mVpp mode needs 68 units a side. This is the first cut's unit
  and count. A larger unit needs a larger node, which lowers the followers' share, and the
  100 mVpp mode would then leave chm_reftap over the corners.
- The load is 33 strips of 1.0 um by 127.725 um a side (298 fF each). A square unit has the
  highest area for its perimeter, and a strip at the minimum MIM width (1.0 um) reaches the
  unit's ratio of perimeter to area only at about 127 um, so tap and load move alike at the
  cap corners. The node's MIM is 10.44 pF a side against chm_reftap's 10.38 pF. The extra
  0.3 um of length centres the 100 mVpp mode on chm_reftap over the three corners.
- Each switch has one finger per unit: NMOS 1 um, PMOS 3 um and shunt 0.5 um, all at
  L = 0.15 um. From an ideal phase step the plate reaches 63 % in 24.5 ps (rise) and
  27.7 ps (fall) at tt, 37.2 and 36.5 ps at ss_cold and 18.5 and 20.8 ps at ff_hot, for a
  5-unit plate and a 20-unit plate alike. These come from a one-off step deck on the kit's
  models that is not among the benches, so they have no signoff run. At 200 MHz that RC shifts a slice's fundamental
  by 0.03 to 0.05 rad and its amplitude by about 0.1 %.
- The b plate of each slice carries a balance MIM to vss (3 units, a 3.505 um square, on
  slices 1 and 2, and 6 units, a 5.025 um square, on slice 3), and its switch is sized for
  the b and balance units together. In the I and Q pair an odd phase drives one a and one c
  plate and an even phase one b plate, so every phase sees the same MIM and switch load in
  every mode. consharm's twelve even-phase balance units are not needed with this tap.
  Without this balance the 200 mVpp mode's HD3 was -47.6 dBc at tt (see the note on the
  switched tap unbalancing the phases).
- Rb and the wire estimates are chm_reftap's.

=====================  ==========  ===========
Per tap                chm_reftap  chm_reftapm
=====================  ==========  ===========
MIM instances          98          208
MOS (switches)         0           36
Kit cells              0           4
=====================  ==========  ===========

Results
-------

The figures come from the schematic, with the tap alone. ``make detrefm`` runs
``signoff sim signoff/consharm.toml detrefm --corner CORNER`` at tt, ss_cold and ff_hot. The
deck benches/detrefm.sp drives today's I and Q taps, with consharm's balance units, and the
new pair from the same ideal phases through 50 ohm each, and each pair's rp/rn drive their
own chm_peakdet and chm_bias. The reference is the fundamental of rp - rn over 40 LO periods
after 200 ns. The runs were made on commit e79b364 (the block and the deck are as on
5051df8).

=======  ========  =========  =========  ==========  =====  =====  ===========
Corner   50 mVpp   100 mVpp   200 mVpp   chm_reftap  50     200    100 against
         mode      mode       mode                   ratio  ratio  chm_reftap
=======  ========  =========  =========  ==========  =====  =====  ===========
tt       48.67     97.38      195.27     97.39       0.4998 2.0052 0.9999
ss_cold  47.45     94.91      190.34     94.25       0.4999 2.0056 1.0069
ff_hot   49.52     99.07      198.66     99.82       0.4998 2.0051 0.9926
=======  ========  =========  =========  ==========  =====  =====  ===========

Amplitudes are in mVpp. The mode ratios hold within 0.3 % and the 100 mVpp mode within
0.75 % of chm_reftap at every corner. The 100 mVpp mode spreads a little more than
chm_reftap because the new node's perimeter share is larger (2.07 against 1.43 per um), so
its MIM moves more at the cap corners against the followers' fixed capacitance.

Harmonics at rp/rn:

=======  ==========  ========  ========  ========
Corner   Tap, mode   HD3, dBc  HD5, dBc  HD7, dBc
=======  ==========  ========  ========  ========
tt       chm_reftap  -55.2     -59.7     -17.0
tt       50 mVpp     -55.4     -59.9     -17.0
tt       100 mVpp    -55.2     -59.9     -17.2
tt       200 mVpp    -54.3     -59.3     -17.6
ss_cold  chm_reftap  -55.1     -59.6     -17.0
ss_cold  50 mVpp     -55.4     -59.8     -17.0
ss_cold  100 mVpp    -55.1     -59.9     -17.4
ss_cold  200 mVpp    -53.2     -57.3     -18.0
ff_hot   chm_reftap  -55.2     -59.7     -17.0
ff_hot   50 mVpp     -55.4     -59.8     -17.0
ff_hot   100 mVpp    -55.2     -59.7     -17.1
ff_hot   200 mVpp    -54.5     -59.4     -17.4
=======  ==========  ========  ========  ========

The worst case is the 200 mVpp mode at ss_cold, with HD3 2.0 dB and HD5 2.3 dB above
chm_reftap's. HD7 belongs to the stepped waveform and is nearly the same in every mode.

Run time
--------

benches/detrefm.py cuts the deck into a copy with today's pair alone and one with the new
pair alone (100 mVpp mode), runs the same transient (400 ns, ``tran 10p 400n 200n 10p``) on
each, and prints the analysis time that ngspice reports, on one thread of a shared machine.

=======  ===============  ===============  ==================
Corner   chm_reftap pair  chm_reftapm      both, per mode
=======  ===============  ===============  ==================
tt       6.3 s            35.1 s           37.9 to 46.2 s
ss_cold  7.3 s            38.2 s           39.9 to 48.4 s
ff_hot   7.2 s            35.5 s           40.0 to 49.9 s
=======  ===============  ===============  ==================

The times move by about 20 % from run to run with the machine's load. Nearly all of the
new pair's time goes to evaluating its 36 switch MOS and the decode cells of each tap at
every time point, and in trials on a copy of the deck the MIM count cost little. A
tied-on gate on slice 1 would add twelve MOS a tap and their time, so slice 1 has none.

Whole IP
--------

detrefmtop puts the new pair into a copy of consharm inside the deck, without the top's
even-phase balance units, and runs detref's transient (300 ns, code 32, detector held,
extracted core, schematic tap). benches/detrefm.py then runs the same transient with
today's top in place of the copy. The new top's figures come from
``signoff sim signoff/consharm.toml detrefmtop --corner tt`` on commit e79b364, and
chm_reftap's from ``signoff sim signoff/consharm.toml detref --corner tt`` on commit
bb70dbb, whose tree is the same.

==========  =========  =====  =====  =====  =========  =============
Tap, mode   Reference  HD3    HD5    HD7    Gates      Analysis time
==========  =========  =====  =====  =====  =========  =============
chm_reftap  95.61      -60.6         -17.1  62.10      65.8 s
50 mVpp     47.81      -60.6  -60.8  -17.1  62.11      145.4 s
100 mVpp    95.65      -58.4  -58.5  -17.3  62.09      112.7 s
200 mVpp    191.73     -56.8  -56.7  -17.7  62.05      112.6 s
==========  =========  =====  =====  =====  =========  =============

Amplitudes are in mVpp and harmonics in dBc. detref does not print HD5. The mode ratios are
0.4999 and 2.0045, and the 100 mVpp mode is 1.0005 of chm_reftap. The phase loads that
change with the mode move the gate amplitude by under 0.1 %. The first run of the deck
includes its setup, so the new top runs about 1.7 times as long as today's on this
transient, and a whole-IP run such as the chain can be expected to grow by about as much.

In the whole IP the new tap's HD3 lies 2.3 dB (100 mVpp) and 3.9 dB (200 mVpp) above
chm_reftap's -60.6 dBc, where the tap-alone bench shows 0.0 and 0.9 dB. chm_reftap gains
about 5 dB there over the tap-alone bench. The 50 mVpp mode, which has no switch in its
path, keeps the whole gain, and each switched slice that is on gives part of it back. With
slice 1 behind a tied-on gate, so that every slice has the same RC (commit 97aa418, same
command), HD3 was -60.3, -58.0 and -56.5 dBc in the three modes, so the RC step between
slice 1 and the others is not the cause. The cause has not been traced. The 200 mVpp mode therefore misses the 3 dB allowance in the
whole IP at tt, while it meets it in the tap-alone bench at every corner.

Not simulated
-------------

- The whole IP at ss_cold and ff_hot.
- Layout and extraction. The tap is a schematic whose only wiring is 10 fF on rp, rn and
  each enable, and the plates carry none.
- Mismatch of the units and switches, and the supply crossings.
- The calibration in each mode. The SAR, the chain and the .ac benches (loband, lodrift) run
  with chm_reftap. An .ac linearizes the transmission gates at the phases' mid-rail operating
  point, where they are nearly off at ss_cold, so those benches must read this tap's
  reference from transients.
- Whether the LO path reaches 200 mVpp at the gates, which the note on the first cut of the
  modes leaves to the level control's rework.
