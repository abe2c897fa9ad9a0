* bias: Kazmix bias block. Every bias is mirrored from the bench reference current IREF (100 uA
* into the pin, pin at about 0.9 V); no self-biased loop, so no start-up circuit.
* Ports:
*   IREF  reference current in (100 uA)
*   VBG   base bias of the transconductors (gm units), via the rf_match termination resistors;
*         sources and sinks (avalanche reverses the gm base current above 1.3 V Vce, R4)
*   VBL   gate line of the NMOS tails (LO buffers 7 mA each = 70 x this diode, cm_loop tails)
*   VLI   LO inputs' DC, VDD - 0.5 V (loaded by LO-pair base currents through 50 ohm)
*   VREF  IF common-mode target, VDD - 0.130 V: IREF copy x 1.275 kohm (rppd of the IF load's width)
*   VDD VSS
* Budget at tt (2.0 V, 27 C): 1.91 mA from VDD (VBG: replica 0.25 + mirror 0.125 + output 0.8;
* VBP reference 0.1, VBL 0.1, VLI 0.1 + 0.3, VREF 0.1), plus IREF itself into the pin.
*
* VBG: a replica of one gm unit (npn13G2 Nx=1 + rppd w=6u l=1.1u, as in gm.sp) inside a
* current-mode loop. The replica's collector current goes through a PMOS diode (MC1), is halved
* (MC2) into an NMOS diode (MC3) and multiplied by 6 (MC4), so MC4 sinks 3 x Ic from VBG; MPO
* sources a fixed 8 x IREF = 0.8 mA into VBG (7.5 x, less the mirrors' Vds error). The loop settles
* where Ic = 0.25 mA. It is a transconductor into VBG (loop Gm = 3 x 6.1 mS), so the MIM on VBG
* (CVBG 2 pF here plus the match's 2-5 pF) is the dominant pole: more capacitance only makes it
* more stable. Output impedance 1/(3 gm_eff) = about 60 ohm at DC, the MIMs' above; it sources up
* to 0.8 mA and sinks well over 1 mA. A DC load I_L sourced from VBG (64 gm bases, about 20 uA)
* lowers the replica current by I_L / 3; at tt the replica carries 248 uA, a gm unit 245 uA.
.subckt bias IREF VBG VBL VLI VREF VDD VSS
* ---- reference: IREF into a self-cascoded NMOS diode (narrow bottom, 5 x wider top, gates tied):
* the copies hold 100 uA within 2 % from 0.6 to 1.9 V (a plain l=2u copy was 6 % high at 1.86 V) ----
XMNIB XI IREF VSS VSS sg13_lv_nmos w=3u l=2u     ; reference bottom; pin sits at about 0.9 V
XMNIT IREF IREF XI VSS sg13_lv_nmos w=16u l=2u   ; reference top, 5.3 x wider: holds the bottom near its edge, shields it
XMN1B X1 IREF VSS VSS sg13_lv_nmos w=3u l=2u     ; copy 1 bottom: 100 uA into the PMOS reference diode
XMN1T VBP IREF X1 VSS sg13_lv_nmos w=16u l=2u    ; copy 1 top
XMN2B X2 IREF VSS VSS sg13_lv_nmos w=3u l=2u     ; copy 2 bottom: 100 uA through the VREF resistor string
XMN2T VREF IREF X2 VSS sg13_lv_nmos w=16u l=2u   ; copy 2 top (Vds 1.9 V: +1.5 %)
XMN3B X3 IREF VSS VSS sg13_lv_nmos w=3u l=2u     ; copy 3 bottom: 100 uA through the VLI level string
XMN3T LB IREF X3 VSS sg13_lv_nmos w=16u l=2u     ; copy 3 top
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2  ; PMOS reference diode, 100 uA, Vov about 0.15 V so copies work at 0.5 V Vsd
XMP1 VBL VBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2  ; 100 uA into the VBL diode
XMPO VBG VBP VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 ; 8 x IREF = 0.8 mA sourced into VBG (loop sets 3 x Ic = this)
XMP3 VLI VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6  ; 300 uA pull-up of the VLI follower (0.5 V Vsd)
* ---- VBL: NMOS diode, same L and finger as the tails: LO tail = 70 fingers of it ----
XMNL VBL VBL VSS VSS sg13_lv_nmos w=2.5u l=0.5u      ; 100 uA diode; LO buffer tail w=175u (70 x) gives 7 mA
XCBL VBL VSS cap_cmim w=18.3u l=18.3u                ; 0.5 pF: keeps the gate line quiet between I and Q buffers
* ---- VBG: replica gm unit in a current-mode loop ----
XQR CR VBG ER VSS npn13G2 Nx=1                       ; replica of one gm unit (gm.sp: Nx=1 + rppd w=6u l=1.1u)
XRER ER VSS VSS rppd w=6u l=1.1u                      ; replica emitter resistor, as gm.sp's unit (59 ohm, 15 mV at 0.25 mA)
XRX C CR VSS rppd w=2u l=9u                           ; 1.2 kohm: drops 0.3 V so the replica's Vce (0.8-1.2 V) is near the gm units' (Early effect 0.6 %/0.1 V)
XMC1 C C VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2       ; replica collector diode, 0.25 mA; short L keeps its pole near 10 GHz
XMC2 N C VDD VDD sg13_lv_pmos w=6u l=0.3u             ; half copy, 0.125 mA
XMC3 N N VSS VSS sg13_lv_nmos w=3u l=0.5u             ; NMOS diode of the copy
XMC4 VBG N VSS VSS sg13_lv_nmos w=18u l=0.5u ng=6     ; 6 x: sinks 3 x Ic from VBG (loop gain factor k = 3)
XCVBG VBG VSS cap_cmim w=36.5u l=36.5u                ; 2 pF: dominant pole of the VBG loop; with the match's 2-5 pF Zout is flat, alone it peaks 2x near 1 GHz
* ---- VLI = VDD - 0.5 V: rppd drop, then a matched PMOS level shift down and a follower back up ----
XRA VDD A VSS rppd w=2u l=38.3u                       ; 5 kohm x 100 uA = 0.5 V (0.45-0.55 V over res corners)
XMA LB LB A VDD sg13_lv_pmos w=10u l=0.5u ng=2        ; level shift down by Vsg at 100 uA
XMB VSS LB VLI VDD sg13_lv_pmos w=27u l=0.5u ng=4     ; source follower, 300 uA less 30 uA of LO base current; 1/gm about 200 ohm
XCVLI VLI VSS cap_cmim w=18.3u l=18.3u                ; 0.5 pF: low impedance for the LO pairs' 2 f_LO base currents
* ---- VREF = VDD - 101.6 uA x (17 IF-load units, w=20u l=5.27u, 72 ohm each, + one of 51 ohm) = VDD - 0.130 V ----
XR01 VDD R01 VSS rppd w=20u l=5.27u   ; 18 units of the IF load, same width and kind: VREF tracks its corner
XR02 R01 R02 VSS rppd w=20u l=5.27u   ; unit 2
XR03 R02 R03 VSS rppd w=20u l=5.27u   ; unit 3
XR04 R03 R04 VSS rppd w=20u l=5.27u   ; unit 4
XR05 R04 R05 VSS rppd w=20u l=5.27u   ; unit 5
XR06 R05 R06 VSS rppd w=20u l=5.27u   ; unit 6
XR07 R06 R07 VSS rppd w=20u l=5.27u   ; unit 7
XR08 R07 R08 VSS rppd w=20u l=5.27u   ; unit 8
XR09 R08 R09 VSS rppd w=20u l=5.27u   ; unit 9
XR10 R09 R10 VSS rppd w=20u l=5.27u   ; unit 10
XR11 R10 R11 VSS rppd w=20u l=5.27u   ; unit 11
XR12 R11 R12 VSS rppd w=20u l=5.27u   ; unit 12
XR13 R12 R13 VSS rppd w=20u l=5.27u   ; unit 13
XR14 R13 R14 VSS rppd w=20u l=5.27u   ; unit 14
XR15 R14 R15 VSS rppd w=20u l=5.27u   ; unit 15
XR16 R15 R16 VSS rppd w=20u l=5.27u   ; unit 16
XR17 R16 R17 VSS rppd w=20u l=5.27u   ; unit 17
XR18 R17 VREF VSS rppd w=20u l=3.65u  ; unit 18, shortened to 51 ohm: trims out the copy's +1.6 % (Vds 1.87 V), so VREF drop = 0.130 V
XCREF VREF VDD cap_cmim w=18.3u l=18.3u  ; 0.5 pF to VDD: VREF follows VDD steps as the IF outputs do
.ends bias
