Kazmix model bench: the drawn core between its own ports at one LO amplitude
* ==========================================================================
* core.sp    model block run: core with tails, IF loads, loops
* ==========================================================================
* The model bench writes the includes and the parameters f_lo, f_rf, a_lo, lo_dc, a_rf and
* c_if. Sense sources at the signal pins read the core's own currents, so the IF current and the
* input and LO admittances are the core's alone.

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref dc 100u
Xbias iref vbg vbg vbl vli vref erb vdd 0 bias
Xdvbg vbg 0 cap_cmim w=52u l=52u          ; the match's VBG return, 4.1 pF

* RF: one tone 0.5 GHz above the LO (upper sideband, as the band bench and a chirp see it)
* 50 ohm a side, AC-coupled; a bias tee from VBG, so the bias block carries the base current
Vrfp rsp 0 dc 0 sin(0 {a_rf} {f_rf} 0 0 0)
Rsp rsp rfp 50
Ccp rfp bpx 2p
Lbp vbg bpx 2n                            ; 1 kohm at 79 GHz; overdamped with the source
Vsbp bpx bp 0
Vrfn rsn 0 dc 0 sin(0 {a_rf} {f_rf} 0 0 180)
Rsn rsn rfn 50
Ccn rfn bnx 2p
Lbn vbg bnx 2n
Vsbn bnx bn 0

* LO: f_lo behind 50 ohm a side at VDD - lo_dc; Q leads I by 90 deg
Vlip lsip vdd dc {-lo_dc} sin({-lo_dc} {a_lo} {f_lo} 0 0 0)
Rlip lsip lipx 50
Vslip lipx lip 0
Vlin lsin vdd dc {-lo_dc} sin({-lo_dc} {a_lo} {f_lo} 0 0 180)
Rlin lsin linx 50
Vslin linx lin 0
Vlqp lsqp vdd dc {-lo_dc} sin({-lo_dc} {a_lo} {f_lo} 0 0 90)
Rlqp lsqp lqpx 50
Vslqp lqpx lqp 0
Vlqn lsqn vdd dc {-lo_dc} sin({-lo_dc} {a_lo} {f_lo} 0 0 270)
Rlqn lsqn lqnx 50
Vslqn lqnx lqn 0

* the core, its returns, tail coils and taps as in kazmix.sp
Xdut bp bn lip lin lqp lqn ifipc ifinc ifqpc ifqnc tip tin tqp tqn ecic ecqc vgbi vgbq vdd 0 core
Vsvsi ecic eci 0                          ; the transconductors' emitter current
Vsvsq ecqc ecq 0
Xret eci ecq erb 0 gm_return
Xtc_i tip tin tci tail_coil
Xtap_i tci 0 cap_cmim w=40u l=40u
Xtc_q tqp tqn tcq tail_coil
Xtap_q tcq 0 cap_cmim w=40u l=40u

* IF pins to the IF network
Vsip ifipc ifip 0
Vsin ifinc ifin 0
Vsqp ifqpc ifqp 0
Vsqn ifqnc ifqn 0

* IF network: loads, loops, wiring and the bench's 1 kohm || 100 fF
Xifl_i ifip ifin vdd if_load
Xifl_q ifqp ifqn vdd if_load
Xcm_i ifip ifin vref vgbi vbl vdd 0 cm_loop
Xcm_q ifqp ifqn vref vgbq vbl vdd 0 cm_loop
Xwii_p ifip 0 cparasitic c={c_if}
Xwii_n ifin 0 cparasitic c={c_if}
Xwiq_p ifqp 0 cparasitic c={c_if}
Xwiq_n ifqn 0 cparasitic c={c_if}
Rlif ifip ifin 1k noisy=0
Cifip ifip 0 100f
Cifin ifin 0 100f
Rlqf ifqp ifqn 1k noisy=0
Cifqp ifqp 0 100f
Cifqn ifqn 0 100f

* IF and tail levels to start from: without them KLU loses the operating point at fast_hot
.nodeset v(ifip)={vdd-0.15} v(ifin)={vdd-0.15} v(ifqp)={vdd-0.15} v(ifqn)={vdd-0.15}
.nodeset v(tip)=1.1 v(tin)=1.1 v(tqp)=1.1 v(tqn)=1.1

.control
save bp bn lip lin lqp lqn ifip ifin ifqp ifqn tip tin vgbi vgbq vsbp#branch vsbn#branch
+ vslip#branch vslin#branch vslqp#branch vslqn#branch vsip#branch vsin#branch vsqp#branch
+ vsqn#branch vsvsi#branch vsvsq#branch
tran 0.5p 4.25n 0 0.5p
let rf = v(bp) - v(bn)
let irf = (i(vsbp) - i(vsbn)) / 2
let lo = v(lip) - v(lin)
let ilo = (i(vslip) - i(vslin)) / 2
let loq = v(lqp) - v(lqn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let iifi = (i(vsip) - i(vsin)) / 2
let iifq = (i(vsqp) - i(vsqn)) / 2
let iq = (i(vsip) + i(vsin) + i(vsqp) + i(vsqn)) / 4
let ivss = i(vsvsi) + i(vsvsq)
let lodc = (v(lip) + v(lin)) / 2
let tail = (v(tip) + v(tin)) / 2
let vgbi = v(vgbi)
let vgbq = v(vgbq)
set wr_singlescale
set wr_vecnames
wrdata m_core.txt rf irf lo ilo loq ifi ifq iifi iifq iq ivss lodc tail vgbi vgbq
.endc
.end
