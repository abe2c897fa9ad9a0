* ==========================================================================
* cm_loop.sp    IF common-mode loop driving the bleed gates
* ==========================================================================
* With the IF common mode below VREF (drop too large), VGB falls, and the bleed PMOS carry more
* of the transconductor current and the quad less. VGB is a current output, so the bleed gates'
* capacitance (C_gs and cross-coupling MIMs) is the dominant pole and the gate resistors add none.
* Unity gain 0.6-1.2 GHz, phase margin 54-71 deg, DC loop gain 6.5-14 over corners (cmloop
* bench), so the loop settles within about 1.25 ns of the LO turning on.
.subckt cm_loop IFP IFN VREF VGB VBL VDD VSS

* common-mode sense
XRSP IFP S VSS rppd w=0.5u l=38.6u            ; 20 kohm: under 1 % of the IF load, no DC current
XRSN IFN S VSS rppd w=0.5u l=38.6u            ; matched to XRSP, midpoint = common mode
XCFP IFP S cap_cmim w=6.3u l=6.3u             ; 60 fF across XRSP: three times S's load, so the divider stays near 1 past the crossover (20 fF lost 2 dB and 8 deg at 1 GHz)
XCFN IFN S cap_cmim w=6.3u l=6.3u             ; same across XRSN; differential IF cancels at S

* level shift, matched followers
XMSP VDD S A VSS sg13_lv_nmos w=7.5u l=0.5u ng=3   ; 340 uA, A = S - 0.77 V: the NMOS pair needs the shift at this common mode
XMSR VDD VREF B VSS sg13_lv_nmos w=7.5u l=0.5u ng=3 ; matched to XMSP, so the shifts cancel
XMBP A VBL VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=3 ; three VBL units (2.5u/0.5u, 100 uA each)
XMBR B VBL VSS VSS sg13_lv_nmos w=7.5u l=0.5u ng=3 ; matched to XMBP

* error amplifier
XM1 D1 A T VSS sg13_lv_nmos w=8u l=0.13u      ; 200 uA, gm 1.9 mS sets the crossover with the gate C; minimum L for the least load on the follower (w=32u l=0.5u cost 10 deg)
XM2 VGB B T VSS sg13_lv_nmos w=8u l=0.13u     ; matched to XM1
XMT T VBL VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4   ; 400 uA, four VBL units
XM3 D1 D1 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ; bleed.sp's PMOS length at a little more density (154 against 135 A/m): the balanced VGB sits near what the bleed needs, and the IF within -1.5 to +7.4 mV of VREF over corners (1.45u: -5.6 mV at slow_hot, an IF drop over 0.15 V); small, so the mirror pole stays clear (w=5u l=0.5u cost 13 deg)
XM4 VGB D1 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ; matched to XM3
.ends cm_loop
