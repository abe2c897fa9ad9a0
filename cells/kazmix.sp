* ==========================================================================
* kazmix.sp    76-81 GHz quadrature down-conversion mixer, top level
* ==========================================================================
* kazmix_open is the same circuit with each IF common-mode loop open between the cm_loop's
* output (VGBI_O, VGBQ_O) and the bleed gates (VGBI, VGBQ), and the transconductor bias loop
* open between the bias block's output (VBG_O) and VBG; kazmix joins them. Only the cmloop and
* biasloop benches use it, to inject there with no ideal element in the circuit.

.subckt kazmix RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IREF VDD VSS
Xtop RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IREF VGBI VGBI VGBQ VGBQ VBG VBG VDD VSS kazmix_open
.ends kazmix

.subckt kazmix_open RFP RFN LOIP LOIN LOQP LOQN IFIP IFIN IFQP IFQN IREF VGBI_O VGBI VGBQ_O VGBQ VBG_O VBG VDD VSS

* bias and input match
Xbias  IREF VBG_O VBG VBL VLI VREF ERB VDD VSS bias
Xmatch RFP RFN BP BN VBG VSS rf_match

* LO buffers
Xlo_i  LOIP LOIN LIP LIN VLI VBL VDD VSS lo_buffer
Xlo_q  LOQP LOQN LQP LQN VLI VBL VDD VSS lo_buffer

* drawn core
Xcore  BP BN LIP LIN LQP LQN IFIP IFIN IFQP IFQN TIP TIN TQP TQN ECI ECQ VGBI VGBQ VDD VSS core

* transconductor returns
Xret   ECI ECQ ERB VSS gm_return

* tail coils
Xtc_i  TIP TIN TCI tail_coil
Xtap_i TCI VSS cap_cmim w=40u l=40u   ; 2.4 pF tap: the tails' common mode returns to ground here
Xtc_q  TQP TQN TCQ tail_coil
Xtap_q TCQ VSS cap_cmim w=40u l=40u   ; as Xtap_i

* IF loads and common-mode loops
Xifl_i IFIP IFIN VDD if_load
Xifl_q IFQP IFQN VDD if_load
Xcm_i  IFIP IFIN VREF VGBI_O VBL VDD VSS cm_loop
Xcm_q  IFQP IFQN VREF VGBQ_O VBL VDD VSS cm_loop

* top-level wiring until the top is drawn
Xwli_p LIP VSS cparasitic c=6f    ; LO buffer to core, about 40 um of Metal5 at 0.15 fF/um
Xwli_n LIN VSS cparasitic c=6f    ; as Xwli_p
Xwlq_p LQP VSS cparasitic c=6f    ; as Xwli_p
Xwlq_n LQN VSS cparasitic c=6f    ; as Xwli_p
Xwii_p IFIP VSS cparasitic c=5f   ; core to IF load, about 50 um at 0.1 fF/um
Xwii_n IFIN VSS cparasitic c=5f   ; as Xwii_p
Xwiq_p IFQP VSS cparasitic c=5f   ; as Xwii_p
Xwiq_n IFQN VSS cparasitic c=5f   ; as Xwii_p
Xwvbg  VBG VSS cparasitic c=15f   ; bias block to the match, about 150 um at 0.1 fF/um
.ends kazmix_open
