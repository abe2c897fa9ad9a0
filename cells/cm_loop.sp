* cm_loop: IF common-mode loop of one channel (design review R1). Senses the IF common mode,
* compares it with VREF (bias: VDD - 0.13 V on the IF load's rppd) and drives VGB, the bleed PMOS
* gates, so the IF drop holds at the target whatever the mirror errors and the LO state.
* Ports: IFP IFN  IF outputs (sensed through 2 x 20 kohm: 1/28 of the 1 kohm bench load)
*        VREF     IF common-mode target (a gate: no DC current)
*        VGB      bleed gate line (through the bleed's rppd gate resistors)
*        VBL      NMOS bias line (bias's 100 uA diode, w=2.5u l=0.5u)
*        VDD VSS
* Budget at tt (2.0 V, 27 C): 0.8 mA (two level-shift followers 0.2 mA each, pair tail 0.4 mA).
* Sign: IF common mode below VREF (drop too large, too much quad current) -> VGB falls -> the
* bleed PMOS supply more of the transconductor current -> less through the quad.
* Loop: plant dV(IF cm)/dV(VGB) = -R_L gm_p = about -0.5 (72 ohm x 7 mS). Amplifier: a 5-T OTA
* (NMOS pair, PMOS mirror) whose output VGB is a current into the bleed's gate network. The gate
* capacitance (C_gs + cross-coupling MIM, 50-100 fF a gate) is then the loop's dominant pole, and
* the gate resistors add no pole (the OTA's current charges the gate C through R_g whatever R_g):
* UGF = gm1 x 0.87 x 0.5 / (2 pi C_gates), 0.25-0.7 GHz, PM 50-70 deg over corners (block
* bench); the whole circuit's cmloop bench reads 52-76 deg. CC only holds the pole if the gate
* network is light. DC loop gain is only 6-10
* (a 5-T stage at this headroom); the error it leaves is (VGB needed - D1) / 15, a few mV, because
* the mirror diode's Vsg is sized near the bleed PMOS's. Both inputs are first shifted down 0.77 V
* by matched NMOS followers (the IF common mode and VREF sit 0.13 V below VDD: too high for an NMOS
* pair with a PMOS mirror).
.subckt cm_loop IFP IFN VREF VGB VBL VDD VSS
* ---- common-mode sense ----
XRSP IFP S VSS rppd w=0.5u l=38.6u        ; 20 kohm: loads the 72 ohm IF by 0.4 %, no DC current (gate load)
XRSN IFN S VSS rppd w=0.5u l=38.6u        ; 20 kohm, matched to XRSP (midpoint = common mode)
XCFP IFP S cap_cmim w=3.6u l=3.6u         ; 20 fF feed-forward across XRSP: the 10 kohm x 8 fF sense pole (2 GHz) becomes a near-flat divider
XCFN IFN S cap_cmim w=3.6u l=3.6u         ; same across XRSN; differential IF cancels at S
* ---- level shift: matched NMOS source followers, 200 uA each from VBL ----
XMSP VDD S A VSS sg13_lv_nmos w=5u l=0.5u ng=2  ; sense follower, 200 uA: A = S - 0.77 V (pair tail near 0.6 V); 200 uA puts its pole (into XM1's gate) above 3 GHz: +5 deg PM over 100 uA
XMSR VDD VREF B VSS sg13_lv_nmos w=5u l=0.5u ng=2 ; reference follower, matched to XMSP (its shift cancels)
XMBP A VBL VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2 ; 200 uA sink, two VBL units (w=2.5u l=0.5u fingers)
XMBR B VBL VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2 ; 200 uA sink, matched to XMBP
* ---- error amplifier: NMOS pair, PMOS mirror; S side on the diode so VGB rises with S ----
XM1 D1 A T VSS sg13_lv_nmos w=16u l=0.5u        ; sense input, 200 uA: gm sets the loop's UGF with the bleed gates' C
XM2 VGB B T VSS sg13_lv_nmos w=16u l=0.5u       ; reference input, matched to XM1
XMT T VBL VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 ; 400 uA tail, four VBL units
XM3 D1 D1 VDD VDD sg13_lv_pmos w=5u l=0.5u      ; mirror diode, 200 uA; narrow so its Vsg is near bleed.sp's PMOS (16u/0.13u, 2.2 mA): the balanced output sits near the VGB the loop needs, so the low DC gain costs only a few mV
XM4 VGB D1 VDD VDD sg13_lv_pmos w=5u l=0.5u      ; mirror output: VGB, a current output into the bleed gates; gain gm1 (ro2 || ro4), 10-17
* ---- compensation ----
XCC VGB VDD cap_cmim w=3.6u l=3.6u             ; 20 fF to VDD (the bleed gates' reference): keeps the pole with a light gate network
.ends cm_loop
