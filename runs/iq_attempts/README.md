# I/Q gain and phase: attempts

Each attempt is the whole circuit in the iq bench (RF -30 dBm at 79 GHz, LO 78.5 GHz, 0 dBm
per phase), untrimmed, with signoff's fixed-seed mismatch samples (`signoff sim
signoff/kazmix.toml iq --corner C --samples N`). Rows iq_gain_mismatch (0.4 dB) and
iq_phase_error (3 deg) take the worst sample.

## 1. Stage 1: 16 transconductor units a side, quad at 1.8 mA

The stage 1 CI run (schematic, 20 samples at each of the five corners, commit d1f00ba):
gain mismatch 0.79 dB worst at slow_hot (tt 0.405, slow_cold 0.75, fast_cold 0.36,
fast_hot 0.26); phase error 3.92 deg worst at fast_hot (tt 3.12, slow_cold 2.95, slow_hot
2.25, fast_cold 3.73). runs/attribution holds the same circuit with mismatch on one block at a
time: the quads (and the LO pairs second) carry the gain mismatch at slow_hot, the IF
common-mode loops' offsets the phase error at fast_hot.

## 2. Stage 2: quad at 1.0 mA, the drawn core extracted

stage2.csv holds the samples that were run on the extracted core with the tail coil at 65 pH
differential (the tail coil and match were retuned once more afterwards, to 54 pH and 14 pH):
tt samples 1-20 and slow_cold 1-17 (a sign-off run stopped for the retune, 1.75 ns settle),
slow_hot 1-8 (`--samples 8`). Worst gain mismatch: 0.39 dB at tt, 0.36 at slow_cold, 0.47 at
slow_hot (sample 4). Worst phase error: 5.04 deg at tt (sample 14), 4.45 at slow_cold, 4.93
at slow_hot. The gain mismatch fell at slow_hot (the LO swing is larger); the phase error
grew, because the quad's smaller current and the bleed pair's negative conductance raise the
tail tank's phase slope (2.3 deg per fF of tail capacitance against 1.0 in stage 1, fast_hot,
scratch copies of the deck with 2 fF added to both I tails), and the IF common-mode loop's
offset grew (13 mV sigma between the I and Q IF levels at fast_hot, operating point over 19
samples, against 9 mV for the stage 1 loop; 10 mV moves the phase by 1.26 deg).

## 3. Phase: less cross-coupling in the bleed pair (not taken)

A 26 fF cross-coupling MIM in place of 38 fF (scratch copy, schematic, fast_hot, nominal)
lowered the tail phase slope from 2.3 to 1.6 deg per fF and cost 1.1 dB of conversion gain at
fast_hot and 0.3 dB at slow_hot. With the stage 2 spread this would still leave about 4 deg
worst, so it was not taken. Larger devices in the IF common-mode loop (four times the area of
its input pair and mirror) cut the I-Q IF level sigma from 13 to 7 mV (operating point, 11
samples) but slow the loop, which the benches' settle and CI's CPU budget can't afford; not
taken.

## 4. Stage 2 in CI

The clean-clone CI run of commit 7cc9797 (extracted core, tail coil 54 pH, match coils
14 pH, 20 samples at each of the five corners): gain mismatch 0.59 dB worst (tt sample 4;
9 of 100 samples over 0.4 dB), phase error 8.8 deg worst (fast_cold sample 4; 35 of 100
over 3 deg). The offsets' sigma stayed under 5.1 mV.

## 5. Gain mismatch: a shared emitter resistor per transconductor (not taken)

runs/attribution/stage2.md finds that in the stage 2 circuit the transconductor units carry
the worst sample, partly through their DC current: one replica sets the base voltage of both
cells, so a cell with more unit area draws more current and has more Gm. A resistor shared by
a cell's 32 emitter resistors (between their common node and ground) degenerates the cell's
total current without touching the RF, because the P and N sides' RF currents cancel there.
It was tried as a what-if on the sign-off's own iq decks (extracted core, KLU, seeds 1-20,
tt and slow_hot): 10 ohm (ideal resistor) under each cell, 78 mV of extra emitter drop at 7.8 mA, and
320 ohm added in series with the bias replica's emitter resistor so that VBG rises by the
same drop. attempt3.csv holds each sample against the sign-off's figures.

| corner | gain mismatch worst, sign-off / shared resistor (dB) | samples over 0.4 dB | phase error worst (deg) | mean I gain (dB) |
|---|---|---|---|---|
| tt | 0.588 / 0.472 (sample 4) | 2 / 2 | 7.47 / 7.45 | 8.10 / 7.93 |
| slow_hot | 0.466 / 0.425 (sample 6) | 2 / 1 | 4.95 / 4.95 | 4.29 / 4.13 |

The worst sample falls by 0.12 dB at tt but still misses 0.4 dB at both corners, the phase
error does not move (it comes from the units' tail capacitance), and the gain falls by 0.15
dB at slow_hot, where the conversion gain has 1.5 dB of margin. Not taken. With stage 1
(section 1), stage 2 (sections 2 and 4) and this one, iq_gain_mismatch has three recorded
attempts; it stays in signoff/pending with its best figure.

## 6. Stage 4: the loops' offset and the transconductors' DC route

runs/attribution/stage4.md splits every device's draw at the nine samples over 0.4 dB of the
stage 3 circuit: the IF common-mode loops carry the whole MOS, resistor and MIM route (0.08-0.15
dB, 0.44 dB at fast_hot sample 18), through an input offset of 12.6 mV sigma (I-Q, LO off, tt)
that moves the quad current; the transconductor units and the quads carry the rest. Two
changes were made at those causes:

- cells/cm_loop.sp: a follower on each IF line (no high-impedance sense node), the source
  average without a divider, an amplifier of 8u/0.5u and 2.6u/0.26u devices, and a slow
  offset servo of 80 um2 devices that steers into VGB and the mirror's diode. I-Q sigma of the
  IF common modes 1.7 mV (tt, LO off, 40 seeds, the loops' devices drawn alone); phase margin
  51.7-75.6 deg over the corners.
- cells/gm_return.sp: each transconductor's 32 emitter resistors return through 10 ohm (1 pF
  across it) of their own, the bias replica through 25 ohm to both nodes. About two thirds of
  the cells' DC current route is gone (0.12 dB at tt sample 4), for 0.03 dB of gain.

attempt4.csv holds every sample of the stage 3 circuit (the sign-off decks of commit 018b828)
and of the stage 4 circuit (`signoff run signoff/kazmix.toml` in the working tree at commit
614a2b0, KLU with a 10 Mohm shunt; the two samples that lost their operating point there, slow_hot
10 and fast_hot 17, have no row). The table gives, at each corner, the worst sample, the count over
0.4 dB and the rms over the samples.

| corner | stage 3: worst (dB) | over 0.4 | rms | stage 4: worst (dB) | over 0.4 | rms |
|---|---|---|---|---|---|---|
| tt | 0.588 (sample 4) | 2 | 0.247 | 0.358 (sample 4) | 0 | 0.161 |
| slow_cold | 0.541 (sample 4) | 2 | 0.229 | 0.335 (sample 4) | 0 | 0.184 |
| slow_hot | 0.466 (sample 4) | 2 | 0.228 | 0.306 (sample 15) | 0 | 0.175 |
| fast_cold | 0.321 (sample 6) | 0 | 0.146 | 0.205 (sample 15) | 0 | 0.113 |
| fast_hot | 0.527 (sample 4) | 3 | 0.262 | 0.301 (sample 4) | 0 | 0.146 |

The row is met at every corner, with 0.04 dB to spare at tt sample 4, where the transconductor
units' area draws still give about 0.35 dB (the AC route: emitter and base resistance that the
kit scales with area, besides the DC current). The final figures of the sign-off are those of
the CI run in README.md. The phase error moves little (7.4 deg worst at fast_cold sample 4):
it stays out of reach, by the route of stage2.md.
