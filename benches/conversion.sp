Kazmix conversion bench: gain of I and Q at 79 GHz, supply power, LO on
* RF -40 dBm at 79 GHz, LO 78.5 GHz: IF 0.5 GHz. 2 ns to settle, then two coherent 2 ns
* windows: kazmix.measure reads the figures from the second and fails the run unless the two
* agree (settled, R13) and the IF holds no line off the 0.5 GHz grid (stability c, R7).
* Prints gain_i_db, gain_q_db, gain_min_db, power_mw.
.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=1 lo_on=1 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../cells/core.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
save rfp rfn ifip ifin ifqp ifqn vdd vdd#branch xdut.vgbi xdut.vgbq
tran 0.5p 6n 0 0.5p
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let p = -i(vdd) * v(vdd)
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
set wr_singlescale
set wr_vecnames
wrdata conv.txt rf ifi ifq p vgbi vgbq
.endc
.end
