Kazmix compression bench: gain drop at -22 dBm RF input against -40 dBm, 79 GHz
* ==========================================================================
* compression.sp    gain drop at -22 dBm input
* ==========================================================================
* Two LO-on transients of one 2 ns window from 2.25 ns, read as in the iq bench.

.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=1 lo_on=1 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
set wr_singlescale
set wr_vecnames

* -40 dBm
save rfp rfn ifip ifin ifqp ifqn xdut.vgbi xdut.vgbq
tran 0.5p 4.25n 0 0.5p
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata comp_small.txt rf ifi ifq vgbi vgbq
destroy all

* -22 dBm
alterparam p_rf = -22
reset
save rfp rfn ifip ifin ifqp ifqn xdut.vgbi xdut.vgbq
tran 0.5p 4.25n 0 0.5p
let rf = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata comp_large.txt rf ifi ifq vgbi vgbq
destroy all
.endc
.end
