* ==========================================================================
* coil.sp    lumped coils, Q 10 at 79 GHz as used
* ==========================================================================
* Magic extracts no inductance, so every coil stays a lumped model beside the drawn core. No
* name starts with inductor, as that is a kit device name.

* single winding: series loss 2 pi f0 L / q
.subckt coil a b l=100p q=10 f0=79g
L1 a m {l}
R1 m b {6.283185307*f0*l/q}
.ends coil

* centre-tapped winding
* Each half's loss makes the differential Q, omega 2 l (1 + k) / 2 r, q at f0. In common mode
* each end sees l (1 - k) to the tap.
.subckt coil_ct a b ct l=100p k=0.6 q=10 f0=79g
L1 a m1 {l}
R1 m1 ct {6.283185307*f0*l*(1+k)/q}
L2 ct m2 {l}
R2 m2 b {6.283185307*f0*l*(1+k)/q}
K12 L1 L2 {k}
.ends coil_ct

* tail coil of one quad
* 54 pH differential, 2 l (1 + k), tuned on the extracted core's 76-81 GHz gain at the slow
* corners. 65 pH left 2.7 dB of spread at slow_hot, and 102 pH gave 2.8 dB less gain there.
* 13 pH to the tap in common mode, l (1 - k).
.subckt tail_coil a b ct
Xw a b ct coil_ct l=20p k=0.36
.ends tail_coil
