Kazmix biasloop bench: phase margin of the transconductor bias loop, LO off
* ==========================================================================
* biasloop.sp    phase margin of the VBG replica loop
* ==========================================================================
* The circuit is kazmix_open, with the IF common-mode loops closed and the bias loop open
* between the bias block's output (vbg_o: the 0.8 mA source and the 3 x Ic sink) and VBG, which
* carries the replica's base, its 2 pF, the match's 4.1 pF and bias resistors, both
* transconductors' bases and the wiring. The units' emitter current returns through gm_return,
* as in use. Middlebrook's double injection, as in the cmloop bench:
*   T  = (Tv Ti - 1) / (Tv + Ti + 2)
*   Tv = -v(vbg_o) / v(vbg)
*   Ti = -(i_y - 1) / i_y, with i_y the current from vbg_o into vbg

.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=0 lo_on=0 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.param vi_b=1 ii_b=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vgbi vgbi vgbq vgbq vbg_o vbg vdd 0 kazmix_open

* injection at the break
Vib vbg vbg_o dc 0 ac {vi_b}
Iib 0 vbg_o dc 0 ac {ii_b}

.control
set wr_singlescale
set wr_vecnames

* voltage injection
ac dec 20 1e4 100g
let va = v(vbg_o)
let vb = v(vbg)
wrdata bl_v.txt va vb
destroy all

* current injection
alterparam vi_b = 0
alterparam ii_b = 1
reset
ac dec 20 1e4 100g
let iy = -i(vib)
wrdata bl_i.txt iy
.endc
.end
