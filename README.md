# Consharm

Consharm is a double-balanced harmonic-rejection downconversion mixer for the VHF/UHF front
end of a TV-band and cognitive-radio receiver, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to
85 C). Its NMOS quad works in the square-law region and is driven by a small, clean sine LO.
An 8-phase 1:sqrt2:1 resistor interpolator and a two-pole RC filter make the sine, a 6-bit
attenuator between the poles sets its level, and a SAR loop calibrates the level to 100 mVpp
differential at the quad gates. In square-law mixing each HRRn scales as the inverse (n-1)th
power of the LO amplitude, and the LO's own harmonics set the rest, so a small calibrated sine
rejects the third, fifth and seventh LO harmonics together (F. Lin, P.-I. Mak, R. P. Martins,
"A Sine-LO Square-Law Harmonic-Rejection Mixer: Theory, Implementation, and Application",
sections III and IV).

## Modes and LO band

The IP has one calibrated level and one LO band today. The specification's rows are taken
at 100 mVpp with the LO at 200 MHz.

| Setting | Today | Planned |
|---|---|---|
| LO level | 100 mVpp, calibrated by the SAR | 50, 100 and 200 mVpp by amp[1:0], not landed (signoff/pending, amp_modes) |
| LO band | one band, set by the filter and the attenuator's range | 100 to 500 MHz in bands switched by band[1:0], not built (lo_band) |
| Q path | MIM copies of the I gate loads | the quadrature pair with its own mixer, not built (quadrature) |

`make loband` (an .ac of the LO path over every code) gives the band in which some code
lands within 85 to 115 mVpp:

| Corner | Band | From |
|---|---|---|
| tt | below 50 to 290 MHz | extracted core |
| ss_cold | below 50 to 237.5 MHz | extracted core |
| ff_hot | 52.5 to 360 MHz | extracted core |
| ss, res and cap low | below 50 to 345 MHz | extracted core |
| ff, res and cap high | below 50 to 247.5 MHz | extracted core |

The band common to the three corners is about 52.5 to 237.5 MHz. The corner figures come
from `make loband` on commit 523097f, the passives crossings from `make crossings` on commit
b103f38. The level budget for 100 to 500 MHz (doc/notes/lo-level-budget.rst) shows that the
top band needs three poles, D1 at half its area and a level control that loses nothing at
its top code.

The blocks that do this, and the reference's modes, are designed and simulated from their
schematics, but are not yet in the product, whose drawn core still holds today's path:

| Block | What it is | Record |
|---|---|---|
| chm_level | the interpolator with a 7-bit level ladder in its arms, so its output resistance and its top-code level are today's | `make level`, doc/notes/level-control.rst |
| chm_lofilt | three poles with unit MIM banks switched by band[1:0] | `make lofilt`, doc/notes/lo-filter-bands.rst |
| chm_reftapm | the reference tap in three slices, switched by amp[1:0] for 50, 100 and 200 mVpp with the node's capacitance kept | `make detrefm`, doc/notes/reference-modes-static.rst |

Together, into the quad and D1 at half area (`make lopath` on commit 7403152, schematic, no
mismatch), they calibrate 100 mVpp from 100 to 500 MHz at every corner and both supply
crossings with three codes to spare:

| band[1:0] | LO (MHz) | Highest LO for 100 mVpp, ss_cold / tt / ff_hot (MHz) | 200 mVpp at ss_cold up to (MHz) |
|---|---|---|---|
| 0 | 100 to 156 | 181.5 / 226.5 / 289.5 | 118.5 |
| 1 | 148 to 236 | 280.5 / 348 / 442.5 | 186 |
| 2 | 224 to 345 | 402 / 492 / 600 | 267 |
| 3 | 328 to 500 | 573 / 600 / 600 | 370.5 |

50 mVpp calibrates over every band too, but with seven bits its steps reach 0.76 dB at
ff_hot, against 0.5 dB (doc/notes/lo-path-bands.rst). At 450 MHz in band 3, at the code that lopath gives
for 100 mVpp at tt (61), the same blocks with the I mixer and tones at fLO + 5, 3 fLO + 10,
5 fLO + 15 and 7 fLO + 20 MHz give HRR3, HRR5 and HRR7 of 58.6, 68.7 and 69.3 dB (the last
two are bounds, within 6 dB of the -72.8 dBc floor) and 101.0 mVpp at the gates (`uhf` at
tt on commit 6198d7a, schematic, rows uhf_hrr and uhf_level).

`make band-corners` (commit 0564347, schematic) takes both ends of every band in each mode,
finds the code as the SAR would on the .ac and reads the level and LO HD3, HD5 and HD7 at
that code from a transient. Over the eight band ends:

| Corner | Mode | Ends usable | Codes | Level error | Worst LO harmonic |
|---|---|---|---|---|---|
| tt | 50 / 100 / 200 mVpp | 8 / 8 / 5 | 15-35 / 31-71 / 64-124 | 1.0 / 1.2 / 2.4 % | -49.6 / -49.3 / -49.0 dBc |
| ss_cold | 50 / 100 / 200 mVpp | 8 / 8 / 4 | 20-48 / 42-97 / 85-103 | 2.4 / 0.8 / 2.7 % | -51.5 / -51.3 / -51.2 dBc |
| ff_hot | 50 / 100 / 200 mVpp | 8 / 8 / 8 | 11-26 / 23-53 / 48-107 | 1.7 / 2.2 / 4.0 % | -47.0 / -46.8 / -46.6 dBc |

The full table is in doc/notes/lo-path-bands.rst. An eight-bit ladder (chm_level8, `make
level8` and `make lopath8`, doc/notes/level-control.rst) brings the 50 mVpp steps to at
most 0.38 dB at every corner and crossing.

## Block diagram

```
 ph0..ph7 --> INTERP --> R1 C1 --> ATTEN --> R2 C2 --> Cc --> gp/gn --> MIXER --> ifp/ifn
 8 x 45 deg   1:sqrt2:1  pole 1    6-bit     pole 2   (Rb to VG,       quad      (next-stage
 50 ohm                  I and Q   shunt              quad gate load)  gates      load)
    |        \_______________ chm_core (drawn) ___________________________________/
    |                                                                    ^
    +--> capacitive 1:sqrt2:1 tap --> rp/rn            rfp/rfn --> Cin, Rin to VRF
                                        |       gp/gn
                                        v         v
                      PEAKDET: D2 on rp/rn, D1 on gp/gn --> COMP (input swap) --> cmp
 clk, rst_n --> SAR (SystemVerilog, d_cosim) --> att[5:0], det_rst, strobe, swap, done, cal_sat
 BIAS: constant-gm core with start-up --> tail reference, VG (quad replica), VRF
```

| Block | File | Contents |
|---|---|---|
| chm_core | spice/chm_core.spice, layout/core.py | the drawn core: interpolator, I filter with its gate coupling, mixer |
| chm_interp | spice/chm_interp.spice | res_high_po unit arrays, conductances 5:7:5 (generated by spice/interp.py) |
| chm_lpf | spice/chm_lpf.spice | pole 1 (R1, C1), pole 2 (R2, C2) and the gate coupling Cc, capacitors as unit arrays |
| chm_atten | spice/chm_atten.spice | series arms and six binary shunt legs with nfet_01v8_lvt switches |
| chm_reftap | spice/chm_reftap.spice | capacitive 5:7:5 tap of the phases onto a 10.3 pF strip MIM load biased at VG |
| chm_mixer | spice/chm_mixer.spice | RF coupling, NMOS pair (690 uA a side), PMOS bleed mirrored from the tail's reference, quad 45/1.5, 3 kohm loads |
| chm_bias | spice/chm_bias.spice | constant-gm core, start-up, tail reference, VG and VRF replicas |
| chm_peakdet | spice/chm_peakdet.spice | two identical NMOS-follower max detectors (400 um2 followers) |
| chm_comp | spice/chm_comp.spice | input swap, preamplifier, StrongARM and SR latch |
| chm_sar | rtl/chm_sar.sv | two binary searches of the attenuator code with the comparator's inputs swapped for the second, three clocks a bit |
| consharm | spice/consharm.spice | analog top, SAR interface through kit buffers and an inverter |
| model | model/, benches/model.sp | Python model of HRR, gain and DSB NF after section III of the square-law mixer paper |

The core is drawn by a gdstk script (`make layout`, GDS in build/ only) and checked by
`signoff run signoff/consharm_core.toml` (Magic and KLayout DRC, netgen LVS, and the row
lo_hd on the core alone). The models configuration simulates it extracted at every corner,
while the attenuator, the Q path, the tap, the bias and the calibration blocks stay
schematic. Its area is 63,374 um2 (chm_core.area_um2).

![chm_core layout](doc/chm_core.png)

## Results

The datasheet (doc/datasheet.md) gives every row with its typical and worst figure, the
calibration sequence, the LO band, power, area and the model's curves. Figures from `.ci/run`
on a clean clone of commit a0200b5 (2026-12-24), which runs
`signoff run` on both configurations. The chain, iip3, hrr50 and calamp simulate the drawn
core extracted (capacitance only) with every other block from its schematic and the SAR in
the loop. The model rows come from the Python model, which simulates the same netlists. The
lofilt and uhf rows simulate the new LO blocks from their schematics, outside the product. The worst
corner is given, over tt, ss_cold and ff_hot unless the row names one.

| Row | Limit | Figure | From | Worst at | Status |
|---|---|---|---|---|---|
| main_tt: lowest of HRR3, HRR5, HRR7, calibrated | at least 30 dB | 58.3 dB | extracted core | tt | met |
| hrr: the same at every corner | at least 30 dB | 52.7 dB (58.3 at tt, 55.1 at ff_hot) | extracted core | ss_cold | met |
| hrr_mismatch: the same over 30 samples a corner | at least 28 dB | 44.5 dB | model | ss_cold, sample 16 | met |
| gain at the calibrated amplitude | at least -4 dB | 2.7 dB (5.2 at tt, 7.5 at ss_cold) | extracted core | ff_hot | met |
| gain_model: the model's gain beside it | at least -4 dB | 3.1 dB (5.8 at tt, 8.6 at ss_cold) | model | ff_hot | met |
| lo_amp: calibrated LO at the gates | 85 to 115 mVpp | 94.0 to 97.5 mVpp (97.0 at tt) | extracted core | ss_cold | met |
| lo_amp_ff_low_supply: ff, 1.71 V, 85 C | 85 to 115 mVpp | 92.9 mVpp | extracted core, calamp | | met |
| lo_amp_ss_high_supply: ss, 1.89 V, -40 C | 85 to 115 mVpp | 103.5 mVpp | extracted core, calamp | | met |
| lo_amp_strobe_phase: the same, strobe about 20 degrees after ph0's edge | 85 to 115 mVpp | 103.5 mVpp | extracted core, calamp | | met |
| nf: DSB noise figure, an estimate from .noise | at most 26 dB | 23.6 dB | model | tt | met |
| power: supply plus phase inputs | at most 8 mW | 5.42 mW | extracted core | tt | met |
| startup: settling after the supply ramp | at most 10 us | 8.4 us | schematic bias, extracted core | ss_cold | met |
| startup_reached: from a ramp and from zero current | 1 | 1 at every corner | schematic bias, extracted core | | met |
| lo_absent_sat, lo_absent_done: LO stopped, planted offset of either sign | 1 | 1 and 1 at every corner | extracted core | | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL | | met |
| agree: model against the chain on HRR3 at 70 MHz, code 3 | at most 3 dB | 2.65 dB (1.74 at tt, 1.21 at ff_hot) | model and extracted core | ss_cold | met |
| agree_vov0: the model's HRR3 there with Vov0 moved by 10 mV | at most 3 dB | 2.17 dB (1.91 at tt, 1.56 at ss_cold) | model | ff_hot | met |
| agree_floor: the chain's HRR3 there against its floor | at least 20 dB | 28.4 dB (31.4 at tt, 33.7 at ff_hot) | extracted core | ss_cold | met |
| flow_slack_slow, flow_slack_fast: SAR routed, 5 % derate | at least 0 ns | 1.015 ns slow, 0.205 ns fast (both hold) | OpenROAD flow | | met |
| flow_violations: routing DRC and antenna | 0 | 0 | OpenROAD flow | | met |
| lofilt_level: level at a band's top, full scale | at least 119 mVpp | 129.8 mVpp (180.1 at tt, 246.5 at ff_hot) | chm_lofilt, schematic | ss_cold | met |
| lofilt_hd7: LO HD7 at a band's bottom | at most -45 dBc | -46.7 dBc (-49.6 at tt, -52.2 at ss_cold) | chm_lofilt, schematic | ff_hot | met |
| uhf_hrr: lowest HRR at 450 MHz in band 3 | at least 30 dB | 58.6 dB | chm_level, chm_lofilt and mixer, schematic | tt | met |
| uhf_level: LO at the gates there | 85 to 115 mVpp | 101.0 mVpp | chm_level, chm_lofilt and mixer, schematic | tt | met |
| iip3 (stretch) | at least 0 dBm | -12.4 dBm | extracted core | tt | missed |
| hrr3_50mvpp (stretch) | at least 40 dB | at least 60.6 dB at 45.6 mVpp (code 50), a bound | extracted core | tt | met |
| lo_hd of consharm_core: worst LO HD3, HD5, HD7 at codes 0, 32, 63 | at most -45 dBc | -45.9 dBc (-47.6 at tt, -48.8 at ss_cold) | extracted core | ff_hot | met |

The chain's HRR3, HRR5 and HRR7 at tt are 60.8, 70.8 and 58.3 dB, and none is floor-bound.
The reported rows hrr3_model and hrr3_chain print the model's eq. 14 HRR3 beside the
chain's: 51.8, 48.1 and 53.0 dB against 60.8, 52.7 and 62.9 dB at tt, ss_cold and ff_hot.
Every planted fault was caught (fault_transconductor_width, fault_startup_gate,
fault_sar_keep_bit and fault_band_bit, and the core's C2 array fault in consharm_core).

The chain prints the highest non-tone IF bin below 25 MHz as floor_db (-78.4 to -83.2 dBc
over the corners) and flags every HRR figure within 6 dB of it as a bound. No calibrated
hrr_min figure is a bound. hrr50's HRR3 of 60.6 dB lies within 6 dB of its -62.7 dBc floor,
because that bench runs without a reset and its detector is still settling, so it is a
lower bound.

The SAR lands on code 14 at tt, 6 at ss_cold and 24 at ff_hot (22 and 6 at the two supply
crossings), with done high and cal_sat low in every run. Before calibration (code 32) the
lowest HRR is 54.5 to 57.8 dB and the gate amplitude 47.5 to 81.4 mVpp. The RF roll-off from
205 to 1420 MHz at the quad's source nodes is -9.0 to -10.5 dB, and every HRR7 figure
includes it. Over the 30 model samples at tt the NF runs from 22.4 to 25.2 dB and the gain
from 5.3 to 6.3 dB. The model's nominal NF of 23.6 dB is 0.6 dB over the plan's 23 dB
budget. The model's gain at the calibrated code (row gain_model) lies 0.4 to 0.6 dB above the
chain's at tt and ff_hot and 1.1 dB above it at ss_cold, since the model takes the code
nearest 100 mVpp and the chain calibrates to 97.0 and 97.5 mVpp there, and within 0.3 to 0.5 dB at the
agreement point. The list of open
items is signoff/pending, which CI prints.

## LO band and recalibration

The gate path's two poles sit near 52 and 107 MHz at code 0 and near 96 and 180 MHz at
code 63 (tt, extracted core, `make lopoles` on commit ce4365b), because the attenuator's
shunt legs change the resistance that drives pole 2. The reference tap is flat, so one code
range calibrates only the band given above. Its upper edge is code 0, which the filter
and the Cc divider set.

At a held code the gate amplitude follows the supply in proportion (0.55 % for 10 mV) and
moves by at most 3.1 % over -40 to 85 C, at ss (`make lodrift` on commit 523097f, extracted
core). Calibrated anywhere in
the specification's range, the amplitude then stays within 85 to 115 mVpp over 1.71 to
1.89 V and -40 to 85 C, so no new calibration is needed for supply or temperature alone.
The least margin lies at the lower limit, in a part with fast transistors calibrated at
1.89 V and used at 1.71 V. The chain at ff_hot (ff, 1.89 V, 85 C) calibrates to 97.5 mVpp
(`.ci/run` on commit a0200b5, extracted core); the proportion above takes that code near
88 mVpp at 1.71 V, and the drift over temperature at ff (1.5 %) to within a few percent of
85 mVpp. `make lodrift` was last run on commit 523097f, before the reference tap's 33rd load
strip (commit a0200b5) lowered every calibrated level about 3 %. The
calibration's own mismatch spread (2.9 mVpp at 1 sigma with the input swap, 7.8 mVpp
before it, `make cal-mismatch` on commit 3926dfe) is not in these margins, and a part calibrated near either end of its window should be calibrated
again after a supply move of more than about 2 %.

## Running it

On a fresh machine with the tools below, from the project's root:

```
make sim     # the chain at tt with the SAR in the loop; prints its figures
make test    # what CI runs: builds the SAR, runs pytest, then signoff run, then lists signoff/pending
```

`.ci/run` installs the Python packages (numpy, pytest, gdstk), checks the tools and calls
`make test`, which runs `signoff run` on signoff/consharm.toml and, beside it, on
signoff/consharm_core.toml, whose log is printed after the first. The whole of `.ci/run`
took 23.9 minutes on an 8-core machine on commit 8d4ba63, 27.2 minutes on commit 1c198ec
with other simulations beside it, and 34.7 minutes on commit a0200b5 with up to five runs
of `make strobe-phase` beside it. calamp's third run (the moved strobe) adds about
10 minutes of one thread. The three corner chains set that
time, and each one runs at a 20 ps step to 2.96 us. The budget, from that run and from
single runs at tt on a machine with two or three other simulations beside them (the CI
column from the run on 1c198ec; commit
f46c46a for the chain and the other benches, 4b54ceb for calamp, 7403152 for lofilt, 6198d7a
for uhf):

| Part | One run | In CI |
|---|---|---|
| pip, build, pytest (81 tests) | | 1.5 min |
| chain, three corners | 15.3 min alone | about 18 min each, in parallel |
| calamp, two supply crossings and the moved strobe | 10.6 min | about 10 min each, started once the model's runs are done |
| model, 31 runs a corner | 3.6 min at tt | the first 15 minutes, beside the chains |
| agree, iip3, uhf, hrr50, startup, lo_absent, lofilt | 4.0, 2.9, 2.9, 1.9, 1.3, 0.6 and 0.2 min | beside the chains |
| faults (four) | | 2.0 min |
| consharm_core: DRC, LVS, extraction, corehd, its fault | 2.4 min for corehd | 4.3 min, beside the rest |

The spec group took 1425 s of the 27.2 minutes on 1c198ec, and 1252 s on 8d4ba63. The chain carries a 90-minute time-out for
a machine with other work on it.

Longer records are make targets whose results are in doc/review_runs.rst: `make crossings`
(each block's shortest bench at slow and cold, fast and hot at 1.71 V, and passives against
transistors), `make cal-mismatch` (30 calibration samples at tt), `make loband`,
`make atten-corners`, `make chain-crossings`, `make lohd`, `make detref`, `make detkick`,
`make mixnoise` and `make startup-corners`. `make strobe-phase` moves the SAR clock over
one LO period at ss, 1.89 V, -40 C and runs calbuf, the calibration with the SAR's outputs
through kit buffers at a 10 ps step, for the crossings configuration's rows
lo_amp_kit_drivers (doc/notes/calibration-kit-drivers.rst). `make compression` gives input P1dB and the
gain drop under a blocker (doc/notes/compression.rst). `make lobudget`, `make lopoles` and
`make lolevel` make the LO level budget's records (doc/notes/lo-level-budget.rst).
`make datasheet` runs the model's sweeps of LO
frequency and amplitude at the three corners and writes the datasheet's plots into doc/
(it needs matplotlib, `pip install matplotlib==3.10.8`). `make flow` runs the SAR alone
through the kit's stock OpenROAD flow.

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice
with its Icarus bridge (d_cosim), Icarus Verilog, Yosys with read_slang, OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, Magic, netgen, KLayout and the sky130A PDK under
PDK_ROOT.
Each `signoff run` prints one verdict as its last line. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending,
which holds each figure not yet met and each part not built yet, with its reason.

## SAR

The SAR is placed and routed alone by the kit's stock OpenROAD flow on sky130hd (flow/run.sh
with flow/config.mk and flow/constraint.sdc) at 20 MHz, with the slow and fast Liberty
corners and a 5 % derate. It takes 372 cells (without fill and tap cells) in a
4,692 um2 core of a 6,400 um2 die (`make flow` on commit 5e22a8e). The bench `flow` times the routed block in one
OpenROAD session a corner, with that corner's Liberty alone and parasitics from the flow's
extraction rules, and adds the router's DRC count to check_antennas' count.


| Port | Direction | Meaning |
|---|---|---|
| clk | in | 20 MHz; each bit takes three clocks (code set with the detector in reset, track, strobe), and both passes 34 clocks |
| rst_n | in | asynchronous, active low; sets code 32 and starts a new calibration when released |
| cmp | in | comparator output; high when the LO at the gates is above the reference (with swap low) |
| code[5:0] | out | attenuator code (att0 to att5 of consharm); a larger code attenuates more |
| det_rst | out | detector reset, high for one clock after each code change |
| strobe | out | comparator clock, high for one clock before each decision |
| swap | out | high through the second pass; exchanges the comparator's inputs ahead of its preamplifier |
| done | out | high once both passes end; the mean code is then held until the next reset |
| cal_sat | out | with done: the first pass ended at 0 or 63, the second at an end of its window, or the passes are more than 12 codes apart (LO too weak or too strong, an offset beyond 3 sigma, or an absent LO through the comparator's offset) |

The first pass is a binary search of all six bits from code 32. The second pass, with swap
high, searches five bits over a 32-code window that starts 16 codes under the first code
and is held inside the range, reading cmp with the opposite sense. The result is the rounded
mean of the two codes, so the comparator's offset cancels and the detectors' own 0.172 mV
(1 sigma) remains. In the chain both passes end at 2.0 us. The code width and the second
pass's bits are parameters of rtl/chm_sar.sv.

rst_n must be held low until 10 us after the supply ramp and until the LO phases are running.
The bias and the AC-coupled gate and tap nodes settle in that time, and a search started
earlier keeps a code decided on unsettled levels, with done high, until the next reset.
After done, the detectors' held nodes recover from the last reset for about 0.5 us, and the
gate amplitude moves by up to 0.7 % with them (doc/notes/window-b-drift.rst).

## Notes

- The RF roll-off from 205 to 1420 MHz at the quad's source nodes (chain rf_rolloff_db) is
  part of every HRR7 figure, because the blocker at the seventh harmonic is attenuated by it
  before it reaches the quad.
- The benches start each LO phase at vdd/2 and switch it from 5 ns on, which is the state of
  the IP after the LO has run (doc/notes/vg-lo-start.rst).
- Design failures met so far and their fixes are in doc/notes/. The review of the plan is in
  doc/design_review.rst, and the runs that cover it in doc/review_runs.rst.
