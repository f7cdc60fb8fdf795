# Consharm datasheet

Consharm is a double-balanced harmonic-rejection downconversion mixer for the VHF/UHF front
end of a TV-band and cognitive-radio receiver, on SKY130 at 1.8 V. Its NMOS quad works in the
square-law region and is driven by a small, clean sine LO made on chip from eight 45-degree
phases. A SAR loop calibrates the LO amplitude at the quad gates to 100 mVpp differential, so
that the quad's own third, fifth and seventh harmonic products and the LO's own harmonics
stay more than 30 dB below the wanted tone.

## Features

- HRR3, HRR5 and HRR7 above 52 dB after calibration at every corner, with the core extracted
- Conversion gain of 3.2 to 7.8 dB from a 50 ohm source into the next stage's gate load
- On-chip sine LO: 1:sqrt2:1 resistor interpolator of eight phases, two-pole RC filter,
  6-bit attenuator between the poles
- Amplitude calibration against a capacitive replica of the phases, with no DC threshold:
  19 clocks at 20 MHz, one comparator, a done flag and a saturation flag
- 5.4 mW at 1.8 V and 27 C, of which 2.4 mW is drawn from the phase drivers
- Self-biased from a constant-gm core with start-up; no external reference

## Block diagram

```
 ph0..ph7 --> INTERP --> R1 C1 --> ATTEN --> R2 C2 --> Cc --> gp/gn --> MIXER --> ifp/ifn
 8 x 45 deg   1:sqrt2:1  pole 1    6-bit     pole 2   (Rb to VG)        quad
    |        \_______________ chm_core (drawn) ____________________________/
    |                                                                  ^
    +--> capacitive 1:sqrt2:1 tap --> rp/rn            rfp/rfn --> Cin, Rin to VRF
                                        |       gp/gn
                                        v         v
                      PEAKDET: D2 on rp/rn, D1 on gp/gn --> COMP --> cmp
 clk, rst_n --> SAR --> att[5:0], det_rst, strobe, done, cal_sat
 BIAS: constant-gm core with start-up --> tail reference, VG (quad replica), VRF
```

The Q path (second filter and attenuator, with gate and tap loads that copy the I path's)
is built so that all eight phases see the same load. The quadrature mixer that shares this
LO generator is a later block.

## Pins

Analog top (consharm, spice/consharm.spice):

| Pin | Type | Description |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ph0 to ph7 | input | LO phases, square waves from 0 to vdd, phase k lagging by k x 45 degrees |
| rfp, rfn | input | differential RF input, AC coupled on chip |
| ifp, ifn | output | differential IF output, 3 kohm loads to vdd |
| att0 to att5 | input | attenuator code from the SAR; a larger code attenuates more |
| det_rst | input | detector reset from the SAR |
| strobe | input | comparator clock from the SAR |
| swap | input | exchanges the comparator's inputs, from the SAR (high through the second pass) |
| cmp | output | comparator decision; high when the LO at the gates is above the reference |

Calibration logic (chm_sar, rtl/chm_sar.sv):

| Port | Direction | Description |
|---|---|---|
| clk | in | 20 MHz; each bit takes three clocks (code set with the detector in reset, track, strobe) |
| rst_n | in | asynchronous, active low; sets code 32 and starts a new search when released |
| cmp | in | comparator output |
| code[5:0] | out | attenuator code, to att0 to att5 |
| det_rst | out | detector reset, high for one clock after each code change |
| strobe | out | comparator clock, high for one clock before each decision |
| swap | out | high through the second pass, while the comparator's inputs are exchanged |
| done | out | high once both passes end; the mean code is then held until the next reset |
| cal_sat | out | with done: a pass ended at an end of its range or window, or the passes are more than 12 codes apart |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| LO phases | eight square waves, 0 to vdd, about 60 ps edges, each from a 50 ohm source |
| LO frequency | the calibrated band below; 200 MHz is the design point |
| RF source | 50 ohm differential (25 ohm a leg) |
| IF load | each side a 0.5 pF MIM and the gate of an nfet_01v8 10/0.5, as the next stage |
| SAR clock | 20 MHz |

## Electrical characteristics

Each row of the specification with its limit, the typical figure (tt: 1.8 V, 27 C), the
worst over the corners, and where the figure comes from. The corners are tt, ss_cold (ss,
1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and
capacitors low). "Extracted" means that chm_core is simulated from its extracted layout
(capacitance only) with every other block from its schematic and the SAR in the loop.
Every figure below comes from `.ci/run` on a clean clone of commit a0200b5 unless its
row names another run.

| Row | Limit | Typical | Worst (corner) | From |
|---|---|---|---|---|
| Lowest of HRR3, HRR5, HRR7, calibrated (main_tt, hrr) | at least 30 dB | 58.3 dB | 52.7 dB (ss_cold) | extracted |
| HRR3 / HRR5 / HRR7, calibrated | | 60.8 / 70.8 / 58.3 dB | 52.7 (ss_cold) / 70.1 (ss_cold) / 55.1 dB (ff_hot) | extracted |
| Lowest HRR over 30 mismatch samples a corner (hrr_mismatch) | at least 28 dB | | 44.5 dB (ss_cold, sample 16) | model |
| Conversion gain at the calibrated amplitude (gain) | at least -4 dB | 5.2 dB | 2.7 dB (ff_hot) | extracted |
| Conversion gain, model, beside the chain's (gain_model) | at least -4 dB | 5.8 dB | 3.1 dB (ff_hot) | model |
| Calibrated LO amplitude at the gates (lo_amp) | 85 to 115 mVpp | 97.0 mVpp | 94.0 to 97.5 mVpp | extracted |
| The same at ff, 1.71 V, 85 C and at ss, 1.89 V, -40 C (the latter also with the strobe about 20 degrees after ph0's edge) | 85 to 115 mVpp | | 92.9 and 103.5 mVpp | extracted, calibration without RF tones |
| DSB NF, 5 MHz IF, 50 ohm source (nf), an estimate from .noise | at most 26 dB | 23.6 dB | | model |
| Total power, supply and phase inputs (power) | at most 8 mW | 5.42 mW | | extracted |
| Bias start-up to 5 % of the tail current (startup) | at most 10 us | 6.6 us | 8.4 us (ss_cold) | schematic bias, extracted core |
| Model against transistors on HRR3 (agree) | at most 3 dB | 1.74 dB | 2.65 dB (ss_cold) | model and extracted |
| SAR bench failures, unknown outputs after reset (logic) | 0 | 0 | | RTL in Icarus |
| SAR routed, worst slack at the slow / fast Liberty corner | at least 0 ns | | 1.015 / 0.205 ns (hold) | OpenROAD flow |
| SAR routed, routing DRC and antenna violations | 0 | 0 | | OpenROAD flow |
| IIP3 (stretch) | at least 0 dBm | -12.4 dBm | | extracted |
| HRR3 at 50 mVpp (stretch) | at least 40 dB | at least 60.6 dB at 45.6 mVpp | | extracted |
| LO HD3, HD5, HD7 at the gates, codes 0, 32 and 63 (consharm_core) | at most -45 dBc | -47.6 dBc | -45.9 dBc (ff_hot) | extracted core alone |

Before calibration, at the reset code 32, the lowest HRR is 54.5 to 57.8 dB and the gate
amplitude 47.5 to 81.4 mVpp. The RF roll-off from 205 to 1420 MHz at the quad's source nodes
is -9.0 to -10.5 dB, and every HRR7 figure includes it. The chain flags any HRR figure that
lies within 6 dB of its analysis floor (the highest non-tone IF bin below 25 MHz, -78.4 to
-83.2 dBc) as a bound. No calibrated figure of the rows is one. The HRR3 at 50 mVpp is, so it
is given as a lower bound.

The model and the chain are compared where the quad's own HRR3 dominates, at 70 MHz with the
attenuator held at code 3 (460 to 630 mVpp at the gates, HRR3 of 20 to 23 dB). At 100 mVpp
the quad's third-order coefficient crosses zero and the comparison would be ill-conditioned.
Moving the quad's Vov0 by 10 mV either way moves the model's HRR3 there by at most 2.2 dB
(row agree_vov0), and the chain's HRR3 there lies 28.4 to 33.7 dB above its analysis floor
(row agree_floor).

## Calibration

The SAR searches the attenuator code from code 32, one bit at a time and most significant
first, in three clocks a bit: the trial code is set with the detector in reset, the detectors
track for one clock, and the comparator is strobed. A high cmp (LO above the reference) keeps
the trial bit. A second pass then raises swap, which exchanges the comparator's inputs ahead
of its preamplifier, and searches five bits over a 32-code window centred on the first code.
The result is the rounded mean of the two codes, so the comparator's offset cancels. Both
passes take 34 clocks, or 1.7 us at 20 MHz, and end with done high. cal_sat is raised with
done when the first pass ends at code 0 or 63, when the second ends at an end of its window,
or when the passes are more than 12 codes apart, which is what a weak or over-strong LO, or
an offset beyond 3 sigma, gives. With the LO absent, the flag comes only from the
comparator's and detectors' offset. The rows lo_absent_sat and lo_absent_done check it at
every corner with static phases and a planted offset of either sign. With no offset, a search
with the LO stopped ended mid-range with done high and cal_sat low (the lo_absent deck with
its planted offset set to zero, no mismatch, `signoff sim signoff/consharm.toml lo_absent
--corner C --at plant=0` on commit 9273f0e, codes 20, 22 and 18 at tt, ss_cold and ff_hot),
so cal_sat does not detect an absent LO in every part.

- rst_n must be held low until 10 us after the supply ramp and until the LO phases are
  running. The bias and the AC-coupled gate and tap nodes settle in that time. A search
  started earlier keeps a code decided on unsettled levels until the next reset.
- After done the detectors' held nodes recover from their last reset for about 0.5 us, and
  the gate amplitude moves by up to 0.7 % with them.
- At a held code the gate amplitude follows the supply in proportion (0.55 % for 10 mV) and
  moves by at most 3.1 % over -40 to 85 C (`make lodrift`, at ss). A part calibrated near either end
  of its window should be calibrated again after a supply move of more than about 2 %.
- Every corner and crossing calibrates between codes 4 and 24 of 63 at 200 MHz, so the
  code range sits towards its low end, with the least margin at ss_cold and with ff
  transistors and high passives.
- The SAR clock may take any phase against the LO, and the SAR's outputs may reach their
  pins through kit buffers. At ss, 1.89 V, -40 C, calamp gives the same code with the clock
  moved over one LO period in 45 degree steps, and the comparator's inputs carry 0.09 mVpp
  of LO ripple against 0.21 mV a code. Through kit buffers the level there is 111.5 mVpp
  (code 4, calbuf at a 10 ps step), against 103.5 mVpp (code 6) with the bridges driving
  the pins at 50 ps. The balance lies between the two, and one code either way stays inside
  85 to 115 mVpp (`make strobe-phase`, doc/notes/calibration-kit-drivers.rst).
- Before the input swap, 30 fixed-seed mismatch samples at tt (`make cal-mismatch`,
  schematic) gave a mean of 104.1 mVpp and a sigma of 7.8 mVpp, with 2 of 30 samples
  outside the 85 to 115 mVpp window. The swap leaves the detectors' own 0.172 mV at 1 sigma
  (offset bench, 30 samples, schematic), against 0.465 mV before. With the swap the same 30
  samples give a mean of 98.8 mVpp and a sigma of 2.9 mVpp, from 92.5 to 102.7 mVpp, codes
  12 to 15, cal_sat low in every one (`make cal-mismatch` on commit 3926dfe, extracted core,
  other blocks schematic). That run predates the reference's 3 % move (commit a0200b5),
  which lowers the mean by about 3 % and was not run again. The 50 and 200 mVpp spreads
  wait for the modes.

The SAR, routed alone by the kit's stock OpenROAD flow on sky130hd (`make flow` on commit
5e22a8e), has 372 cells (no fill or tap cells counted) in a 4,692 um2 core of a 6,400 um2
die. Its worst
slack is hold in both corners, because the 50 ns clock leaves setup more than 35 ns.

## LO band

The gate path has two poles that move with the code (52 and 107 MHz at code 0, 96 and 180 MHz
at code 63, tt, `make lopoles` on commit ce4365b), while the reference tap is flat in frequency. One
code range therefore calibrates only a band of LO frequencies. `make loband` (an .ac of the
LO path over every code, with the detector balance from short transients) gives the band in
which some code lands within 85 to 115 mVpp:

| Corner | Band | Code at 200 MHz | From |
|---|---|---|---|
| tt | below 50 to 290 MHz | 12 | extracted core |
| ss_cold | below 50 to 237.5 MHz | 5 | extracted core |
| ff_hot | 52.5 to 360 MHz | 21 | extracted core |
| ss, resistors and capacitors low | below 50 to 345 MHz | 23 | extracted core |
| ff, resistors and capacitors high | below 50 to 247.5 MHz | 4 | extracted core |

The band common to the three corners is 52.5 to 237.5 MHz (`make loband` on commit
523097f, and `make crossings` on commit b103f38 for the passives crossings). Its upper edge
is where code 0 no longer reaches the window, which the filter and the Cc divider into the
gate load set. Below the lower edge code 63 still leaves too much
LO. The model's frequency sweep below shows the same edges in 50 MHz steps.

The band of 100 to 500 MHz needs the level ladder in the interpolator (chm_level) and the
three-pole filter with four switched bands (chm_lofilt). Both are designed from their
schematics but are not yet in the drawn core. Together they calibrate 50 and 100 mVpp over
every band at every corner and both supply crossings with three codes to spare (`make lopath`
on commit 7403152, schematic, no mismatch; the table is in the README). Their open points
are the 50 mVpp mode's steps of up to 0.76 dB at ff_hot with seven bits (0.38 dB with the
eight-bit chm_level8), and 19 % more phase power at the top code. At both ends of every band
the worst LO harmonic at the gates at the codes in use is -46.6 dBc, at ff_hot
(`make band-corners` on commit 0564347, schematic; the README carries the table).

## Power by block

At tt the chain draws 5.42 mW in window B, after calibration (`.ci/run`, extracted core).

| Part | Power | From |
|---|---|---|
| Supply, whole IP | 3.04 mW | chain, tt |
| of which the mixer (pair, bleed, quad and loads) | 2.68 mW | mixer bench, tt, schematic |
| of which bias, detectors, comparator and logic buffers | 0.36 mW | the difference |
| Phase inputs (interpolators, reference taps, phase loads) | 2.38 mW | chain, tt |

The phase power is what the eight 50 ohm phase sources deliver into the IP. It is nearly all
dissipated in the interpolators' resistors, and it moves with the supply, so it is 2.0 mW at
ss_cold and 2.8 mW at ff_hot (`make lohd`). The whole IP takes 4.16 mW at ss_cold and
7.05 mW at ff_hot.

## Area and layout

The drawn core (interpolator, I filter with its gate coupling, and mixer) covers
63,374 um2 (chm_core.area_um2). The attenuators, the Q path, the tap, the bias and the
calibration blocks are not drawn yet.

![chm_core layout](chm_core.png)

## Curves

The curves come from the model (`make datasheet`, which runs `python3 -m model.datasheet` at
each corner through signoff and plots with `python3 -m model.plots`), with the core
extracted. Each plot names the commit that made it. HRR figures in these plots are the eq. 14
bound, with the quad's and the LO's terms at their worst phase.

![HRR against LO amplitude](datasheet_hrr_amplitude.png)

![Gain and NF against LO frequency](datasheet_gain_nf.png)

![Calibrated LO and HRR against LO frequency](datasheet_band.png)

- HRR against amplitude (200 MHz). At tt and ff_hot HRR3 falls slowly with the amplitude,
  from 56 dB at 50 mVpp to 44 to 48 dB at 200 mVpp, and HRR7 is set by the LO's own seventh
  harmonic. At ss_cold (Vov0 about 64 mV) the quad's third-order term crosses zero near
  150 mVpp, where HRR3 peaks. At 85 and 115 mVpp, the ends of the calibrated window, the
  lowest HRR is 52.6 and 49.6 dB at ff_hot, and the gain is at least 1.7 dB. Above the
  amplitude that code 0 reaches (164 mVpp at tt, 119 mVpp at ss_cold) the quad is swept at
  the stated amplitude and the LO's harmonics are scaled from code 0.
- Gain and NF against fLO. Within the calibrated band the gain is 5.4 to 6.4 dB at tt,
  8.6 to 9.3 dB at ss_cold and 2.5 to 3.6 dB at ff_hot, and falls with the LO amplitude
  beyond the band. The NF estimate at 200 MHz is 23.6 dB at tt, 20.3 dB at ss_cold and
  26.4 dB at ff_hot. The specification states the NF at tt only.
- LO band. Where code 0 no longer reaches 85 mVpp the SAR saturates (cal_sat). The lowest
  HRR stays above 44 dB from 100 to 500 MHz at every corner. It is lowest at 100 MHz,
  where the filter passes more of the LO's seventh harmonic.

## Known limitations

Each item but the last is also a row of signoff/pending, which CI prints.

- Calibration under mismatch. The spread with the second pass is 2.9 mVpp at 1 sigma at
  100 mVpp (30 samples at tt). The spreads of the 50 and 200 mVpp modes are not recorded,
  because the modes are not built.
- LO band and modes. One band of about 52.5 to 237.5 MHz at every corner, and one level of
  100 mVpp. The level ladder (chm_level), the banded filter (chm_lofilt) and the switched
  reference tap (chm_reftapm) that give 100 to 500 MHz and the 50 and 200 mVpp modes are
  designed from their schematics but not yet in the product (see LO band above).
- LO filter. The attenuator's output resistance is not small against R2, so pole 2 moves
  with the code and LO HD7 at the gates rises to -46.0 dBc at code 63 at ff_hot and
  -45.7 dBc with ss transistors and low passives, within the design's -45 dBc but with
  little margin.
- Noise. The NF estimate of 23.6 dB at tt meets the specification's 26 dB with 2.4 dB to
  spare, but is 0.6 dB over the design's 23 dB budget. It is 26.4 dB at ff_hot.
- Linearity. IIP3 is -12.4 dBm at tt, against the specification's stretch goal of 0 dBm.
  The wide pair that the noise figure needs drives the quad's source nodes hard. A
  degenerated pair raised IIP3 by at most 3 dB and took the NF past 26 dB. Input P1dB is
  -20.2 dBm, and a -20 dBm blocker at 3 fLO + 10 MHz lowers the gain of a small tone by
  0.65 dB (`make compression` on commit bae4034, tt, extracted core). The quad's distortion
  depends on the RF current against its own 110 uA a side, so gain plus IIP3 in dB is fixed
  by the IF drop (RL I_quad) and A / Vov0: 5.8 - 12.4 = -6.6 dB at tt. Lowering the pair's gm
  buys IIP3 only with gain (doc/notes/compression.rst).
- The attenuators, the Q path, the reference taps, the bias and the calibration blocks are
  not drawn yet, and are simulated from their schematics with estimated wire loads.
