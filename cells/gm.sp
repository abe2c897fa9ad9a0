* ==========================================================================
* gm.sp    degenerated pseudo-differential transconductor
* ==========================================================================
* Sixteen separate Nx=1 units a side, each with its own emitter resistor: the kit draws its area
* mismatch per instance whatever Nx, so matching comes from many units. Never use m= here.
* The bias block's replica is one unit (bias.sp). rppd rather than rsil in the emitters: rsil's
* +3100 ppm/K would cost another 0.6 dB of Gm at slow_hot. The emitter resistors return to EC,
* which gm_return.sp takes to ground through a resistor of the cell's own (DC degeneration).
.subckt gm BP BN CP CN EC VSS

* side P
XQP1 CP BP EP1 VSS npn13G2 Nx=1   ; 0.25 mA: 16 units gave 87 mS a side where 8 gave 71 mS at the same drop
XRP1 EP1 EC VSS rppd w=6u l=1.1u ; 59 ohm, 15 mV at 0.25 mA
XQP2 CP BP EP2 VSS npn13G2 Nx=1
XRP2 EP2 EC VSS rppd w=6u l=1.1u
XQP3 CP BP EP3 VSS npn13G2 Nx=1
XRP3 EP3 EC VSS rppd w=6u l=1.1u
XQP4 CP BP EP4 VSS npn13G2 Nx=1
XRP4 EP4 EC VSS rppd w=6u l=1.1u
XQP5 CP BP EP5 VSS npn13G2 Nx=1
XRP5 EP5 EC VSS rppd w=6u l=1.1u
XQP6 CP BP EP6 VSS npn13G2 Nx=1
XRP6 EP6 EC VSS rppd w=6u l=1.1u
XQP7 CP BP EP7 VSS npn13G2 Nx=1
XRP7 EP7 EC VSS rppd w=6u l=1.1u
XQP8 CP BP EP8 VSS npn13G2 Nx=1
XRP8 EP8 EC VSS rppd w=6u l=1.1u
XQP9 CP BP EP9 VSS npn13G2 Nx=1
XRP9 EP9 EC VSS rppd w=6u l=1.1u
XQP10 CP BP EP10 VSS npn13G2 Nx=1
XRP10 EP10 EC VSS rppd w=6u l=1.1u
XQP11 CP BP EP11 VSS npn13G2 Nx=1
XRP11 EP11 EC VSS rppd w=6u l=1.1u
XQP12 CP BP EP12 VSS npn13G2 Nx=1
XRP12 EP12 EC VSS rppd w=6u l=1.1u
XQP13 CP BP EP13 VSS npn13G2 Nx=1
XRP13 EP13 EC VSS rppd w=6u l=1.1u
XQP14 CP BP EP14 VSS npn13G2 Nx=1
XRP14 EP14 EC VSS rppd w=6u l=1.1u
XQP15 CP BP EP15 VSS npn13G2 Nx=1
XRP15 EP15 EC VSS rppd w=6u l=1.1u
XQP16 CP BP EP16 VSS npn13G2 Nx=1
XRP16 EP16 EC VSS rppd w=6u l=1.1u

* side N
XQN1 CN BN EN1 VSS npn13G2 Nx=1
XRN1 EN1 EC VSS rppd w=6u l=1.1u
XQN2 CN BN EN2 VSS npn13G2 Nx=1
XRN2 EN2 EC VSS rppd w=6u l=1.1u
XQN3 CN BN EN3 VSS npn13G2 Nx=1
XRN3 EN3 EC VSS rppd w=6u l=1.1u
XQN4 CN BN EN4 VSS npn13G2 Nx=1
XRN4 EN4 EC VSS rppd w=6u l=1.1u
XQN5 CN BN EN5 VSS npn13G2 Nx=1
XRN5 EN5 EC VSS rppd w=6u l=1.1u
XQN6 CN BN EN6 VSS npn13G2 Nx=1
XRN6 EN6 EC VSS rppd w=6u l=1.1u
XQN7 CN BN EN7 VSS npn13G2 Nx=1
XRN7 EN7 EC VSS rppd w=6u l=1.1u
XQN8 CN BN EN8 VSS npn13G2 Nx=1
XRN8 EN8 EC VSS rppd w=6u l=1.1u
XQN9 CN BN EN9 VSS npn13G2 Nx=1
XRN9 EN9 EC VSS rppd w=6u l=1.1u
XQN10 CN BN EN10 VSS npn13G2 Nx=1
XRN10 EN10 EC VSS rppd w=6u l=1.1u
XQN11 CN BN EN11 VSS npn13G2 Nx=1
XRN11 EN11 EC VSS rppd w=6u l=1.1u
XQN12 CN BN EN12 VSS npn13G2 Nx=1
XRN12 EN12 EC VSS rppd w=6u l=1.1u
XQN13 CN BN EN13 VSS npn13G2 Nx=1
XRN13 EN13 EC VSS rppd w=6u l=1.1u
XQN14 CN BN EN14 VSS npn13G2 Nx=1
XRN14 EN14 EC VSS rppd w=6u l=1.1u
XQN15 CN BN EN15 VSS npn13G2 Nx=1
XRN15 EN15 EC VSS rppd w=6u l=1.1u
XQN16 CN BN EN16 VSS npn13G2 Nx=1
XRN16 EN16 EC VSS rppd w=6u l=1.1u

* neutralization
* The tail voltage lags at 79 GHz and multiplies Cbc: without these the input of two cells moved
* from 15 to 38-72 mS a side with the LO state.
XNP BP CN cap_cmim w=4.3u l=4.3u   ; 28.4 fF, the side's Cbc: Im(Y12) of the pair is zero at 79 GHz
XNN BN CP cap_cmim w=4.3u l=4.3u   ; as XNP
.ends gm
