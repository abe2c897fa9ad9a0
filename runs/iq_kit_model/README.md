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

RESULTS
