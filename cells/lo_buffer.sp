* lo_buffer: LO buffer that drives one Gilbert quad's LO bases (one per channel, I and Q).
* Ports: LOIP LOIN  LO input, 100 ohm differential, AC-coupled inside (no DC current)
*        LOP LON    LO output to the quad bases; non-inverting (LOP follows LOIP), lags 86 deg at 78.5 GHz
*        VLI        input DC (bias: VDD - 0.5 V), the termination's centre
*        VBL        tail gate line (bias: NMOS diode of 100 uA, same L and finger width)
*        VDD VSS
* Budget at tt (2.0 V, 27 C): 7.2 mA (tail = 70 fingers of bias's VBL diode); output DC 0.21 V
* below VDD; 0.22 V at 78.5 GHz a side at the quad bases (0.24 V peak) from 0 dBm per phase.
*
* The load is detuned on purpose. The phase of the LO moves with a load capacitance change dC by
* omega Re(Z) dC, while the swing is |Z| times the pair's 78.5 GHz current (about 5 mA fundamental
* of the 7 mA square wave). A tuned load of R_p = 50 ohm gives 0.25 V but 2 deg per 1.5 fF; so the
* coil is made large (200 pH, its series-R branch only 1/3 of the susceptance) and a 37 fF MIM per
* side is added: the load is mostly capacitive (|Z| about 45 ohm, Re(Z) about 10 ohm) and the
* phase moves 0.43 deg for +1.5 fF on both sides (0.2 deg for one side). The swing then depends on
* the (matched) MIM, less on the quad's device capacitance. The rppd series resistor still sets the
* DC level and keeps the branch's Q low.
.subckt lo_buffer LOIP LOIN LOP LON VLI VBL VDD VSS
* ---- input: AC coupling and 100 ohm differential termination to VLI ----
XCIP LOIP BP cap_cmim w=12u l=12u         ; 216 fF: 9 ohm at 78.5 GHz in series with the 50 ohm port, blocks DC
XCIN LOIN BN cap_cmim w=12u l=12u         ; same as XCIP
XRTP BP VLI VSS rppd w=8u l=1.27u         ; 50 ohm termination (rppd for a low TC); 8 um wide, short
XRTN BN VLI VSS rppd w=8u l=1.27u         ; 50 ohm, the other half of the 100 ohm differential termination
XCLI VLI VSS cap_cmim w=12u l=12u         ; 216 fF: local return for the pair's 2 f_LO base current at the centre tap
* ---- switching pair ----
XQP LON BP TAIL VSS npn13G2 Nx=2          ; Nx=2: fT peaks near 4.6 mA, so the 7 mA half-cycles stay fast; Nx=1 gave 0.18 V only
XQN LOP BN TAIL VSS npn13G2 Nx=2          ; matched to XQP
* ---- loads: rppd series resistor + coil to VDD, and a MIM to ground per side ----
XRLP VDD MP VSS rppd w=10u l=1.54u        ; 47 ohm + coil's 10 ohm: 0.21 V DC drop at 3.6 mA; 10 um wide for current
XRLN VDD MN VSS rppd w=10u l=1.54u        ; same as XRLP
XLP MP LOP coil l=200p                    ; 200 pH, Q 10 at 79 GHz: detuned above the load C (mostly capacitive load, low Re(Z))
XLN MN LON coil l=200p                    ; same as XLP
XCAP LOP VSS cap_cmim w=4u l=4u           ; 24 fF: with the extracted LO wiring, 0.25 V a side at tt and 0.18 V at slow_hot
XCAN LON VSS cap_cmim w=4u l=4u           ; same as XCAP
* ---- tail: NMOS mirror of bias's VBL diode (w=2.5u l=0.5u, 100 uA), 70 fingers ----
XMT TAIL VBLF VSS VSS sg13_lv_nmos w=175u l=0.5u ng=70  ; 7 mA; Vov about 0.15 V so it holds with 0.45 V across it (1.9 V, -40 C)
XRG VBL VBLF VSS rppd w=1u l=3.7u         ; 1 kohm gate resistor: with XCG keeps the 2 f_LO tail ripple off the shared VBL line
XCG VBLF VSS cap_cmim w=11.5u l=11.5u     ; 200 fF; RC 0.2 ns (settled long before the benches' 1 ns)
.ends lo_buffer
