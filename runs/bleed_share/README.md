# Bleed share: attempts

The stretch row bleed_share asks for 0.4 to 0.6 of the transconductor current from the bleed
PMOS pair (headroom bench). The IF common-mode loop holds the IF drop at VREF's 0.126 V, so
the quad current a side is 0.126 V over the IF load R_L and the share is 1 - I_q / I_gm with
I_gm about 4 mA a side. A share of 0.6 or less needs I_q of 1.6 mA or more, so R_L of 79 ohm
or less; the gain falls with R_L, and the conversion gain at slow_hot has 1.5 dB of margin
(4.52 dB against 3, CI run of commit 9c17f53).

## 1. Stage 1: IF load 72 ohm, quad at 1.8 mA

Share about 0.5 (met). The conversion gain at slow_hot was -0.04 dB on the schematic, against
3 dB (stage 1 CI run, doc/failures.md 18 and 19): the IF load was one of the three parts of
that loss.

## 2. Stage 2: IF load 1.5 times (quad 1.2 mA), then 124 ohm (quad 1.0 mA)

The 1.5 times load gave 2.5 dB more at slow_hot and a share of 0.70 (what-if copies,
doc/failures.md 18); the signed-off circuit has 124 ohm, a share of 0.74-0.76 over the corners
and 4.52 dB at slow_hot (CI run of commit 9c17f53, extracted core).

## 3. IF load 78 ohm on the stage 2 circuit (not taken)

A scratch copy of the project with both IF load resistors at l = 5.81 um in place of 9.3 um
(78 ohm), run with `signoff sim signoff/kazmix.toml conversion headroom --corner slow_hot`
(extracted core, values in slow_hot_78ohm.csv): share 0.615, IF drop 0.133 V, and a
conversion gain of 1.65 dB at slow_hot, 2.87 dB less than the circuit as built and 1.35 dB
under the row conversion_gain. Even at the if_drop limit of 0.15 V, R_L = 94 ohm for 1.6 mA
would cost about 2.4 dB there. A share in the row's range and the gain at slow_hot exclude each
other in this architecture with the quad biased by the IF drop; the best figure stays 0.74 at
tt (0.70-0.76 over the corners).
