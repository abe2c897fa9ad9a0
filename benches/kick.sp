Kazmix kick bench: the bleed pairs with their tail coils must not ring on
* ==========================================================================
* kick.sp    ringing of the tails after a kick
* ==========================================================================
* LO and RF at zero amplitude. Ringing is the peak tail deviation 1.0-1.5 ns after a kick over
* that of its first 0.5 ns, the worst of the four (I and Q, differential and common mode).

.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=0 lo_on=0 ac_rf=0 f_rf2=76g f_rf3=81g rf23_on=0
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

* kicks into the tails of both channels
* 1 ps steps of 1 V through a 5 fF MIM a tail (cap_cmim 1.83 um square). kp steps 0 -> 1 V at
* 0.1 ns and 1 -> 2 V at 1.8 ns, kn 0 -> -1 V at 0.1 ns and -1 -> 0 V at 1.8 ns. So a
* differential kick at 0.1 ns (+1 V into TP, -1 V into TN) comes first, then a common-mode
* kick at 1.8 ns (+1 V into both).
Vkp kp 0 pwl(0 0 0.1n 0 0.101n 1 1.8n 1 1.801n 2)
Vkn kn 0 pwl(0 0 0.1n 0 0.101n -1 1.8n -1 1.801n 0)
XCkip kp xdut.xtop.tip cap_cmim w=1.83u l=1.83u
XCkin kn xdut.xtop.tin cap_cmim w=1.83u l=1.83u
XCkqp kp xdut.xtop.tqp cap_cmim w=1.83u l=1.83u
XCkqn kn xdut.xtop.tqn cap_cmim w=1.83u l=1.83u

.control
save xdut.xtop.tip xdut.xtop.tin xdut.xtop.tqp xdut.xtop.tqn kp
tran 0.5p 3.4n 0 0.5p
let tid = v(xdut.xtop.tip) - v(xdut.xtop.tin)
let tqd = v(xdut.xtop.tqp) - v(xdut.xtop.tqn)
let tic = (v(xdut.xtop.tip) + v(xdut.xtop.tin)) / 2
let tqc = (v(xdut.xtop.tqp) + v(xdut.xtop.tqn)) / 2
let kp = v(kp)
set wr_singlescale
set wr_vecnames
wrdata kick.txt tid tqd tic tqc kp
.endc
.end
