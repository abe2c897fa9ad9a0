Kazmix model bench: one LO buffer into the core's LO input
* ==========================================================================
* lobuf.sp    model block run: LO buffer swing and DC level
* ==========================================================================
* The model bench writes f_lo, c_lo, g_lo and c_wire. The first pass has no core load (c_lo and
* g_lo zero) and gives the DC level alone.

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref dc 100u
Xbias iref vbg vbg vbl vli vref erb vdd 0 bias
Rerb erb 0 25                            ; the replica's return as gm_return gives it, without the cells

* LO: 0 dBm a side from 50 ohm, as the benches' fixture
Vlip lsip 0 sin(0 {sqrt(0.8)/2} {f_lo} 0 0 0)
Rlip lsip loip 50
Vlin lsin 0 sin(0 {sqrt(0.8)/2} {f_lo} 0 0 180)
Rlin lsin loin 50
Xlo loip loin lop lon vli vbl vdd 0 lo_buffer

* load a side: wiring, and the core's LO input as C and G (G behind a DC block)
Xwp lop 0 cparasitic c={c_wire}
Xwn lon 0 cparasitic c={c_wire}
Clp lop 0 {c_lo}
Cln lon 0 {c_lo}
Cbp lop gp 100p
Rgp gp 0 {1/max(g_lo, 1e-9)} noisy=0
Cbn lon gn 100p
Rgn gn 0 {1/max(g_lo, 1e-9)} noisy=0

.control
save lop lon
tran 0.5p 3n 0 0.5p
let lo = v(lop) - v(lon)
let lodc = (v(lop) + v(lon)) / 2
set wr_singlescale
set wr_vecnames
wrdata m_lobuf.txt lo lodc
.endc
.end
