* ==========================================================================
* rf_match.sp    100 ohm differential input match, 76-81 GHz
* ==========================================================================
* The bases of both transconductors (32 units a side) are resonated by a shunt coil to VBG,
* which also carries their DC. Their own input conductance at 79 GHz and the coil's loss leave
* the base node near 25 ohm a side, so a series MIM and a coil across the pins step it up to
* 100 ohm; the rsil termination is kept light, because a heavier one pulled the fast corners'
* S11 above -8 dB. The match relies on gm.sp's neutralization MIMs, without which the LO state
* moves the input by up to 57 mS a side.
.subckt rf_match RFP RFN BP BN VBG VSS

* step-up
XLD RFP RD coil l=400p q=10 f0=79g    ; 200 ohm across the pins at 79 GHz: the shunt arm of the step-up
XCD RD RFN cap_cmim w=30u l=30u      ; 1.35 pF, -j1.5 ohm: keeps the pins apart at DC
XCP RFP BP cap_cmim w=10u l=10u       ; 160 fF, -j13 ohm: the series arm; blocks DC
XCN RFN BN cap_cmim w=10u l=10u       ; as XCP

* shunt coils to VBG
XLP BP VBG coil l=14p q=10 f0=79g     ; resonates the base node with the extracted core's 60 fF of base wiring
XLN BN VBG coil l=14p q=10 f0=79g     ; as XLP

* termination
XRTP BP VBG VSS rsil w=1u l=200u   ; 1.4 kohm to VBG: 190 ohm read S11 -7.9 dB at fast_cold
XRTN BN VBG VSS rsil w=1u l=200u   ; as XRTP

* VBG return
XCB VBG VSS cap_cmim w=52u l=52u   ; 4.1 pF: 0.5 ohm at 79 GHz, 0.2 ns with the bias block's 50 ohm

* wiring to the base rows
XWP BP VSS cparasitic c=10f   ; estimate until the top level is drawn
XWN BN VSS cparasitic c=10f   ; as XWP
.ends rf_match
