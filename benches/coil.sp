Kazmix coil bench: Q of every lumped coil at 79 GHz, as it is used
* Each coil alone, driven by an ac current: Q = Im(Z) / Re(Z). The LO buffer load (200 pH),
* the match's shunt coil (14 pH) and its coil across the pins (400 pH) end to end; the tail coil (tail_coil)
* differentially, across its ends, as the tails drive it (its tap carries no differential
* current). Prints q once for each coil.
.include ../models/coil.sp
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
