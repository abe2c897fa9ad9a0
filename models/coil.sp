* Lumped coil models for Kazmix. Magic extracts no inductance, so every coil stays a lumped
* model beside the drawn core. Each has Q = 10 at 79 GHz as it is used:
*   coil    : one winding, series loss R = 2 pi f0 L / q (LO buffer loads).
*   coil_ct : centre-tapped differential coil (tail coil, design review R2): two halves of l
*             each, coupled by k; the loss of each half is set so that the differential Q,
*             omega 2 l (1 + k) / (2 r), is q at f0. Differentially it resonates the tail
*             capacitance at 79 GHz; in common mode each tail sees l (1 - k) to the tap, whose
*             MIM (outside this model) sets the common-mode resonance near 2 f_LO.
* Not named inductor*: that is a kit device name.

.subckt coil a b l=100p q=10 f0=79g
L1 a m {l}
R1 m b {6.283185307*f0*l/q}
.ends coil

.subckt coil_ct a b ct l=100p k=0.6 q=10 f0=79g
L1 a m1 {l}
R1 m1 ct {6.283185307*f0*l*(1+k)/q}
L2 ct m2 {l}
R2 m2 b {6.283185307*f0*l*(1+k)/q}
K12 L1 L2 {k}
.ends coil_ct
