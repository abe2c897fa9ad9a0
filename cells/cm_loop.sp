* ==========================================================================
* cm_loop.sp    IF common-mode loop driving the bleed gates
* ==========================================================================
* With the IF common mode below VREF (drop too large), VGB falls, and the bleed PMOS carry more
* of the transconductor current and the quad less. The loop's input offset moves that channel's
* quad current, 0.8 % per mV, and with it its gain by 0.012-0.019 dB per mV. The amplifier that
* drives VGB must stay small to settle within 1.25 ns of the LO turning on, so a slow servo of
* large devices, which no fast node sees, trims its balance at DC.
.subckt cm_loop IFP IFN VREF VGB VBL VDD VSS

* common-mode sense
* A follower on each IF line and the average of their sources: no high-impedance sense node,
* whose RC would leave a slow tail after the LO turns on. VREF has one of twice the width.
XMSP VDD IFP FP VSS sg13_lv_nmos w=20u l=1u ng=4   ; 20 um2 for 0.9 mV of threshold sigma
XMSN VDD IFN FN VSS sg13_lv_nmos w=20u l=1u ng=4   ; matched to XMSP
XMR VDD VREF FR VSS sg13_lv_nmos w=40u l=1u ng=8   ; the two of XMSP and XMSN in one: the same density

* source average
* rppd loads in place of mirror sinks: a wide rppd matches to 0.1 %, a 3.75 um2 sink copy to 2 %.
* A sits at the followers' sources, so the tail XMT keeps its 0.39 V saturation voltage at
* 1.9 V, 125 C, and XM2 0.39 V across it at 1.9 V, -40 C (a 0.82 divider left XMT in triode).
XRAP FP A VSS rppd w=8u l=2.3u     ; 80 ohm: with XRAN the average, the IF's differential cancels at A
XRAN FN A VSS rppd w=8u l=2.3u     ; matched to XRAP
XRR FR B VSS rppd w=16u l=2.3u     ; XRAP and XRAN in parallel
XRBP A VSS VSS rppd w=8u l=52u     ; 1.75 kohm: 0.35 mA a follower
XRBR B VSS VSS rppd w=8u l=52u     ; matched to XRBP

* error amplifier
XM1 D1 A T VSS sg13_lv_nmos w=8u l=0.5u ng=2    ; 200 uA; L=0.5u, as 0.13u carried 12 mV of I-Q offset (2 nm L sigma); 8u wide, as 32u cost 20 deg
XM2 VGB B T VSS sg13_lv_nmos w=8u l=0.5u ng=2   ; matched to XM1
XMT T VBL VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 ; 400 uA, four VBL units
XM3 D1 D1 VDD VDD sg13_lv_pmos w=2.6u l=0.26u   ; Vsg near the bleed pair's at 200 uA, so the balance lies within the servo's range at every corner; 1.3u/0.13u carried 8 mV of offset
XM4 VGB D1 VDD VDD sg13_lv_pmos w=2.6u l=0.26u  ; matched to XM3

* offset servo
* Compares the followers' sources with their references through rppd low-passes and steers
* a few tens of uA into VGB and D1, where 10 uA moves the amplifier's balance by 7.7 mV. Its
* own offset is 0.3 mV sigma; it cuts the amplifier's 7-10 fold (the IF common mode moves 0.1-0.2
* mV per mV of XM2 offset, not 1.4) over +-25 mV, unity gain near 2 MHz, so it adds no phase at
* the crossover. The followers' own offset is inside it, under 1 mV.
XRGP FP SG VSS rppd w=1u l=77u                   ; 20 kohm: 0.4 pF of servo gate stays off the followers (it cost 10 deg)
XRGN FN SG VSS rppd w=1u l=77u                   ; matched to XRGP, SG the average
XRG FR RG VSS rppd w=2u l=77u                    ; XRGP and XRGN in parallel
XS1 ZS SG SS VSS sg13_lv_nmos w=40u l=4u ng=4    ; 160 um2 for 0.3 mV; L=4u for the output resistance (2u: gain 20 at 125 C)
XS2 ZD RG SS VSS sg13_lv_nmos w=40u l=4u ng=4    ; matched to XS1
XST SS VBL VSS VSS sg13_lv_nmos w=1u l=2u        ; 15 uA from the VBL line
XS3 ZD ZD VDD VDD sg13_lv_pmos w=10u l=4u ng=2   ; mirror, 40 um2
XS4 ZS ZD VDD VDD sg13_lv_pmos w=10u l=4u ng=2   ; matched to XS3
XCI ZS VSS cap_cmim w=26u l=26u                  ; 1 pF: with the servo's 0.1 mS, slow against the 2 ns window
XIA VGB ZS VDD VDD sg13_lv_pmos w=6u l=0.5u      ; into VGB, more as the IF rises; small, as VGB's capacitance costs phase
XIB D1 ZD VDD VDD sg13_lv_pmos w=6u l=0.5u       ; matched to XIA: into the mirror's diode, the balancing side

* solver start
* KLU lost the operating point from 0 V at some samples (doc/failures.md, 51); every node of
* the loop starts near its own level.
.nodeset v(zs)=1.4 v(zd)=1.4 v(sg)=1.23 v(rg)=1.23 v(ss)=0.9 v(fp)=1.23 v(fn)=1.23 v(fr)=1.23 v(a)=1.23 v(b)=1.23 v(t)=0.6 v(d1)=0.95
.ends cm_loop
