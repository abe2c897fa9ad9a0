Kazmix coil bench: Q of every lumped coil at 79 GHz, as it is used
* The LO load coil alone, and the tail coil differentially (tap open to AC ground through
* nothing: the differential current does not flow in the tap).
.include ../models/coil.sp
XL1 a 0 coil l=60p
XL2 d 0 tap coil_ct l=45p k=0.6
Ia 0 a dc 0 ac 1
Id 0 d dc 0 ac 1
Rtap tap 0 1e9
.control
ac lin 1 79g 79g
let za = v(a)
let zd = v(d)
let qa = imag(za)/real(za)
let qd = imag(zd)/real(zd)
echo "q = $&qa"
echo "q = $&qd"
.endc
.end
