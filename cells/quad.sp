* quad: Gilbert switching quad of the Kazmix mixer (one per channel, I and Q).
* Ports: LOP LON  LO from lo_buffer, DC VDD - 0.2 V, 0.2-0.25 V peak a side at 78.5 GHz
*        TP TN    tails: gm collectors, bleed PMOS drains and the tail coil (coil_ct) meet here
*        IFP IFN  IF outputs into if_load (72 ohm rppd a side) and the 1 kohm || 100 fF load
*        VSS      substrate of the HBTs and return of the wire-load estimates
* Budget at tt (VDD 2.0 V, 27 C): each tail carries I_q = I_gm - I_bleed = 4 - 2.2 = 1.8 mA,
* 0.9 mA a device at DC; tails about 0.93 V (LO off), 1.02 V (LO on: they follow the higher base);
* IF DC VDD - 0.13 V, so Vbc = 0.13 - 0.2 = -0.07 V at DC (limit <= -0.05 V, quad_vbc <= 0).
* With the stand-in bench (16-unit gm, 0.22 V LO, tail coil l=34p k=0.5, tap MIM 40u x 40u):
* e_sw x e_tail = 0.81 at tt (0.98 x 0.82), 0.66-0.88 over the corners; peak device current
* 2.9 mA at the LO peaks (pulsed: the tails follow the higher base only in part).
* Four separate instances: the kit draws its area mismatch per instance (R5), and separate
* devices let the core layout interleave them.
.subckt quad LOP LON TP TN IFP IFN VSS
* Nx=1: least Cbe/Cbc on the LO nets (R6 phase matching); at 0.9 mA DC about 290 GHz fT and
* near the 327 GHz peak (2.3 mA) at the LO peaks (tables/npn13g2_ft.csv), so it switches
* within a few ps at 78.5 GHz; a larger Nx would add LO load for no gain.
XQ1 IFP LOP TP VSS npn13G2 Nx=1
XQ2 IFN LON TP VSS npn13G2 Nx=1
XQ3 IFN LOP TN VSS npn13G2 Nx=1
XQ4 IFP LON TN VSS npn13G2 Nx=1
* Wire-load estimates, to be replaced by the extracted core: the short tail straps from the
* quad emitters to the tail coil and bleed drains, the LO feeds from the buffer, the IF
* straps to the load resistors; about 3 fF each to VSS.
.ends quad
