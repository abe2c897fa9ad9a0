* ==========================================================================
* bias.sp    bias from the bench reference current
* ==========================================================================
* Every bias is mirrored from IREF (100 uA into the pin), so nothing here needs a start-up
* circuit. VBG sources and sinks: above about 1.3 V Vce avalanche reverses the gm base current.
* VBGO is the replica loop's output and VBG its input: the top level joins them (kazmix.sp), and
* the biasloop bench opens the loop there.
.subckt bias IREF VBGO VBG VBL VLI VREF ERB VDD VSS

* reference copies
* Self-cascoded NMOS: narrow bottom, 5.3 x wider top with the gates tied. The copies hold
* 100 uA within 2 % from 0.6 to 1.9 V, where a plain l=2u copy ran 6 % high at 1.86 V.
XMNIB XI IREF VSS VSS sg13_lv_nmos w=3u l=2u    ; reference bottom; the pin sits near 0.9 V
XMNIT IREF IREF XI VSS sg13_lv_nmos w=16u l=2u  ; reference top: holds the bottom near its edge
XMN1B X1 IREF VSS VSS sg13_lv_nmos w=3u l=2u    ; copy into the PMOS reference diode
XMN1T VBP IREF X1 VSS sg13_lv_nmos w=16u l=2u
XMN2B X2 IREF VSS VSS sg13_lv_nmos w=3u l=2u    ; copy through the VREF string
XMN2T X2C IREF X2 VSS sg13_lv_nmos w=16u l=2u
XMN2C VREF VDD X2C VSS sg13_hv_nmos w=40u l=0.5u ng=4  ; thick-oxide cascode, gate at VDD: takes 0.8 V, as XMN2T alone saw 1.65 V at 2.1 V
XMN3B X3 IREF VSS VSS sg13_lv_nmos w=3u l=2u    ; copy through the VLI level string
XMN3T LB IREF X3 VSS sg13_lv_nmos w=16u l=2u

* PMOS mirror
XMP0 VBP VBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2   ; 100 uA at Vov 0.15 V, so copies work at 0.5 V Vsd
XMP1 VBL VBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2   ; 100 uA into the VBL diode
XMPO VBGO VBP VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16  ; 0.8 mA sourced into VBG: the loop settles where 3.2 x Ic equals it
XMP3 VLI VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6   ; 300 uA pull-up of the VLI follower

* NMOS tail line
XMNL VBL VBL VSS VSS sg13_lv_nmos w=2.5u l=0.5u   ; 100 uA diode; the LO tail is 70 of its fingers
XCBL VBL VSS cap_cmim w=18.3u l=18.3u             ; 0.5 pF: keeps the line quiet between the I and Q buffers

* VBG replica loop
* A replica gm unit whose collector current is halved into an NMOS diode and sunk 6 x from
* VBG: a transconductor of 3 x 6.1 mS into VBG, so the MIMs on VBG set its dominant pole and
* more capacitance only steadies it. The replica's emitter returns to the transconductors' own
* return nodes (gm_return.sp), where about 0.65 of a VBG change comes back through the cells'
* current, so the loop is 2.2-2.7 times slower than the replica alone: about 170 ohm at DC and
* a -3 dB point of 140-200 MHz (operating-point and .ac runs of the stage 4 review).
XQR CR VBG ER VSS npn13G2 Nx=1                    ; replica of one gm unit
XRER ER ERB VSS rppd w=6u l=0.52u                 ; 34 ohm, with gm_return's 25 ohm the unit's 59 ohm emitter resistor, on the units' emitter return
XRX C CR VSS rppd w=2u l=9u                       ; 1.2 kohm: the replica's Vce near the units' (Early effect 0.6 % per 0.1 V)
XMC1 C C VDD VDD sg13_lv_pmos w=12u l=0.3u ng=2   ; collector diode, 0.25 mA; short L puts its pole near 10 GHz
XMC2 N C VDD VDD sg13_lv_pmos w=6u l=0.3u         ; half copy
XMC3 N N VSS VSS sg13_lv_nmos w=3u l=0.5u
XMC4 VBGO N VSS VSS sg13_lv_nmos w=18u l=0.5u ng=6 ; 6 x: sinks 3 x Ic from VBG
XCVBG VBG VSS cap_cmim w=36.5u l=36.5u            ; 2 pF: alone with 1 pF the output peaked 240 ohm near 1.4 GHz

* VLI at VDD - 0.45 V
* An rppd drop, then a PMOS level shift down and a matched follower back up.
XRA VDD A VSS rppd w=2u l=34.5u                   ; 4.5 kohm at 100 uA: the LO pair's peak Vce stays 1.42 V at the cold corners (1.47 at 0.5 V)
XMA LB LB A VDD sg13_lv_pmos w=10u l=0.5u ng=2    ; level shift down by Vsg at 100 uA
XMB BD LB VLI VDD sg13_lv_pmos w=27u l=0.5u ng=4  ; follower, 300 uA less 30 uA of LO base current
XMBD BD BD VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2  ; diode under the follower: takes 0.5 V, as XMB alone saw 1.70 V at 2.1 V
XCVLI VLI VSS cap_cmim w=18.3u l=18.3u            ; 0.5 pF: low impedance for the LO pairs' 2 f_LO base current

* VREF string
* Ten units of the IF load (if_load.sp, 124 ohm) at the copy's 101.6 uA: VREF = VDD - 0.126 V
* and tracks the load's sheet corner.
XR01 VDD R01 VSS rppd w=20u l=9.3u
XR02 R01 R02 VSS rppd w=20u l=9.3u
XR03 R02 R03 VSS rppd w=20u l=9.3u
XR04 R03 R04 VSS rppd w=20u l=9.3u
XR05 R04 R05 VSS rppd w=20u l=9.3u
XR06 R05 R06 VSS rppd w=20u l=9.3u
XR07 R06 R07 VSS rppd w=20u l=9.3u
XR08 R07 R08 VSS rppd w=20u l=9.3u
XR09 R08 R09 VSS rppd w=20u l=9.3u
XR10 R09 VREF VSS rppd w=20u l=9.3u
XCREF VREF VDD cap_cmim w=18.3u l=18.3u           ; 0.5 pF to VDD: VREF follows supply steps as the IF outputs do

* solver start
* The cascode's and the diode's nodes, and the replica loop's, start near their levels: from
* 0 V KLU lost the operating point of the cmloop deck at tt, and of the fault deck with VBG's
* MIM on N (doc/failures.md, 55).
.nodeset v(x2c)=1.0 v(bd)=0.55 v(vbg)=0.9 v(n)=0.64 v(c)=1.2
.ends bias

