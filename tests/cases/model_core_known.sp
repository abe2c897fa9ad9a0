Kazmix model core deck on a known linear core
* ==========================================================================
* model_core_known.sp    a known core behind the model core deck
* ==========================================================================
* tests/test_model_decks.py appends the core deck's control section. A 0 V sense source sits
* between each driver and its pin, positive into the core, as in benches/model/core.sp.
* Phases below are of cosines: ngspice's sin phase is 90 deg more.
.param vdd=2.0 f_lo=78.5g f_rf=79g a_lo=0.2 lo_dc=0.5 a_rf=5m
.param ph_rf=30                           ; rf = 10 mV at 30 deg
.param b_in=1m                            ; y_in = (2 + 1j) mS
.param b_lo=3m                            ; y_lo = (1 + 3j) mS
.param i_quad=1m                          ; drawn from each IF pin
.param a_if=60u ph_ifi=-10 ph_ifq=-100    ; g_i = 6 mS at -40 deg, Q 90 deg behind

* supply
Vdd vdd 0 {vdd}

* bases: rf at ph_rf
Vbp bpx 0 sin(0 {a_rf} {f_rf} 0 0 {ph_rf + 90})
Vsbp bpx bp 0
Vbn bnx 0 sin(0 {a_rf} {f_rf} 0 0 {ph_rf + 270})
Vsbn bnx bn 0
Rbase bp bn 500                           ; 2 mS of irf / rf
Ibp bp 0 sin(0 {2 * a_rf * b_in} {f_rf} 0 0 {ph_rf + 180})   ; j b_in rf
Ibn bn 0 sin(0 {2 * a_rf * b_in} {f_rf} 0 0 {ph_rf})

* LO: as the deck's sources, lo at -90 deg, Q leading I
Vlip lipx 0 sin({vdd - lo_dc} {a_lo} {f_lo} 0 0 0)
Vslip lipx lip 0
Vlin linx 0 sin({vdd - lo_dc} {a_lo} {f_lo} 0 0 180)
Vslin linx lin 0
Vlqp lqpx 0 sin({vdd - lo_dc} {a_lo} {f_lo} 0 0 90)
Vslqp lqpx lqp 0
Vlqn lqnx 0 sin({vdd - lo_dc} {a_lo} {f_lo} 0 0 270)
Vslqn lqnx lqn 0
Rlo_i lip lin 1k                          ; 1 mS of ilo / lo
Ilip lip 0 sin(0 {2 * a_lo * b_lo} {f_lo} 0 0 90)            ; j b_lo lo
Ilin lin 0 sin(0 {2 * a_lo * b_lo} {f_lo} 0 0 270)
Rlo_q lqp lqn 1k
Ilqp lqp 0 sin(0 {2 * a_lo * b_lo} {f_lo} 0 0 180)
Ilqn lqn 0 sin(0 {2 * a_lo * b_lo} {f_lo} 0 0 0)

* IF: the core draws i_quad and the IF tone, so i(vsip) is minus its source
Iip ifipc 0 sin({i_quad} {a_if} {f_rf - f_lo} 0 0 {ph_ifi + 270})
Iin ifinc 0 sin({i_quad} {a_if} {f_rf - f_lo} 0 0 {ph_ifi + 90})
Iqp ifqpc 0 sin({i_quad} {a_if} {f_rf - f_lo} 0 0 {ph_ifq + 270})
Iqn ifqnc 0 sin({i_quad} {a_if} {f_rf - f_lo} 0 0 {ph_ifq + 90})
Vsip ifipc ifip 0
Vsin ifinc ifin 0
Vsqp ifqpc ifqp 0
Vsqn ifqnc ifqn 0
Rifip vdd ifip 150                         ; offset_i = (146 - 150) i_quad = -4 mV
Rifin vdd ifin 146
Rifqp vdd ifqp 147                         ; offset_q = +3 mV
Rifqn vdd ifqn 150

* transconductors: 8 mA a core, two sides of 4 mA
Igm_i 0 ecic dc 8m
Vsvsi ecic eci 0
Rret_i eci 0 25
Igm_q 0 ecqc dc 8m
Vsvsq ecqc ecq 0
Rret_q ecq 0 25

* tails and bleed gates
Vtip tip 0 1.12                           ; tail 1.1 V between them
Vtin tin 0 1.08
Vgbi vgbi 0 0.95
Vgbq vgbq 0 0.97
