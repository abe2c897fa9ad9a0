* gm: pseudo-differential degenerated transconductor of Kazmix (one per channel, I and Q).
* Ports: BP BN  bases (DC = VBG through rf_match's shunt coils, RF from the match)
*        CP CN  collectors, the tails TP/TN of one quad (about 0.9 V at tt)
*        VSS    ground and HBT substrate
* Per side 16 separate npn13G2 Nx=1 units, each with its own rppd emitter resistor (R5: the kit
* draws 10 % area mismatch per instance whatever Nx, so matching comes from many units; never m=),
* and one cross-coupled neutralization MIM from each base to the opposite collector (R12).
* Budget at tt (VDD 2.0 V, 27 C): 0.25 mA a unit, 4.0 mA a side, 8.0 mA a cell; emitter drop
* 14.8 mV; base current 5.1 uA a side. The bias block sets the unit current with a replica of one
* unit: npn13G2 Nx=1 + rppd w=6u l=1.1u (59 ohm). VBG for 0.25 mA a unit (collector 0.9 V):
*   tt 0.834 V, slow_cold 0.901 V, slow_hot 0.755 V, fast_cold 0.884 V, fast_hot 0.730 V.
* Figures at 79 GHz, collectors at 0.9 V AC-grounded, differential drive (bench gm_bench.py):
*   Gm a side 74 mS at -20 deg (tt); slow_cold 77, slow_hot 57, fast_cold 93, fast_hot 67 mS.
*   Input admittance a side 7.6 + j52.0 mS (105 fF) at tt; 12.2 + j57.2 mS at slow_hot.
*   Vce 0.744 V at 1.9 V, -40 C with the tails at 0.76 V (limit 0.6 V).
* Emitter resistor rppd (+170 ppm/K), not rsil (+3100 ppm/K): at slow_hot rsil would add
* +30 % to Re and cost another 0.6 dB of Gm (65.3 mS rppd against 61.0 mS rsil, unneutralized), R3.
* Unit choice: at the same 10 mV drop and 4 mA a side, 16 units give 87 mS, 12 give 81 mS, 8 give
* 71 mS (internal re 28.5 ohm a Nx=1 unit), with 81 / 65 / 47 fF of input capacitance
* (sweep_unit.py); 16 units kept (R5 mismatch, most Gm). Nx=1 at 0.25 mA: about 170 GHz, 0.5 of
* peak fT (tables/npn13g2_ft.csv); least Cbc per unit.

.subckt gm BP BN CP CN VSS
* side P: 16 units, bases on BP, collectors on CP
XQP1 CP BP EP1 VSS npn13G2 Nx=1 ; Nx=1 unit, 0.25 mA: least Cbc/Cje per mA, own mismatch draw (R5)
XRP1 EP1 VSS VSS rppd w=6u l=1.1u ; 59 ohm: 14.8 mV at 0.25 mA (10-25 mV), rppd for low TC (R3)
XQP2 CP BP EP2 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP2 EP2 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP3 CP BP EP3 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP3 EP3 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP4 CP BP EP4 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP4 EP4 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP5 CP BP EP5 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP5 EP5 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP6 CP BP EP6 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP6 EP6 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP7 CP BP EP7 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP7 EP7 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP8 CP BP EP8 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP8 EP8 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP9 CP BP EP9 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP9 EP9 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP10 CP BP EP10 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP10 EP10 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP11 CP BP EP11 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP11 EP11 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP12 CP BP EP12 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP12 EP12 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP13 CP BP EP13 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP13 EP13 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP14 CP BP EP14 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP14 EP14 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP15 CP BP EP15 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP15 EP15 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQP16 CP BP EP16 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRP16 EP16 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
* side N: 16 units, bases on BN, collectors on CN
XQN1 CN BN EN1 VSS npn13G2 Nx=1 ; Nx=1 unit, 0.25 mA: least Cbc/Cje per mA, own mismatch draw (R5)
XRN1 EN1 VSS VSS rppd w=6u l=1.1u ; 59 ohm: 14.8 mV at 0.25 mA (10-25 mV), rppd for low TC (R3)
XQN2 CN BN EN2 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN2 EN2 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN3 CN BN EN3 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN3 EN3 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN4 CN BN EN4 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN4 EN4 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN5 CN BN EN5 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN5 EN5 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN6 CN BN EN6 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN6 EN6 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN7 CN BN EN7 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN7 EN7 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN8 CN BN EN8 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN8 EN8 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN9 CN BN EN9 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN9 EN9 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN10 CN BN EN10 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN10 EN10 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN11 CN BN EN11 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN11 EN11 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN12 CN BN EN12 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN12 EN12 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN13 CN BN EN13 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN13 EN13 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN14 CN BN EN14 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN14 EN14 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN15 CN BN EN15 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN15 EN15 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
XQN16 CN BN EN16 VSS npn13G2 Nx=1 ; unit as XQP1: Nx=1, 0.25 mA
XRN16 EN16 VSS VSS rppd w=6u l=1.1u ; as XRP1: own 59 ohm rppd
* Cross-coupled neutralization (R12): a MIM from each base to the opposite collector carries
* the opposite-phase current of the 16 units' Cbc (1.8 fF a unit, 28.9 fF a side, Y12 bench).
* Without it the tail voltage (quad emitters, about 30 ohm at 79 GHz, lagging) multiplies Cbc:
* the input of two cells goes from 15+j76 mS a side (collectors grounded) to 38-72+j96-150 mS
* with a quad stand-in (LO off or at a peak, tail coil 40-80 pH); with it 15-21+j97-104 mS.
XNP BP CN cap_cmim w=4.3u l=4.3u ; 28.4 fF = side Cbc at 79 GHz: Im(Y12 diff) = 0 (y12n.py)
XNN BN CP cap_cmim w=4.3u l=4.3u ; same, other side
.ends gm
