* ==========================================================================
* core.sp    drawn core: transconductors, quads, bleed pairs
* ==========================================================================
* Drawn as mirror-image I and Q halves by layout/core.py; the tail coils, LO buffers, IF loads
* and loops stay outside, so the tails are ports, and so are the transconductors' emitter
* returns (ECI, ECQ), whose resistors to ground are in gm_return.sp.
.subckt core BP BN LIP LIN LQP LQN IFIP IFIN IFQP IFQN TIP TIN TQP TQN ECI ECQ VGBI VGBQ VDD VSS

* I half
Xgm_i    BP BN TIP TIN ECI VSS gm
Xquad_i  LIP LIN TIP TIN IFIP IFIN VSS quad
Xbleed_i TIP TIN VGBI VDD bleed

* Q half
Xgm_q    BP BN TQP TQN ECQ VSS gm
Xquad_q  LQP LQN TQP TQN IFQP IFQN VSS quad
Xbleed_q TQP TQN VGBQ VDD bleed
.ends core
