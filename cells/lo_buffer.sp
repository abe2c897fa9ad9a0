* ==========================================================================
* lo_buffer.sp    LO buffer driving one quad's bases
* ==========================================================================
* The load is detuned on purpose. The LO phase moves with a load capacitance change dC by
* omega Re(Z) dC, while the swing is |Z| times the pair's fundamental current; a tuned load of
* 50 ohm gave 0.25 V but 2 deg per 1.5 fF. A large coil and a MIM make the load mostly capacitive
* (Re(Z) about 10 ohm), so the phase moves 0.2-0.4 deg per 1.5 fF and the swing follows the
* matched MIM more than the quad's device capacitance. LOP follows LOIP.
.subckt lo_buffer LOIP LOIN LOP LON VLI VBL VDD VSS

* input coupling and termination
XCIP LOIP BP cap_cmim w=12u l=12u   ; 216 fF: 9 ohm at 78.5 GHz against the 50 ohm port; blocks DC
XCIN LOIN BN cap_cmim w=12u l=12u   ; as XCIP
XRTP BP VLI VSS rppd w=8u l=1.27u   ; 50 ohm to VLI, rppd for a low TC
XRTN BN VLI VSS rppd w=8u l=1.27u   ; as XRTP
XCLI VLI VSS cap_cmim w=12u l=12u   ; 216 fF: local return for the pair's 2 f_LO base current

* switching pair
XQP LON BP TAIL VSS npn13G2 Nx=2    ; fT peaks near 4.6 mA, so the 7 mA half-cycles stay fast; Nx=1 gave 0.18 V only
XQN LOP BN TAIL VSS npn13G2 Nx=2    ; as XQP

* loads
XRLP VDD MP VSS rppd w=10u l=1.54u  ; 47 ohm and the coil's 10 ohm: 0.21 V DC drop at 3.6 mA
XRLN VDD MN VSS rppd w=10u l=1.54u  ; as XRLP
XLP MP LOP coil l=200p              ; detuned above the load capacitance: a mostly capacitive load
XLN MN LON coil l=200p              ; as XLP
XCAP LOP VSS cap_cmim w=4u l=4u     ; 24 fF: with the extracted LO wiring, 0.25 V a side at tt and 0.18 V at slow_hot
XCAN LON VSS cap_cmim w=4u l=4u     ; as XCAP

* tail
XMT TAIL VBLF VSS VSS sg13_lv_nmos w=175u l=0.5u ng=70  ; 70 fingers of bias's VBL diode: 7 mA; Vov 0.15 V holds with 0.45 V across it
XRG VBL VBLF VSS rppd w=1u l=3.7u   ; 1 kohm: with XCG keeps the 2 f_LO tail ripple off the shared VBL line
XCG VBLF VSS cap_cmim w=11.5u l=11.5u   ; 200 fF, 0.2 ns: settled within the benches' settle
.ends lo_buffer
