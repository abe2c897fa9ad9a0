* ==========================================================================
* bleed.sp    cross-coupled PMOS bleed pair at the quad tails
* ==========================================================================
.subckt bleed TP TN VGB VDD

* pair
* 22u/0.13u in 11 fingers, 3 mA a device at Vsg 0.94-1.15 V, so the quad keeps 1.0 mA of the
* 4 mA side current. Strong inversion keeps gm_p/2 under the tail coil's loss, as the bleed
* bench checks. Minimum L for the least tail capacitance.
XM1 TP G1 VDD VDD sg13_lv_pmos w=22u l=0.13u ng=11
XM2 TN G2 VDD VDD sg13_lv_pmos w=22u l=0.13u ng=11

* cross-coupling, drain to opposite gate
XC1 TN G1 cap_cmim w=5u l=5u   ; 38 fF: coupling about 0.6 of the drain swing onto the gate
XC2 TP G2 cap_cmim w=5u l=5u   ; as XC1

* gate feed from the cm loop
* 2.4 kohm x (38 fF + Cgg) about 0.15 ns: the gates follow the LO's turn-on within the settle,
* and the feed loads the coupling by 1/30 at 79 GHz. The body is VDD: drawn over the n-well.
XR1 VGB G1 VDD rppd w=1u l=9u
XR2 VGB G2 VDD rppd w=1u l=9u
.ends bleed
