* ==========================================================================
* cm_loop.sp    IF common-mode loop driving the bleed gates
* ==========================================================================
* With the IF common mode below VREF (drop too large), VGB falls, and the bleed PMOS carry more
* of the transconductor current and the quad less. The loop's input offset moves that channel's
* quad current, 0.8 % per mV, and with it its gain, so every device that sets the offset is
* sized for it. VGB is a current output: the bleed gates' capacitance is the dominant pole, and
* the capacitance of XM2's drain is the one that costs phase margin, which keeps XM2 narrow.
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
.ends cm_loop
