* ==========================================================================
* cm_loop.sp    IF common-mode loop driving the bleed gates
* ==========================================================================
* With the IF common mode below VREF (drop too large), VGB falls, and the bleed PMOS carry more
* of the transconductor current and the quad less. The loop's input offset moves that channel's
* quad current, 0.8 % per mV, and with it its gain by 0.012-0.019 dB per mV. The amplifier that
* drives VGB must stay small to settle within 1.25 ns of the LO turning on, so a slow servo of
* large devices, which no fast node sees, holds the IF common mode to VREF at DC.
.subckt cm_loop IFP IFN VREF VGB VBL VDD VSS

* common-mode sense
* A follower on each IF line and the average of their sources: no high-impedance sense node,
* whose RC would leave a slow tail after the LO turns on. VREF has two followers likewise.
XMSP VDD IFP FP VSS sg13_lv_nmos w=20u l=1u ng=4   ; 300 uA; 20 um2 for 0.9 mV of threshold sigma
XMSN VDD IFN FN VSS sg13_lv_nmos w=20u l=1u ng=4   ; matched to XMSP
XMR1 VDD VREF FR1 VSS sg13_lv_nmos w=20u l=1u ng=4 ; matched to XMSP
XMR2 VDD VREF FR2 VSS sg13_lv_nmos w=20u l=1u ng=4 ; matched to XMSP

* level divider
* rppd in place of mirror sinks: a wide rppd matches to 0.1 %, a 3.75 um2 sink copy to 2 %.
* A sits at 0.82 of the followers' sources, so XM2 keeps 0.5 V across it at 1.9 V, -40 C.
XRAP FP A VSS rppd w=8u l=22.8u    ; 0.76 kohm, half of the divider's upper arm
XRAN FN A VSS rppd w=8u l=22.8u    ; matched to XRAP: the IF's differential cancels at A
XRR1 FR1 B VSS rppd w=8u l=22.8u   ; matched to XRAP
XRR2 FR2 B VSS rppd w=8u l=22.8u   ; matched to XRAP
XRBP A VSS VSS rppd w=8u l=52u     ; 1.75 kohm, lower arm: 0.6 mA through the two followers
XRBR B VSS VSS rppd w=8u l=52u     ; matched to XRBP

* error amplifier
XM1 D1 A T VSS sg13_lv_nmos w=8u l=0.5u ng=2    ; 200 uA; L=0.5u, as 0.13u carried 12 mV of I-Q offset (2 nm L sigma); 8u wide, as 32u cost 20 deg
XM2 VGB B T VSS sg13_lv_nmos w=8u l=0.5u ng=2   ; matched to XM1
XMT T VBL VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 ; 400 uA, four VBL units
XM3 D1 D1 VDD VDD sg13_lv_pmos w=2.6u l=0.26u   ; balanced VGB within 0.1 V of what the bleed needs, the IF within -0.6 to +15 mV of VREF (3.2u: -7.9 mV at slow_hot); 1.3u/0.13u carried 8 mV of offset
XM4 VGB D1 VDD VDD sg13_lv_pmos w=2.6u l=0.26u  ; matched to XM3

* offset servo
* Compares the followers' sources with their references through rppd low-passes and pulls A
* or B by a few uA from an integrator; 0.5 mV of threshold sigma, unity gain near 2 MHz, so
* it adds no phase at the crossover. The followers' own offset is inside it, under 1 mV.
XRGP FP SG VSS rppd w=1u l=77u                   ; 20 kohm: 0.4 pF of servo gate stays off the followers (it cost 10 deg)
XRGN FN SG VSS rppd w=1u l=77u                   ; matched to XRGP, SG the average
XRG1 FR1 RG VSS rppd w=1u l=77u                  ; matched to XRGP
XRG2 FR2 RG VSS rppd w=1u l=77u                  ; matched to XRGP
XS1 ZS SG SS VSS sg13_lv_nmos w=20u l=2u ng=2    ; 40 um2 for 0.6 mV; weak inversion at 3.5 uA
XS2 ZS SG SS VSS sg13_lv_nmos w=20u l=2u ng=2    ; as XS1, in parallel: 80 um2 a side
XS3 ZD RG SS VSS sg13_lv_nmos w=20u l=2u ng=2    ; matched to XS1
XS4 ZD RG SS VSS sg13_lv_nmos w=20u l=2u ng=2    ; matched to XS1
XST SS VBL VSS VSS sg13_lv_nmos w=1u l=2u        ; 15 uA from the VBL line
XS5 ZD ZD VDD VDD sg13_lv_pmos w=10u l=2u ng=2   ; mirror, 20 um2
XS6 ZS ZD VDD VDD sg13_lv_pmos w=10u l=2u ng=2   ; matched to XS5
XCI ZS VSS cap_cmim w=26u l=26u                  ; 1 pF integrator: 30 ns, slow against the 2 ns window
XIA A ZS VDD VDD sg13_lv_pmos w=4u l=0.5u        ; 20 uA into A when balanced, more as the IF rises
XIB B ZD VDD VDD sg13_lv_pmos w=4u l=0.5u        ; matched to XIA: the balanced injections cancel
.ends cm_loop
