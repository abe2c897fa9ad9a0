* core: the part of Kazmix that is drawn as mirror-image I and Q halves (architecture, Blocks):
* both transconductors, both Gilbert quads and both bleed pairs. The tail coils, LO buffers,
* IF loads and loops stay outside. This level is what a layout replaces: the wire loads on the
* tails (between gm collectors, quad emitters, bleed drains and the coil's pins) stand here
* until the core is drawn and extracted.
*
* Ports: BP BN        RF at the transconductor bases (from rf_match), DC at VBG
*        LIP LIN      I-channel LO at the quad bases (from lo_buffer I), DC VDD - 0.2 V
*        LQP LQN      Q-channel LO
*        IFIP IFIN    I-channel IF (quad collectors, to if_load and cm_loop)
*        IFQP IFQN    Q-channel IF
*        TIP TIN      I-channel tails (to the tail coil outside)
*        TQP TQN      Q-channel tails
*        VGBI VGBQ    bleed gate bias of each channel (from cm_loop)
*        VDD VSS
.subckt core BP BN LIP LIN LQP LQN IFIP IFIN IFQP IFQN TIP TIN TQP TQN VGBI VGBQ VDD VSS
* I half
Xgm_i    BP BN TIP TIN VSS gm
Xquad_i  LIP LIN TIP TIN IFIP IFIN VSS quad
Xbleed_i TIP TIN VGBI VDD bleed
* Q half, the mirror image: same blocks, same order of connections
Xgm_q    BP BN TQP TQN VSS gm
Xquad_q  LQP LQN TQP TQN IFQP IFQN VSS quad
Xbleed_q TQP TQN VGBQ VDD bleed
* Estimated tail wiring between the three blocks of a half (about 30 um of Metal3 a tail,
* 0.2 fF/um): replaced by the extracted core.
.ends core
