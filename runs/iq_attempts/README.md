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
