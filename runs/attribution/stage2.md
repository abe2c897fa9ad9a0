# I/Q mismatch attribution, stage 2 circuit

The stage 1 attribution (README.md beside this file) was made on the schematic of commit
d1f00ba. This page holds a smaller set of runs on the stage 2 circuit as signed off (commit
c53f5e4: extracted core, quad at 1.0 mA, tail coil 54 pH) at the worst mismatch sample of
both iq rows, sample 4, at tt (gain mismatch 0.59 dB, phase error 7.5 deg) and fast_cold
(phase error 8.8 deg). stage2.csv holds every figure.

## 1. How the runs were made

Each deck is signoff's own iq deck of that sample (`signoff sim signoff/kazmix.toml iq`, KLU
solver) with one group of HBTs switched to a copy of the kit's npn13G2 subcircuit whose area
is `1 + 0*agauss(1, 0.1, ...)`. The copy still takes its draw, so every other device keeps
its own; an operating-point copy printed the areas of one transconductor unit, one quad
device and one LO pair device in each deck, and they equal the all-on deck's except in the
fixed group. The groups are the 64 transconductor units (gm), the 8 quad devices (quad), the
4 LO pair devices (lo_pair) and every HBT (hbt, with the bias replica). Runs are 4.25 ns, read
by kazmix.measure's own iq functions. MOS, resistor and MIM draws were not split.

## 2. Results

The table gives the signed figures, I gain over Q gain and the Q phase against I (90 deg is
ideal).

| deck | tt: gain I/Q (dB) | tt: phase (deg) | fast_cold: gain I/Q (dB) | fast_cold: phase (deg) |
|---|---|---|---|---|
| all on (sign-off) | -0.588 | -97.47 | -0.284 | -98.85 |
| quads fixed | -0.507 | -96.99 | -0.215 | -98.20 |
| LO pairs fixed | -0.588 | -97.05 | | |
| quads and LO pairs fixed | -0.506 | -96.61 | | |
| transconductor units fixed | -0.187 | -90.80 | -0.185 | -91.98 |
| every HBT fixed | -0.106 | -89.92 | -0.117 | -91.14 |

In the stage 2 circuit the transconductor units carry both rows at this sample: removing
their area draws takes the tt gain mismatch from 0.59 to 0.19 dB and the phase error from 7.5
to 0.8 deg, and the fast_cold phase error from 8.8 to 2.0 deg. The quads and LO pairs, which
carried the stage 1 gain mismatch at slow_hot, move it by 0.08 dB here.

## 3. The route

Two what-ifs on the deck with the transconductor units fixed, at tt, tell the routes apart:

- 1 fF added from each Q tail to ground moves the phase by -1.85 deg and the gain by 0.007
  dB. In sample 4 the unit areas summed over each tail are -0.37 and -0.06 (I) and +0.60 and
  +0.80 (Q) above nominal, so the Q tails carry about 0.9 units more area than the I tails.
  The 6.7 deg that the units' draws give then needs about 4 fF per unit of area, close to a
  unit's collector-side junction capacitance in the kit's model card (3.4 fF at zero bias).
  The phase error is the tail network's phase slope acting on the units' collector
  capacitance.
- A DC current of 65 or 130 uA drawn from each Q tail, which the IF common-mode loop hands to
  the Q bleed pair as it does a Q cell with more unit area, moves the phase by 0.06 deg and
  the gain by 0.02 dB. The stage 1 route (cell current, bleed gate bias, tail operating
  point) is not what carries it now.

The gain mismatch follows the cells' DC currents: the Q cell draws 4.0 % more than the I cell
in sample 4 (8.07 against 7.76 mA), since one replica sets VBG for both and a unit with more
area draws more current through its 59 ohm emitter resistor; at gm/(1 + gm Re) that is about
2.6 % of Gm, or 0.22 dB of the 0.40 dB that the units give. runs/iq_attempts section 5 tries
to take that part out.

Not run: the other samples and corners, MOS, resistor and MIM groups, and a split of the
units' capacitance from their current (a subcircuit that scales the current alone takes a
second draw, so its samples differ).
