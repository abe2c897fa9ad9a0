Kazmix noise bench: double-sideband noise figure at 79 GHz, an estimate
* ==========================================================================
* noise.sp    double-sideband noise figure estimate at 79 GHz
* ==========================================================================
* ngspice has no periodic noise analysis and its devices are silent in a transient, so
* kazmix.measure.nf_dsb estimates the figure from two .noise runs at the quiescent point
* (LO off) and an LO-on transient. The bench's 1 kohm IF load is noiseless, as it is the next
* stage's.

.param f_rf=79g f_lo=78.5g p_rf=-40 rf_on=1 lo_on=1 ac_rf=1 f_rf2=76g f_rf3=81g rf23_on=0
* ngspice has no .noise under KLU, which kazmix.toml sets, so this deck takes the sparse solver.
.option sparse
.include fixture.sp
.include ../cells/kazmix.sp
.include ../models/coil.sp
Xdut rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref vdd 0 kazmix

.control
set wr_singlescale
set wr_vecnames

* front end to the I tails at 79 GHz (source, match, transconductors, bleed, coil)
noise v(xdut.xtop.tip, xdut.xtop.tin) vrfp lin 2 79g 79.5g 1
setplot noise1
set filetype=ascii
write nz_rf.raw
destroy all

* IF side at 0.5 GHz to the I IF
* Loads and cm_loop count in full, the quad scaled by its switching factor.
noise v(ifip, ifin) vrfp lin 2 0.5g 1g 1
setplot noise1
write nz_if.raw
destroy all

* tail-to-IF conversion and LO swing, LO on, one 2 ns window from 2.25 ns
save ifip ifin xdut.vgbi xdut.vgbq xdut.xtop.tip xdut.xtop.tin xdut.xtop.lip xdut.xtop.lin
tran 0.5p 4.25n 0 0.5p
let ifi = v(ifip) - v(ifin)
let tid = v(xdut.xtop.tip) - v(xdut.xtop.tin)
let lod = v(xdut.xtop.lip) - v(xdut.xtop.lin)
let vgbi = v(xdut.vgbi)
let vgbq = v(xdut.vgbq)
wrdata nz_tran.txt ifi tid lod vgbi vgbq
.endc
.end
