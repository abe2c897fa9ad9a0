* ==========================================================================
* loop_bias.sp    a known loop behind the biasloop deck's injection
* ==========================================================================
* tests/test_loop_decks.py appends the deck's own parameter line and everything from its
* injection on. The amplifier senses vbg through a buffer with a pole at P2 and drives gm into
* vbg_o; closed, vbg_o and vbg share Ro || Co || Rl || Cl, so
*   T(s) = GM R / (1 + s R C) / (1 + s / (2 pi P2)),  R = Ro || Rl,  C = Co + Cl.
.param GM=10m RO=20k RL=20k CO=0.5p CL=1.5p P2=1g
Eb a1 0 vbg 0 1
Rb a1 a 1k
Cb a 0 {1 / (2 * 3.141592653589793 * 1k * P2)}
G1 vbg_o 0 a 0 {GM}   ; GM v(a) drawn out of vbg_o: negative feedback
Ro vbg_o 0 {RO}
Co vbg_o 0 {CO}
Rl vbg 0 {RL}
Cl vbg 0 {CL}
