* bleed: dynamic current bleeding pair at the tails of one quad (one per channel, I and Q).
* A cross-coupled sg13_lv_pmos pair, sources at VDD, drains at the tails TP/TN; each gate is
* fed DC from VGB through an rppd resistor and AC-coupled by a MIM from the opposite drain.
* At DC it supplies about half of the transconductor current, so the quad carries 1.8 mA a
* side instead of 4 mA; at 79 GHz its negative conductance cancels part of the tail coil's loss.
* Ports: TP TN  tails (about 0.93 V at tt, LO off)
*        VGB    bleed gate bias from cm_loop (about 0.96 V at tt for 2.2 mA a PMOS)
*        VDD    supply; also the n-well of the PMOS and the body (bn) of the gate resistors,
*               which are drawn over that n-well
* Budget at tt (VDD 2.0 V, 27 C): 2.2 mA a PMOS at Vsd about 1.07 V (Vbe + 0.2);
* dI/dVGB about -6.2 mS a PMOS; gate time constant R_g (C_mim + C_gg) about 0.14 ns (R13: <= 0.2).
* Stability (bleed_margin): differential -gm_p r / 2 about -2.4 mS against about 2 mS of coil
* loss and about 2.3 mS of transconductor collector loss; Re(Y) >= 0.94 mS at every corner.
* VGB for 2.2 mA: 0.96 V tt, 0.79 slow_cold, 0.75 slow_hot, 1.16 fast_cold, 1.16 fast_hot.
.subckt bleed TP TN VGB VDD
* 16u/0.13u in 8 fingers of 2 um: 2.2 mA at Vsg 1.04 V, gm 6.2 mS (gm/Id 2.8 /V,
* tables/pmos_gmid.csv): strong inversion on purpose, so gm_p/2 stays below the coil's loss
* conductance (bleed_margin) while the pair still carries half the tail current; Cdd 8.6 fF,
* Cgg 20 fF, gds 0.48 mS. Minimum L for the least capacitance on the tails.
XM1 TP G1 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
XM2 TN G2 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=8
* Cross-coupling MIMs 5u x 5u = 38 fF: coupling r = C_mim / (C_mim + C_gg) about 0.65, which
* sets the negative conductance (-2.4 mS differential at tt): cw 4u cancels less, cw 8u left
* only 1.2 mS of margin at tt; 5u keeps >= 0.94 mS at fast_cold, the worst corner.
* Drain of one PMOS to the gate of the other.
XC1 TN G1 cap_cmim w=5u l=5u
XC2 TP G2 cap_cmim w=5u l=5u
* Gate resistors rppd 1u x 9u, about 2.4 kohm: R_g (C_mim + C_gg) = 2.36k x 59 fF = 0.14 ns
* (0.12-0.17 ns over corners; R13 <= 0.2 ns, so the gates recover within the benches' 2 ns
* settle when the LO starts); its admittance is 1/30 of the gate's at 79 GHz, so the coupling is not loaded.
XR1 VGB G1 VDD rppd w=1u l=9u
XR2 VGB G2 VDD rppd w=1u l=9u
.ends bleed
