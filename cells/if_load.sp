* ==========================================================================
* if_load.sp    resistive IF load of one quad
* ==========================================================================
* rppd rather than rsil: 170 ppm/K against 3100, so the drop holds over temperature. The cm
* loop holds the drop at VREF's 0.126 V (bias.sp, ten units of this rppd), so the quad carries
* 0.126 V / 124 ohm = 1.0 mA a side and the bleed pair the rest. The body goes to VDD, an AC
* ground at the IF.
.subckt if_load IFP IFN VDD
XRP VDD IFP VDD rppd w=20u l=9.3u   ; 124 ohm: 0.126 V at 1.0 mA; 20 um wide for matching and current density
XRN VDD IFN VDD rppd w=20u l=9.3u   ; matched to XRP
.ends if_load
