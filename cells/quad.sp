* ==========================================================================
* quad.sp    Gilbert switching quad
* ==========================================================================
* Four separate instances: the kit draws its area mismatch per instance, and the core layout
* places them as a column on the tail buses.
.subckt quad LOP LON TP TN IFP IFN VSS
XQ1 IFP LOP TP VSS npn13G2 Nx=1   ; least Cbe and Cbc on the LO nets; 1 mA a pair sits near the fT peak at the LO crests
XQ2 IFN LON TP VSS npn13G2 Nx=1
XQ3 IFN LOP TN VSS npn13G2 Nx=1
XQ4 IFP LON TN VSS npn13G2 Nx=1
.ends quad
