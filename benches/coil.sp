Kazmix coil bench: Q of every lumped coil at 79 GHz, as it is used
* ==========================================================================
* coil.sp    Q of the lumped coils at 79 GHz
* ==========================================================================
* Each coil alone, driven by an ac current, Q = Im(Z) / Re(Z). The tail coil is driven
* differentially across its ends, as the tails drive it, since its tap carries no differential
* current. The others are driven end to end.

.include ../models/coil.sp

* LO load, match shunt, pin coil, tail coil
XLlo a 0 coil l=200p
XLrf b 0 coil l=14p
XLd e 0 coil l=400p
XLtail d 0 tap tail_coil
Ia 0 a dc 0 ac 1
Ib 0 b dc 0 ac 1
Ie 0 e dc 0 ac 1
Id 0 d dc 0 ac 1
Rtap tap 0 1e9

.control
ac lin 1 79g 79g
let qa = imag(v(a))/real(v(a))
let qb = imag(v(b))/real(v(b))
let qe = imag(v(e))/real(v(e))
let qd = imag(v(d))/real(v(d))
echo "q = $&qa"
echo "q = $&qb"
echo "q = $&qe"
echo "q = $&qd"
.endc
.end
