# Mixer model

The model predicts HRR3, HRR5 and HRR7, the conversion gain and the DSB noise figure of Consharm
in the way of section III of F. Lin, P.-I. Mak, R. P. Martins, "A Sine-LO Square-Law
Harmonic-Rejection Mixer: Theory, Implementation, and Application". Its inputs are simulated at
the corner and mismatch sample it runs at, in one ngspice run of benches/model.sp, which holds the
whole analog top (consharm) with the attenuator code held by sources. The kit's mismatch draws
follow the netlist order, so every analysis of a sample sees the same interpolator, quad, pair,
bias network and tail and bleed mirrors. The quad carries the difference of the tail and bleed
currents, which makes the mirrors its largest HRR3 sensitivity.

The core (chm_core) is driven and probed only through its ports (gp, gn, xp, xn, ifp, ifn), so
the bench runs unchanged on the extracted core. No device size is read by the model.

## Running it

signoff runs the bench `model` for each corner and sample:

```
signoff sim signoff/consharm.toml model --corner tt --samples 0
```

The command is `python3 -m model`. It writes model.sp and model.log in `$SIGNOFF_DIR` and prints
its figures as "name = number". Given a saved log, `SIGNOFF_TEMP=27 python3 -m model model.log`
reads it again without simulating. It exits with 1 when ngspice fails, reports an error, stops
early, or leaves a record missing, garbled or out of range. One run takes about 6 s of one thread
with the schematic core and 20 to 30 s with the extracted core.

A run is set by five settings (model/bench.py), which the driver writes into the deck: the LO
frequency (200 MHz), the target of the code search (100 mVpp), a fixed code instead of the
search, the amplitude of the quad sweep (the LO's own), and a move of the quad's gate-source
voltage at rest (none). The bench `model` uses the defaults. Two more command benches use the
same deck:

| Bench | Command | Runs |
|---|---|---|
| agree | `python3 -m model.agree` | the chain at 70 MHz and code 3 (benches/agree.sp), then the model at the amplitude that the chain measured, with Vov0 as it is and moved by 10 mV either way |
| datasheet | `python3 -m model.datasheet` | fLO from 100 to 500 MHz with the code searched for 100 mVpp, and the LO amplitude from 50 to 200 mVpp at 200 MHz; `make datasheet` runs it at the three corners and plots the results |

## Inputs

The run has five steps.

| Step | Analysis | Gives |
|---|---|---|
| Code search | .ac at fLO, binary search over the attenuator code | the code whose gate amplitude is nearest the target |
| LO transient | 30 ns and nine LO periods at that code, the last five kept | A_LO and the LO's own 3rd, 5th and 7th harmonics at gp/gn, with their phases |
| Vov0 move | operating points, three secant steps on a current taken from xp and xn | the quad's gate-source voltage at rest moved by the setting |
| RF path | .ac at rest at fIF and n fLO + fIF, n = 1, 3, 5, 7 | the quad source drive v(xp,xn) against the RF pins |
| Quad sweep | 11 DC gate offsets at A cos(k pi/10), each with .ac at fIF and n fLO + fIF and .noise at 5 MHz | RF-to-IF transfer and the quad's source drive against the gate offset, IF noise |
| Upper sideband | .ac and .noise at fLO + fIF at both ends and at rest | the RF side's own noise referred to the pins |

A is the sweep amplitude, A_LO unless the run sets another. The Vov0 move takes current from
both quad source nodes, which the pair and bleed feed, so the quad's current and gate-source
voltage rise with the gates held at VG. Body effect then moves Vov0 by slightly more than the
gate-source voltage.

The gate offset is a DC current between gn and gp through the two gate bias resistors, so the
gates move differentially around their own bias. The current is an open circuit to .ac and
.noise. The resistance it sees is measured once with 10 uA, and each offset is set from it. The
RF source is 50 ohm differential, 25 ohm a leg.

Every node has a 1 Tohm shunt (rshunt), so that a net left floating in an extracted layout
cannot push the operating point into gmin stepping. An earlier core had two dummy MIMs with
both plates on a floating net, which moved the quad's current by about 1 %. They are now
tied to vss.

## HRR

The RF-to-IF transfer at each offset is the quad's small-signal response to the RF drive, which
is the sum of a(n,1) v^n of eq. 7 and 8. A polynomial of degree 9 fitted to the 11 points gives
a(0,1) to a(9,1). The quad's own conversion at the nth harmonic is the sum of eq. 10 with d(n,j)
of eq. 11 and H(n) of eq. 12, so the terms beyond eq. 13 are kept. The LO's own harmonic adds
H(LO,n) of eq. 15 as in eq. 14. The two are added in magnitude, their worst phase.

The transfer is taken at the IF with the quad static. The tone at the nth harmonic reaches
the quad's sources with the RF path's gain at its own frequency, and that gain moves with the
gate offset. The pair's current divides between the quad's source conductance, which the LO
moves at 2 fLO, and the capacitance of the source nodes. At fIF the conductance carries all of
it, while at 3 fLO + fIF the capacitance takes a comparable share (the drive falls about 4 dB
from fLO + 5 MHz to 3 fLO + 5 MHz), so the share that reaches the quad follows the LO. The
model therefore scales the transfer at each offset by v(xp,xn) at n fLO + fIF over v(xp,xn) at
fIF at the same offset, and fits a(n,1) to that product for each harmonic's tone. Eq. 10 to 14
then run as before with those coefficients, and H(LO,n) of eq. 15 takes the tone's a(1,1).
This includes the RF roll-off (rf_rolloff_db) in HRR7, as the chain's figures do. The gain
keeps the drive at rest.

Eq. 14 adds the quad's and the LO's terms at their worst phase, and eq. 15 takes the LO's
harmonic through a(1,1), the quad's slope at rest. Both are right for a small LO and make
hrrN_db a bound. The model also gives hrrN_vector_db, the nth Fourier component of the fitted
transfer taken along the gate waveform that the LO transient measured (fundamental and 3rd,
5th and 7th harmonics with their phases). It reduces to the eq. 10 sum for a pure cosine, and
it gives the LO's harmonic the quad's slope averaged over the cycle. The transient chain has
definite phases, so the agreement bench compares this figure. The rows hrr_mismatch and the
datasheet take the eq. 14 bound. path_hrr3_db is the part that the drive's move alone gives,
printed to show its size.

At 70 MHz the drive at 3 fLO hardly moves, and the agreement at ss_cold moved from 2.40 to
2.56 dB with it. At 200 MHz the drive's move is the term that the eq. 14 bound had missed
(doc/notes/model-bound.rst).

## Agreement with the transistors

At 100 mVpp a(3,1) of the quad crosses zero (moderate inversion, Vov0 about 104 mV at tt), so
HRR3 there is 50 to 60 dB and moves by several dB for a millivolt of bias. The comparison is
made where the quad's own term dominates. Below about 450 mVpp at tt, or 600 mVpp at ff_hot,
10 mV of Vov0 still moves the model's HRR3 by more than 3 dB, because the gate swing is near
the quad's cut-off edge. The bench runs the chain at 70 MHz, where the filter passes enough LO,
with code 3, which gives 460 to 630 mVpp over the corners and an HRR3 of 20 to 23 dB.

| Corner | LO (mVpp) | chain HRR3 | model HRR3 | error | Vov0 -10 / +10 mV | eq. 14 bound |
|---|---|---|---|---|---|---|
| tt | 538.8 | 22.61 | 20.87 | 1.74 | 19.49 / 22.78 | 19.16 |
| ss_cold | 459.1 | 22.18 | 19.53 | 2.65 | 18.46 / 21.09 | 17.93 |
| ff_hot | 625.7 | 23.31 | 22.09 | 1.21 | 20.49 / 24.26 | 20.19 |

These are from `signoff sim signoff/consharm.toml agree --corner C` with the extracted core
(tt on commit f46c46a, ss_cold and ff_hot on 4b54ceb, the same circuits); the README names
the CI run of the rows agree, agree_vov0 and agree_floor. The model's gain agrees with the
chain's within 0.3 to 0.5 dB in the same runs.

## Gain

The gain is the IF amplitude for a unit tone at the RF pins: the eq. 10 sum for n = 1, which is
a(1,1) A_LO / 2 with its higher odd terms, times the RF path's gain at fLO + 5 MHz over its gain at
5 MHz. With square-law devices this is eq. 4.

## Noise figure

The DSB noise figure is an estimate from .noise with the aliasing factor of eq. 6, because
ngspice has no periodic noise analysis. The output noise is split into three parts:

- The quad's, loads' and LO path's own noise at the IF. At each offset, the output noise is a
  constant plus the RF side's noise times the transfer squared. The slope gives the RF side's
  density at 5 MHz, and what is left, averaged over one LO period, is this part.
- The RF side's noise near 5 MHz, which reaches the IF through the quad's offset term (the LO
  average of the transfer). It is zero for a balanced quad.
- The RF side's noise near the LO and its odd harmonics, translated like the signal. Its density
  at the pins comes from the upper sideband's growth in output noise between rest and the ends of
  the sweep. The aliasing factor n_a = 2 (1 + sum 1/HRRn^2) counts both sidebands and the
  harmonics.

The source's noise is taken at 290 K at the pins. Only the source's noise in the two sidebands of
the fundamental is counted as signal-side noise, so

F = [N_if + N_offset + n_a G^2 (S_rf + S_source)] / (2 G^2 S_source)

which is eq. 5 with every density taken from the simulation.

## Figures

| Figure | Meaning |
|---|---|
| hrr3_db, hrr5_db, hrr7_db | eq. 14 with the RF path's response, dB |
| hrr_min_db | lowest of the three |
| hrr3_vector_db, hrr5_vector_db, hrr7_vector_db | the same along the measured gate waveform, dB |
| gain_db | conversion gain from the RF pins to the IF, differential, dB |
| nf_dsb_db | DSB noise figure estimate, 50 ohm source, 5 MHz IF, dB |
| code | attenuator code that was used |
| lo_amp_mvpp | LO at gp/gn from the transient, differential |
| sweep_mvpp | amplitude of the quad sweep, at which HRR and gain are taken |
| lo_mhz | LO frequency |
| vgs_rest_mv, vgs_shift_mv | the quad's gate-source voltage at rest, and its move from the setting |
| lo_hd3_dbc, lo_hd5_dbc, lo_hd7_dbc | the LO's own harmonics at gp/gn |
| quad_hrr3_db | HRR3 of the quad alone, without LO harmonics or RF path |
| path_hrr3_db | HRR3 from the move of the quad's source drive with the gate offset alone |
| if_drop_mv | DC drop across the IF loads at rest, which follows the quad's current |
| rf_rolloff_db | quad source drive at 7 fLO + 5 MHz against fLO + 5 MHz |
| noise_aliasing | n_a of eq. 6 |
| if_noise_nv | quad, loads and LO path at the IF, nV/sqrt(Hz) |
| rf_noise_nv | RF side's own noise at the pins near the LO, nV/sqrt(Hz) |

## Limits of the model

- HRRn is computed for the tone at n fLO + fIF. The chain's tones are 5 MHz higher for each
  harmonic above the first.
- The RF side's noise near the harmonics is taken at its upper-sideband density, shaped by the
  HRR of each harmonic. Its share is below 1 % at 100 mVpp.
- On the first-cut mixer the model's gain at tt was 0.6 dB above the chain's (+1.9 against
  +1.3 dB), so its noise figure was 0.5 dB below the estimate from the chain's gain.
