* rf_match: 100 ohm differential input match of Kazmix, 76-81 GHz.
* Ports: RFP RFN  RF input, 100 ohm differential, AC-coupled here (no DC path to the pins)
*        BP BN    bases of both transconductors (gm I and gm Q in parallel: 32 units a side)
*        VBG      base bias from the bias block (DC only; about 50 ohm source); RF ground here
*        VSS      ground
* Topology per side: series MIM (AC coupling) -> base node; shunt coil from the base to VBG
* resonates the base capacitance (two neutralized gm cells 210 fF + 10 fF wire a side) and feeds
* the base DC (coil loss 0.9 ohm: 10 uA base current drops 10 uV, so VBG reaches the bases).
* The real part comes from the transconductors' own input resistance at 79 GHz (rb and emitter
* degeneration: 15 mS a side for two cells), the coil loss (11 mS) and the resistive
* termination, an rsil of about 190 ohm a side to VBG (5 mS): the base node is about 33 ohm a
* side. The termination is kept light: 50 ohm a side read S11 -7.6 dB in the block sweeps,
* 200 ohm -10.8 dB; in the whole circuit it costs 0.05 dB of conversion gain at tt.
* Budget at tt (block sweeps before the termination was fitted): no DC current; S11 <= -11.4 dB over 76-81 GHz with the gm collectors
* AC-grounded or loaded by a quad stand-in (LO off, or frozen at an LO peak); port-to-base
* transfer -0.3 to +0.3 dB. Corners (same benches): worst S11 over 76-81 GHz -7.1 dB at slow_hot
* with the collectors grounded (-8.3 dB quad-loaded; MIM and HBT wcs move the tuning to 75 GHz),
* -9.3 slow_cold, -8.6 fast_cold (tuning at 82-83 GHz), -10.0 fast_hot; transfer -0.6 to +0.6 dB.
* Relies on gm's neutralization MIMs: without them the LO state and the tail load move the
* input by 23-57 mS real and 20-75 mS imaginary a side, more than this match can absorb.

.subckt rf_match RFP RFN BP BN VBG VSS
XCP RFP BP cap_cmim w=20u l=20u ; 603 fF AC coupling: -j3.3 ohm at 79 GHz, small step-up, transfer near 0 dB
XCN RFN BN cap_cmim w=20u l=20u ; same, N side
XLP BP VBG coil l=19p q=10 f0=79g ; resonates 220 fF a side at 79 GHz with the coupling MIM (swept 16-23 pH)
XLN BN VBG coil l=19p q=10 f0=79g ; same, N side
XRTP BP VBG VSS rsil w=1u l=26u ; resistive termination, about 190 ohm to VBG (RF ground): sets a floor under Re(Yin)
XRTN BN VBG VSS rsil w=1u l=26u ; same, N side
XCB VBG VSS cap_cmim w=52u l=52u ; 4.1 pF RF ground of VBG: 0.5 ohm at 79 GHz, 0.2 ns with the bias block's 50 ohm
* Wire loads: about 10 fF a side of routing to the 32 bases; a layout replaces these.
XWP BP VSS cparasitic c=10f ; wire to the base rows, P side (layout replaces it)
XWN BN VSS cparasitic c=10f ; wire to the base rows, N side (layout replaces it)
.ends rf_match
