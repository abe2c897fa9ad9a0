Kazmix model bench: the transconductors' large-signal DC transfer
* ==========================================================================
* gmdc.sp    model block run: core at DC, tails held
* ==========================================================================
* The tails are held at v_tail, their mean in the core run. The quads and bleed pairs then
* carry fixed currents, so the tail sources' difference is the transconductors' own.

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref dc 100u
Xbias iref vbg vbg vbl vli vref erb vdd 0 bias
Xdvbg vbg 0 cap_cmim w=52u l=52u

* differential base drive around VBG, the base current from the bias block
Vd vd 0 dc 0
Edp bp vbg vd 0 0.5
Edn bn vbg vd 0 -0.5

* LO off, tails held
Vlip lip vdd dc {-lo_dc}
Vlin lin vdd dc {-lo_dc}
Vlqp lqp vdd dc {-lo_dc}
Vlqn lqn vdd dc {-lo_dc}
Vtip tip 0 dc {v_tail}
Vtin tin 0 dc {v_tail}
Vtqp tqp 0 dc {v_tail}
Vtqn tqn 0 dc {v_tail}
Xdut bp bn lip lin lqp lqn ifip ifin ifqp ifqn tip tin tqp tqn eci ecq vgbi vgbq vdd 0 core
Xret eci ecq erb 0 gm_return

* IF network as in the core run
Xifl_i ifip ifin vdd if_load
Xifl_q ifqp ifqn vdd if_load
Xcm_i ifip ifin vref vgbi vbl vdd 0 cm_loop
Xcm_q ifqp ifqn vref vgbq vbl vdd 0 cm_loop
Rlif ifip ifin 1k noisy=0
Rlqf ifqp ifqn 1k noisy=0

* the core's operating point fails under KLU at slow_hot: the sparse solver
.option sparse

.control
dc vd -0.3 0.3 0.01
let igm = (i(vtin) - i(vtip)) / 2
set wr_singlescale
set wr_vecnames
wrdata m_gmdc.txt igm
.endc
.end
