# Both I/Q rows under a size-scaled HBT mismatch

The sign-off draws the kit's npn13G2 mismatch as installed: one area factor per instance,
sigma 10 % whatever its size, which scales every junction capacitance and resistance with it.
The kit's maintainers list that as an open issue ("HBT local mismatch is not Pelgrom-scaled")
and propose separate sigmas per parameter over sqrt(m Nx). This folder records the iq bench of
the stage 4 circuit at tt and fast_cold, 20 samples each, with the HBTs drawn by those sigmas,
beside the sign-off's own figures. It is a record, not a sign-off: the signed-off figures are
those of the kit as installed (README.md, datasheet section 4).

## 1. The size-scaled HBT

A scratch script wrote, for every HBT instance of a deck, a copy of the kit's npn13G2
subcircuit (sg13g2_hbt_mod_mismatch.lib) with its area factor fixed at 1 and ten model
parameters multiplied by 1 + N(0, sigma / sqrt(Nx)), one card per instance. The sigmas, typed
in from the maintainers' proposal in that issue:

| parameter | IS | IBEI | IBEN | CJE | CJC | CJCP | RE | RCX | RBX | TF |
|---|---|---|---|---|---|---|---|---|---|---|
| sigma (%) | 3.8 | 13 | 1 | 1.7 | 1.0 | 2.8 | 5.5 | 1 | 1 | 1 |

The factors were drawn by numpy with seed 1000 + k for sample k. Neither the script nor the
cards are part of the project, and the sign-off never uses them.

## 2. How the runs were made

Each deck is the sign-off's own iq deck of that sample from the clean-clone run of commit
18fe39c (KLU, 1 Gohm shunt, 4.25 ns), with the cm_loop nodes set as the benches of 2f3bd86 set
them (the circuit is the same), its HBTs switched to the cards above. Three decks a sample,
with the group method of runs/attribution/stage4.md (every device keeps its draw):

| deck | mismatch on |
|---|---|
| all | the HBTs (size-scaled) and every other kit device (the kit's own draws) |
| hbt | the HBTs alone (size-scaled) |
| rest | every device but the HBTs |

The kit's own draws of the other devices are those of the sign-off's sample k, shifted by the
HBTs no longer drawing from ngspice's stream, and equal in all three decks. samples.csv holds
every run: the signed gain mismatch (I over Q, dB), the signed phase error (deg) and the IF
offsets.

## 3. Results

The table gives, for each corner and deck, the worst of the 20 samples and the rms over them
of both rows (magnitudes); the sign-off's own figures are those of the CI run of commit
2f3bd86 (kit as installed).

| corner, devices with mismatch | samples | gain mismatch worst (dB) | rms (dB) | phase error worst (deg) | rms (deg) |
|---|---|---|---|---|---|
| tt, kit as installed (sign-off) | 20 | 0.329 (sample 4) | 0.154 | 7.66 (sample 4) | 3.12 |
| tt, every device, HBTs size-scaled | 20 | 0.133 (sample 5) | 0.066 | 0.49 (sample 3) | 0.26 |
| tt, HBTs alone, size-scaled | 20 | 0.132 (sample 13) | 0.060 | 0.38 (sample 3) | 0.20 |
| tt, every device but the HBTs | 20 | 0.050 (sample 20) | 0.023 | 0.31 (sample 11) | 0.16 |
| fast_cold, kit as installed (sign-off) | 20 | 0.196 (sample 15) | 0.108 | 7.45 (sample 4) | 3.05 |
| fast_cold, every device, HBTs size-scaled | 20 | 0.113 (sample 5) | 0.053 | 0.57 (sample 18) | 0.29 |
| fast_cold, HBTs alone, size-scaled | 20 | 0.103 (sample 13) | 0.048 | 0.31 (sample 3) | 0.15 |
| fast_cold, every device but the HBTs | 20 | 0.046 (sample 15) | 0.020 | 0.38 (sample 18) | 0.21 |

Under the size-scaled HBT mismatch both rows are met with margin at both corners: the gain
mismatch reads 0.133 dB worst (0.4 limit) and the phase error 0.57 deg (3 deg limit), against
0.329 dB and 7.66 deg on the kit as installed. Of the summed mean squares of the signed
figures, the HBTs take 0.87 (tt) and 0.85 (fast_cold) of the gain mismatch, the other devices
0.13 and 0.15; of the phase error the HBTs take 0.62 and 0.31, the other devices 0.38 and
0.69. The other devices' route, the IF common-mode loops with their offset servo, stays within
0.05 dB and 0.38 deg. The phase row's miss on the kit as installed is thus the kit's area-scaled
junction capacitance on the tail network, as runs/attribution/stage2.md found; the gain row
is met under either model.

Not run: the other three corners, and any sample count beyond 20.

