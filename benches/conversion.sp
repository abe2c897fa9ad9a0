Kazmix conversion bench: gain of I and Q at 79 GHz, supply power, LO on
* ==========================================================================
* conversion.sp    conversion gain and supply power at 79 GHz
* ==========================================================================
* Two coherent 2 ns windows from 2.25 ns. kazmix.measure reads the figures from the second and
* fails the run if the IF or the bleed gate bias still drifts in it, as the bleed gates recover
* slowly after the LO starts. It also checks both windows for IF lines off the 0.5 GHz grid,
* a sign of oscillation, which needs the longer run of this bench alone.

.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=1 lo_on=1 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
save rfp rfn ifip ifin ifqp ifqn vdd vdd#branch xdut.vgbi xdut.vgbq
tran 0.5p 6.25n 0 0.5p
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
