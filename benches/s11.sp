Kazmix s11 bench: input reflection, 100 ohm differential, LO off and LO on
* ==========================================================================
* s11.sp    input reflection, LO off and LO on
* ==========================================================================
* The LO changes the transconductors' Miller capacitance, which a sweep at the quiescent point
* misses, so the figure over 76-81 GHz is the worse of that sweep and an LO-on transient.

.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=1 lo_on=1 ac_rf=1 f_rf2=76g f_rf3=81g rf23_on=1
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
set wr_singlescale
set wr_vecnames

* sweep 70-90 GHz at the quiescent point, Zin = v(rfp, rfn) / i into the port
ac lin 41 70g 90g
let zin = (v(rfp) - v(rfn)) / ((-i(vrfp) + i(vrfn)) / 2)
wrdata s11_ac.txt zin
destroy all

* LO on, RF tones of -40 dBm each at 76, 79 and 81 GHz
* The reflection at each comes from the port's voltage and current waves over one 2 ns window
* from 2.25 ns, in which the bleed gate bias must hold still.
save rfp rfn vrfp#branch vrfn#branch xdut.vgbi xdut.vgbq
tran 0.5p 4.25n 0 0.5p
let vd = v(rfp) - v(rfn)
let id = (-i(vrfp) + i(vrfn)) / 2
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata s11_tran.txt vd id vgbi vgbq
.endc
.end
