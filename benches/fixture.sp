* ==========================================================================
* fixture.sp    bench supply, sources through real impedances, IF load
* ==========================================================================
* Included by the decks beside it, which set the source parameters below. Every tone is a
* multiple of 0.5 GHz, and the RF lies above the LO.

* source amplitudes
* p_rf is the RF available power in dBm (small signal -40 dBm), rf_on 0 or 1. lo_on sets the
* LO to 0 dBm per phase (1) or zero amplitude (0). A source of EMF amplitude V behind 100 ohm
* differential gives V^2 / 800 W into a match.
.param a_rf = {rf_on*sqrt(0.8*10**(p_rf/10))/2}
.param a_lo = {lo_on*sqrt(0.8)/2}

* supply and reference
Vdd vdd 0 {vdd}
* the bench reference current, 100 uA into IREF, drawn from the supply
Iref vdd iref dc 100u

* RF: 100 ohm differential, two 50 ohm halves in antiphase
* ac_rf is the differential ac magnitude for .ac and .noise (0 elsewhere). f_rf2 and f_rf3 are
* two more tones of the same power, on with rf23_on, the s11 bench's 76 and 81 GHz.
Vrfp rsp rsp2 dc 0 ac {ac_rf/2} sin(0 {a_rf} {f_rf} 0 0 0)
Vrfp2 rsp2 rsp3 dc 0 sin(0 {rf23_on*a_rf} {f_rf2} 0 0 0)
Vrfp3 rsp3 0 dc 0 sin(0 {rf23_on*a_rf} {f_rf3} 0 0 0)
Rsp rsp rfp 50
Vrfn rsn rsn2 dc 0 ac {ac_rf/2} 180 sin(0 {a_rf} {f_rf} 0 0 180)
Vrfn2 rsn2 rsn3 dc 0 sin(0 {rf23_on*a_rf} {f_rf2} 0 0 180)
Vrfn3 rsn3 0 dc 0 sin(0 {rf23_on*a_rf} {f_rf3} 0 0 180)
Rsn rsn rfn 50

* LO, quadrature at 0 dBm per phase: LO_I = sin, LO_Q = cos (Q leads I by 90 deg at the LO,
* so that with the RF above the LO, Q lags I by 90 deg at the IF)
Vlip lsip 0 sin(0 {a_lo} {f_lo} 0 0 0)
Rlip lsip loip 50
Vlin lsin 0 sin(0 {a_lo} {f_lo} 0 0 180)
Rlin lsin loin 50
Vlqp lsqp 0 sin(0 {a_lo} {f_lo} 0 0 90)
Rlqp lsqp loqp 50
Vlqn lsqn 0 sin(0 {a_lo} {f_lo} 0 0 270)
Rlqn lsqn loqn 50

* IF: 1 kohm differential and 100 fF a side
* This is the next stage's input. It is noiseless here, so the noise estimate is the mixer's own.
Rlif ifip ifin 1k noisy=0
Cifip ifip 0 100f
Cifin ifin 0 100f
Rlqf ifqp ifqn 1k noisy=0
Cifqp ifqp 0 100f
Cifqn ifqn 0 100f
