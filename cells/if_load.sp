* if_load: resistive IF load of one Gilbert quad (one channel).
* Ports: IFP IFN (quad collectors = IF outputs), VDD.
* Budget at tt (2.0 V, 27 C): 1.8 mA a side, 72 ohm a side -> drop 0.13 V, IF DC about 1.87 V.
* rppd (TC +170 ppm/K), not rsil (+3100 ppm/K): the drop holds over temperature, and bias's VREF
* is built from the same rppd width (20 um), so the cm_loop target tracks this load's sheet corner
* (0.117-0.143 V over res_bcs..res_wcs).
* R = 260 ohm/sq * l / (w + 6 nm) + 2 * 35 ohm.um / w = 68.5 + 3.5 = 72.0 ohm at w=20u l=5.27u
* (kit model res_rppd; checked by an operating point of the block).
* Wide (20 um, 105 um2 each): 90 uA/um, far below the poly current limit; large area keeps the
* two sides matched (rsh mismatch scales with 1/sqrt(area)), so little IF offset comes from here.
* Body node (substrate side of the poly's oxide capacitance, about 10 fF) goes to VDD: the cell
* has no VSS port, and VDD is an AC ground just as good at the 0.5 GHz IF.
.subckt if_load IFP IFN VDD
XRP VDD IFP VDD rppd w=20u l=5.27u   ; 72 ohm: 0.13 V at 1.8 mA; 20 um wide for matching and current
XRN VDD IFN VDD rppd w=20u l=5.27u   ; 72 ohm: same as XRP, drawn as a matched pair
.ends if_load
