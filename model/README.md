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
with the schematic core and about 18 s with the extracted core.

## Inputs

The run has five steps.

| Step | Analysis | Gives |
|---|---|---|
| Code search | .ac at 200 MHz, binary search over the attenuator code | the code whose gate amplitude is nearest 100 mVpp |
| LO transient | 55 ns at that code, five LO periods kept after 30 ns | A_LO and the LO's own 3rd, 5th and 7th harmonics at gp/gn |
| RF path | .ac at rest at 5, 205, 605, 1005 and 1405 MHz | the quad source drive v(xp,xn) against the RF pins |
| Quad sweep | 11 DC gate offsets at A_LO cos(k pi/10), each with .ac and .noise at 5 MHz | RF-to-IF transfer against the gate offset, IF noise |
| Upper sideband | .ac and .noise at 205 MHz at both ends and at rest | the RF side's own noise referred to the pins |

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

The transfer is taken at the IF with the quad static. The blocker at the nth harmonic and the
wanted tone reach the quad's sources with the RF path's gain at their own frequencies, so HRRn
is scaled by the ratio of v(xp,xn) at n fLO + fIF to that at fLO + fIF. This includes the RF
roll-off (rf_rolloff_db) in HRR7, as the chain's figures do.

## Gain

The gain is the IF amplitude for a unit tone at the RF pins: the eq. 10 sum for n = 1, which is
a(1,1) A_LO / 2 with its higher odd terms, times the RF path's gain at 205 MHz over its gain at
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
| gain_db | conversion gain from the RF pins to the IF, differential, dB |
| nf_dsb_db | DSB noise figure estimate, 50 ohm source, 5 MHz IF, dB |
| code | attenuator code that was used |
| lo_amp_mvpp | LO at gp/gn from the transient, differential |
| lo_hd3_dbc, lo_hd5_dbc, lo_hd7_dbc | the LO's own harmonics at gp/gn |
| quad_hrr3_db | HRR3 of the quad alone, without LO harmonics or RF path |
| if_drop_mv | DC drop across the IF loads at rest, which follows the quad's current |
| rf_rolloff_db | quad source drive at 1405 MHz against 205 MHz |
| noise_aliasing | n_a of eq. 6 |
| if_noise_nv | quad, loads and LO path at the IF, nV/sqrt(Hz) |
| rf_noise_nv | RF side's own noise at the pins near the LO, nV/sqrt(Hz) |

## Limits of the model

- The LO runs at 200 MHz, as benches/include/phases.inc sets it. Sweeps of fLO need another set
  of phase sources.
- HRRn is computed for the tone at n fLO + fIF. The chain's tones are 5 MHz higher for each
  harmonic above the first.
- The RF side's noise near the harmonics is taken at its upper-sideband density, shaped by the
  HRR of each harmonic. Its share is below 1 % at 100 mVpp.
- On the first-cut mixer the model's gain at tt was 0.6 dB above the chain's (+1.9 against
  +1.3 dB), so its noise figure was 0.5 dB below the estimate from the chain's gain.
