Kazmix bleed bench: the bleed pair with its tail coil must be lossy at every frequency
* ==========================================================================
* bleed.sp    loss of a bleed pair with no quad
* ==========================================================================
* With the quads removed, the real part of the differential admittance of a bleed pair, its
* tail coil (tap MIM to ground) and the transconductor collectors must stay above 0 from 10 to
* 300 GHz, so the pair can't oscillate even while the quads are cut off. The kick bench can't
* show that, as its quads load the tails.

.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=0 lo_on=0 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
* The drawn core can't be cut between its quads and its tails, so the fixture below is built
* from the schematics of the blocks it is drawn from.
.include ../cells/bleed.sp
.include ../cells/gm.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

* the fixture: bleed pair, tail coil with its tap MIM, transconductor (bases held at VBG)
Xfb fp fn fgb vdd bleed
Xfc fp fn fct tail_coil
Xft fct 0 cap_cmim w=40u l=40u
Xfg fbg fbg fp fn fec 0 gm

* held at the mixer's bias
* Gate bias, base bias, emitter return and tail voltage come from the whole mixer's quiescent point. The tails
* take theirs through a 1 uH DC feed, an open above 10 MHz.
Vfgb fgb 0 dc 1
Vfbg fbg 0 dc 0.9
Vft ftail 0 dc 0.9
Vfec fec 0 dc 0.08
Lfeed ftail fct 1u

* differential drive
Iac fn fp dc 0 ac 1

.control
* the whole mixer's quiescent point, LO off, I channel
op
let vgb = v(xdut.vgbi)
let vbg = v(xdut.vbg)
let vec = v(xdut.xtop.eci)
let vtail = (v(xdut.xtop.tip) + v(xdut.xtop.tin)) / 2

* the fixture alone, held there
alter vfgb dc = $&vgb
alter vfbg dc = $&vbg
alter vfec dc = $&vec
alter vft dc = $&vtail
ac dec 40 10g 300g
let zd = v(fp) - v(fn)
set wr_singlescale
set wr_vecnames
wrdata bleed.txt zd
.endc
.end
