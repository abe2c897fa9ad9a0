Kazmix s11 bench: input reflection, 100 ohm differential, LO off and LO on
* (1) .ac sweep 70-90 GHz at the quiescent point: Zin = v(rfp, rfn) / i into the port.
* (2) LO-on transient (R12: the LO changes the transconductors' Miller capacitance) with RF
* tones of -40 dBm each at 76, 79 and 81 GHz: reflection from the port's voltage and current
* waves at each, over one 2 ns window from 2.25 ns (the bleed gate bias must hold still in
* it). Prints s11_sweep_max_db, s11_lo_on_max_db and s11_max_db, the worse, over 76-81 GHz.
.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=1 lo_on=1 ac_rf=1 f_rf2=76g f_rf3=81g rf23_on=1
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
set wr_singlescale
set wr_vecnames
ac lin 41 70g 90g
let zin = (v(rfp) - v(rfn)) / ((-i(vrfp) + i(vrfn)) / 2)
wrdata s11_ac.txt zin
destroy all
save rfp rfn vrfp#branch vrfn#branch xdut.vgbi xdut.vgbq
tran 0.5p 4.25n 0 0.5p
let vd = v(rfp) - v(rfn)
let id = (-i(vrfp) + i(vrfn)) / 2
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata s11_tran.txt vd id vgbi vgbq
.endc
.end
