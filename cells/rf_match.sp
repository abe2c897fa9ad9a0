* ==========================================================================
* rf_match.sp    100 ohm differential input match, 76-81 GHz
* ==========================================================================
* The bases of both transconductors (32 units a side) are resonated by a shunt coil to VBG,
* which also carries their DC. The real part comes from the transconductors' own input
* conductance at 79 GHz (about 15 mS a side), the coil's loss and a light rsil termination; a
* 50 ohm termination a side read S11 -7.6 dB because the bases already load the node. The match
* relies on gm.sp's neutralization MIMs, without which the LO state moves the input by up to
* 57 mS a side.
.subckt rf_match RFP RFN BP BN VBG VSS

* coupling
XCP RFP BP cap_cmim w=20u l=20u   ; 603 fF: -j3.3 ohm at 79 GHz, blocks DC, little step-up
XCN RFN BN cap_cmim w=20u l=20u   ; as XCP

* shunt coils to VBG
XLP BP VBG coil l=17.5p q=10 f0=79g   ; resonates about 230 fF a side near 80 GHz, so the slow and fast corners straddle the band
XLN BN VBG coil l=17.5p q=10 f0=79g   ; as XLP

* termination
XRTP BP VBG VSS rsil w=1u l=26u   ; about 190 ohm to VBG: a floor under Re(Yin); costs 0.05 dB of gain
XRTN BN VBG VSS rsil w=1u l=26u   ; as XRTP

* VBG return
XCB VBG VSS cap_cmim w=52u l=52u   ; 4.1 pF: 0.5 ohm at 79 GHz, 0.2 ns with the bias block's 50 ohm

* wiring to the base rows
XWP BP VSS cparasitic c=10f   ; estimate until the top level is drawn
XWN BN VSS cparasitic c=10f   ; as XWP
.ends rf_match
