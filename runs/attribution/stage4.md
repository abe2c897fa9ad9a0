# I/Q gain mismatch attribution, stage 4: every device group

stage2.md split the HBT draws only. This page splits every kit device's draw, MOS, resistors
and MIMs included, at each of the nine sign-off samples whose gain mismatch exceeded 0.4 dB in
the stage 3 circuit (commit 018b828: extracted core, quad at 1.0 mA, the stage 3 cm_loop).
stage4.csv holds every run.

## 1. How the runs were made

Each deck is the sign-off's own iq deck of that sample (`signoff sim signoff/kazmix.toml iq
--samples 20`, KLU with the 1 Gohm shunt of that commit, 4.25 ns, read by kazmix.measure's own
iq functions). Every kit device outside the group was switched to a copy of its kit
subcircuit in which each `agauss(a, ...)` and `gauss(a, ...)` is replaced by `(a + 0*agauss(a,
...))`: the copy still takes its draws, so every device keeps the random numbers it has in
the sign-off, and the group alone carries its mismatch. The check: the deck with the 64
transconductor HBTs fixed reproduced stage2.csv's row gm_fixed at tt sample 4 to every printed
digit (-0.1872 dB, 0.803 deg, -1.133 and -3.149 mV), and the deck with every device fixed read
-0.0006 dB and 0.012 deg. Two fast_hot sample 19 decks (cm and lop) lost their operating point
under KLU and were run with the sparse solver. The scripts that write the decks stay outside
the repository.

The groups below are disjoint, and with HBT and non-HBT they cover every kit device:

| group | devices keeping their draw |
|---|---|
| cm | both cm_loop cells (MOS, rppd, MIM) |
| bleed | both bleed pairs (44 extracted PMOS fingers, 4 MIMs, 4 rppd) |
| lo | the LO buffers' MOS tails, rppd and MIMs |
| bias | the bias block's MOS, rppd and MIMs |
| ifload | both IF loads |
| match | rf_match (rsil, MIMs) |
| gmp | the transconductors' 64 emitter rppd and 4 neutralization MIMs |
| tap | the two tail-tap MIMs |
| gmu, quad, lop, biasq | the HBTs: transconductor units, quads, LO pairs, bias replica |
| nonhbt | every device but the HBTs |
| all | every device (the sign-off's deck) |

## 2. Results

The table gives the signed gain mismatch, I gain over Q gain in dB, of each group alone.

| corner | sample | all | nonhbt | cm | bleed | lo | bias | ifload | match | gmp | tap | gmu | quad | lop | biasq |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | -0.588 | -0.106 | -0.121 | 0.007 | -0.001 | -0.001 | 0.002 | -0.001 | 0.006 | -0.001 | -0.403 | -0.081 | 0.000 | -0.001 |
| tt | 19 | -0.477 | -0.114 | -0.112 | 0.003 | -0.001 | -0.001 | 0.004 | -0.001 | -0.013 | -0.001 | -0.245 | -0.119 | -0.001 | -0.001 |
| slow_cold | 4 | -0.541 | -0.089 | -0.108 | 0.007 | 0.005 | -0.000 | 0.002 | -0.002 | 0.014 | -0.002 | -0.330 | -0.117 | -0.001 | -0.002 |
| slow_cold | 19 | -0.468 | -0.098 | -0.077 | 0.001 | -0.002 | 0.003 | 0.001 | -0.002 | -0.026 | -0.002 | -0.201 | -0.156 | -0.006 | -0.003 |
| slow_hot | 4 | -0.466 | -0.095 | -0.114 | 0.008 | -0.003 | -0.000 | 0.003 | -0.000 | 0.012 | -0.000 | -0.265 | -0.113 | 0.019 | -0.000 |
| slow_hot | 19 | -0.451 | -0.136 | -0.124 | 0.003 | -0.001 | -0.000 | 0.004 | -0.000 | -0.020 | -0.000 | -0.160 | -0.165 | 0.014 | -0.000 |
| fast_hot | 4 | -0.527 | -0.097 | -0.101 | 0.008 | -0.001 | -0.000 | 0.003 | 0.000 | -0.004 | 0.000 | -0.356 | -0.077 | 0.001 | 0.000 |
| fast_hot | 18 | -0.433 | -0.446 | -0.440 | 0.001 | -0.000 | 0.000 | 0.000 | 0.000 | -0.011 | -0.000 | -0.067 | 0.086 | -0.004 | 0.000 |
| fast_hot | 19 | -0.462 | -0.131 | -0.145 | 0.006 | -0.001 | -0.000 | 0.004 | 0.000 | 0.004 | 0.000 | -0.216 | -0.116 | 0.001 | 0.000 |

Of the MOS, resistor and MIM route, the IF common-mode loops carry all of it: 0.08-0.15 dB at
eight samples and 0.44 dB at fast_hot sample 18, where they alone exceed the limit. The bleed
pairs, LO buffer passives and tails, bias block, IF loads, match, emitter resistors and taps
each stay within 0.03 dB. The HBTs carry the rest: the transconductor units 0.07-0.40 dB, the
quads 0.08-0.17 dB, the LO pairs and the replica under 0.02 dB.

## 3. The route of the loops

The cm runs read the IF common mode of each channel (if_cm_i_v, if_cm_q_v in stage4.csv). The
loop's input offset moves that channel's IF level, and since the loop holds the IF drop, the
quad current moves by 0.8 % per mV. The gain follows it: 0.011-0.012 dB per mV of I-Q
difference at tt (tt sample 19: 9.7 mV, -0.112 dB) and 0.017 dB per mV at fast_hot (sample 18:
26 mV, -0.440 dB). With only the loops' devices drawn, LO-off operating points at tt over 60
seeds put the I-Q difference of the IF common modes at 12.6 mV sigma. In a copy of the loop
whose sense stage was replaced by a follower on each IF line, its amplifier unchanged, one
device pair drawn at a time (40 seeds) gave the 8u/0.13u input pair 12 mV alone, the
1.3u/0.13u mirror 8 mV and the followers 1 mV: the short devices carry it, through the 2 nm
length sigma that a 0.13 um device feels as 1.5 % of its current.

## 4. What was tried at the cause

Every figure in this section comes from what-if decks of the same samples (extracted core),
each change made with ideal elements or a spliced cell so the HBT draws stay those of the
sign-off; gains are signed I over Q in dB.

| change | tt 4 | tt 19 | slow_cold 4 | fast_hot 4 |
|---|---|---|---|---|
| stage 3 circuit (sign-off) | -0.588 | -0.477 | -0.541 | -0.527 |
| loops without mismatch | -0.469 | -0.369 | -0.430 | |
| 10 ohm under each transconductor (2 pF across it), replica +320 ohm | -0.463 | | | |
| both | -0.342 | -0.290 | | |
| 10 ohm, replica returned to both nodes through 25 ohm (stage 3 loop) | -0.472 | | | -0.383 |
| that, with a loop of larger devices and no servo (7.7 mV sigma) | -0.482 | -0.345 | -0.414 | -0.543 |
| that, with a first offset servo (1.9 mV sigma) | -0.354 | -0.256 | -0.331 | -0.301 |
| as built, sign-off run (magnitude, ../iq_attempts/attempt4.csv) | 0.358 | 0.256 | 0.335 | 0.301 |

The shared resistor removes about two thirds of the transconductors' DC route (0.12 dB at tt
sample 4) and costs 0.03 dB of gain once the replica returns to the same nodes; with a 320 ohm
replica resistor it cost 0.15 dB and slowed the bias loop enough that VGB drifted through the
window. Larger devices in the loop's own amplifier cut its offset but put their capacitance on
the bleed gate node: 32u/0.5u input devices took the phase margin at slow_cold from 53 to 21
deg, and every size that kept 45 deg left 6-9 mV of offset, the draw of sample 4 falling on
the wrong side at fast_hot. A slow servo of large devices outside the fast path, as built
(cells/cm_loop.sp), leaves 1.7 mV sigma with the phase margin of the small amplifier. The
servo as built was swept with a source in series with XM2's gate (LO off, operating points,
the review harness of doc/design_review.rst row G1): over +-20 mV of amplifier offset the IF
common mode stays within -3.8 to +5.1 mV of VREF at the five corners, and within -10 to +7 mV
over +-30 mV, where the amplifier alone would move it 1.4 mV per mV.

## 5. What is left

At these samples the transconductor units' area draws remain, through the Gm that the kit
scales with area beyond the DC current (emitter and base resistance), and the quads' through
the tail network: -0.26 to -0.35 dB at the four worst. As built, the row is met at every
corner, 0.358 dB at tt sample 4 the worst of 100 in the sign-off run above; the CI run's
figures are in README.md and the datasheet.
