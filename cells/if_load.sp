* ==========================================================================
* if_load.sp    resistive IF load of one quad
* ==========================================================================
* rppd rather than rsil: 170 ppm/K against 3100, so the drop holds over temperature. The cm
* loop holds the drop at VREF's 0.13 V (bias.sp, same width of rppd), so the quad carries
* 0.13 V / 106 ohm = 1.2 mA a side and the bleed pair the rest. The body goes to VDD, an AC
* ground at the IF.
.subckt if_load IFP IFN VDD
XRP VDD IFP VDD rppd w=20u l=7.9u   ; 106 ohm: 0.13 V at 1.2 mA; 20 um wide for matching and current density
XRN VDD IFN VDD rppd w=20u l=7.9u   ; matched to XRP
.ends if_load
