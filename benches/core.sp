Kazmix core bench: conversion gain of the drawn core between its own ports
* ==========================================================================
* core.sp    core alone: gain from BP/BN to the IF load
* ==========================================================================
* Gain is the IF over v(BP) - v(BN). Run length and windows are those of conversion.sp, so
* kazmix.measure reads conv.txt the same way.

* RF at -30 dBm, not -40
* At -40 dBm the Q tone's drift fit read 0.1 dB at slow_cold in the last window while its plain
* DFT held within 0.005 dB from window to window; at -30 dBm it reads 0.004 dB. Still small
* signal: the transconductors drop under 0.15 dB at -22 dBm.

.param f_rf=79g f_lo=78.5g p_rf=-30
.param a_rf = {sqrt(0.8*10**(p_rf/10))/2}
.param a_lo = 0.25
.include ../cells/bias.sp
.include ../cells/cm_loop.sp
.include ../cells/if_load.sp
.include ../cells/gm_return.sp
.include ../models/coil.sp

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref dc 100u
Xbias iref vbg vbg vbl vli vref erb vdd 0 bias
Xdvbg vbg 0 cap_cmim w=40u l=40u              ; 2.4 pF: the match's MIMs on VBG, absent here

* RF: 50 ohm a side, AC-coupled
* The bases are biased from VBG through 1 kohm (5 mV of base current).
Vrfp rsp 0 dc 0 sin(0 {a_rf} {f_rf} 0 0 0)
Rsp rsp rfp 50
Ccp rfp bp 2p
Vrfn rsn 0 dc 0 sin(0 {a_rf} {f_rf} 0 0 180)
Rsn rsn rfn 50
Ccn rfn bn 2p
Rbp vbg bp 1k
Rbn vbg bn 1k

* LO: 0.25 V EMF a side behind 50 ohm, DC VDD - 0.2 V
* That is about 0.22 V at the quad bases, as lo_buffer gives at tt. Q leads I by 90 deg at the LO.
Vlip lsip vdd dc -0.2 sin(-0.2 {a_lo} {f_lo} 0 0 0)
Rlip lsip lip 50
Vlin lsin vdd dc -0.2 sin(-0.2 {a_lo} {f_lo} 0 0 180)
Rlin lsin lin 50
Vlqp lsqp vdd dc -0.2 sin(-0.2 {a_lo} {f_lo} 0 0 90)
Rlqp lsqp lqp 50
Vlqn lsqn vdd dc -0.2 sin(-0.2 {a_lo} {f_lo} 0 0 270)
Rlqn lsqn lqn 50

* the core, its returns, tail coils, IF loads and common-mode loops, as in kazmix.sp
Xdut bp bn lip lin lqp lqn ifip ifin ifqp ifqn tip tin tqp tqn eci ecq vgbi vgbq vdd 0 core
Xret eci ecq erb 0 gm_return
Xtc_i tip tin tci tail_coil
Xtap_i tci 0 cap_cmim w=40u l=40u
Xtc_q tqp tqn tcq tail_coil
Xtap_q tcq 0 cap_cmim w=40u l=40u
Xifl_i ifip ifin vdd if_load
Xifl_q ifqp ifqn vdd if_load
Xcm_i ifip ifin vref vgbi vbl vdd 0 cm_loop
Xcm_q ifqp ifqn vref vgbq vbl vdd 0 cm_loop

* IF: 1 kohm differential and 100 fF a side
Rlif ifip ifin 1k noisy=0
Cifip ifip 0 100f
Cifin ifin 0 100f
Rlqf ifqp ifqn 1k noisy=0
Cifqp ifqp 0 100f
Cifqn ifqn 0 100f

* IF and tail levels to start from: without them KLU loses the operating point at tt and fast_hot
.nodeset v(ifip)={vdd-0.15} v(ifin)={vdd-0.15} v(ifqp)={vdd-0.15} v(ifqn)={vdd-0.15}
.nodeset v(tip)=1.1 v(tin)=1.1 v(tqp)=1.1 v(tqn)=1.1

.control
save bp bn ifip ifin ifqp ifqn vdd vdd#branch vgbi vgbq
tran 0.5p 6.25n 0 0.5p
let rf = v(bp) - v(bn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
let p = -i(vdd) * v(vdd)
let vgbi = v(vgbi)
let vgbq = v(vgbq)
set wr_singlescale
set wr_vecnames
wrdata conv.txt rf ifi ifq p vgbi vgbq
.endc
.end
