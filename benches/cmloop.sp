Kazmix cmloop bench: phase margin of each IF common-mode loop, LO off
* ==========================================================================
* cmloop.sp    phase margin of the IF common-mode loops
* ==========================================================================
* The circuit is kazmix_open, in which each loop opens between the cm_loop output (vgbi_o) and
* the bleed gates (vgbi). Middlebrook's double injection there takes a series voltage (Vii) and
* then a shunt current (Iii), each alone, and gives
*   T  = (Tv Ti - 1) / (Tv + Ti + 2)
*   Tv = -v(vgbi_o) / v(vgbi)
*   Ti = -(i_y - 1) / i_y, with i_y the current from vgbi_o into vgbi
* The loop not probed stays closed through its 0 V source.

.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=0 lo_on=0 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.param vi_i=1 ii_i=0 vi_q=0 ii_q=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vgbi_o vgbi vgbq_o vgbq vbg vbg vdd 0 kazmix_open

* injection at each loop's break
Vii vgbi vgbi_o dc 0 ac {vi_i}
Iii 0 vgbi_o dc 0 ac {ii_i}
Viq vgbq vgbq_o dc 0 ac {vi_q}
Iiq 0 vgbq_o dc 0 ac {ii_q}

.control
set wr_singlescale
set wr_vecnames

* I loop, voltage injection
ac dec 20 1e5 300g
let va = v(vgbi_o)
let vb = v(vgbi)
wrdata cm_i_v.txt va vb
destroy all

* I loop, current injection
alterparam vi_i = 0
alterparam ii_i = 1
reset
ac dec 20 1e5 300g
let iy = -i(vii)
wrdata cm_i_i.txt iy
destroy all

* Q loop, voltage injection
alterparam ii_i = 0
alterparam vi_q = 1
reset
ac dec 20 1e5 300g
let va = v(vgbq_o)
let vb = v(vgbq)
wrdata cm_q_v.txt va vb
destroy all

* Q loop, current injection
alterparam vi_q = 0
alterparam ii_q = 1
reset
ac dec 20 1e5 300g
let iy = -i(viq)
wrdata cm_q_i.txt iy
.endc
.end
